* ============================================================================
* comparator.sp : coupled two-device StrongARM comparator with SR latch
* ============================================================================

.subckt comparator inp inn refp refn clk outp outn vdd vss
+ params: cw=0.15f mi=8 ml=6 mt=6 mp=4 cc=440f rb=3.25meg

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* sizes of one instance
* mi is the finger count (8 fins each) of each input device, ml that of each
* latch NMOS, mt the fins of the tail, mp those of each precharge device, cc
* the coupling capacitor and rb the bias resistor of each gate. The defaults
* are the k = +-1 comparator, and the slice sets larger ones where the offset
* counts.

* input coupling and gate bias
* The p gate rests at refn and the n gate at refp, so the comparator decides
* the sign of a (inp - inn) - (refp - refn) with a = cc / (cc + Cgate) and
* trips at (refp - refn) / a. At that threshold both gates sit at one voltage
* for every k, and the ladder feeds only the two bias resistors.
* Cc is four times what the division needs and Rb a quarter, with the same
* corner, because of the slow charge in traffic. The decisions' kick holds
* each gate's mean below its reset level, and Rb pulls that mean to the tap
* plus Rb times the devices' net gate current, unequally on the two gates.
* Both moves fall as 1 / Cc.
Ccp    inp  gp   {cc*cscale}                                                                 $ 145 x the gate and neutraliser in reset: a = 0.993, drift under 1 mV at every corner
Ccn    inn  gn   {cc*cscale}                                                                 $ matches Ccp
Rbp    gp   refn {rb*rscale}                                                                 $ rb (cc + Cgate) near 1.40 us, corner under 0.2 MHz at R and C of 0.8
Rbn    gn   refp {rb*rscale}                                                                 $ matches Rbp

* clocked tail
Ntl    tl   clk  vss vss nmos_lvt nfin={mt}   ASEJ={mt*aj} ADEJ={mt*aj} PSEJ={mt*pj} PDEJ={mt*pj}  $ 10 fins for a 128-fin pair, as the two tails of the four-device cell

* input pair
Nsigp  dl   gp   tl  vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ 8 x mi fins: 2.65 mV sigma at 128
Nsign  dr   gn   tl  vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ matches Nsigp

* kickback neutralisation
* Each gate sees the opposite drain through a dummy device with source and
* drain tied, so the cancellation follows the input device's own Cgd over
* every corner rather than the capacitor spread. Half the fins match Cgd on
* paper (two overlaps, and half the channel once the drain falls), but left
* the k = +-3 thresholds 3.5 mV wide behind the VGA at tt.
Nnp    dr   gp   dr  vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ as many fins as Nsigp: outer thresholds 2.4 mV wide at ff, 4.3 mV at 3/4 and 165 fF
Nnn    dl   gn   dl  vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ matches Nnp

* regenerative latch
Nlnl  latl latr dl  vss nmos_lvt nfin=8 m={ml} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ 8 x ml fins: 1.3 mV input-referred each at 48 and k = 3
Nlnr  latr latl dr  vss nmos_lvt nfin=8 m={ml} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ matches Nlnl
Nlpl  latl latr vdd vdd pmos_lvt nfin=8     ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ turns on late, 0.1 mV input-referred
Nlpr  latr latl vdd vdd pmos_lvt nfin=8     ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ matches Nlpl

* precharge
Nprl  latl clk  vdd vdd pmos_lvt nfin={mp}   ASEJ={mp*aj} ADEJ={mp*aj} PSEJ={mp*pj} PDEJ={mp*pj}  $ restores latl well inside the 250 ps low phase
Nprr  latr clk  vdd vdd pmos_lvt nfin={mp}   ASEJ={mp*aj} ADEJ={mp*aj} PSEJ={mp*pj} PDEJ={mp*pj}  $ matches Nprl
Npdl  dl   clk  vdd vdd pmos_lvt nfin={mp}   ASEJ={mp*aj} ADEJ={mp*aj} PSEJ={mp*pj} PDEJ={mp*pj}  $ clears dl so no decision is remembered
Npdr  dr   clk  vdd vdd pmos_lvt nfin={mp}   ASEJ={mp*aj} ADEJ={mp*aj} PSEJ={mp*pj} PDEJ={mp*pj}  $ matches Npdl

* latch buffers
* The SR latch hangs on inverters, never on latl and latr directly, because a
* NAND's input load depends on the state it holds and gave 2.5 mV of hysteresis.
Nibpl setb latl vdd vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 4 fins: 7 ps faster than 2 at ss
Nibnl setb latl vss vss nmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ as Nibpl
Nibpr rstb latr vdd vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ matches Nibpl
Nibnr rstb latr vss vss nmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ matches Nibnl

* nor sr latch
Nsppa spx  rstb vdd vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ series pull-up, twice the pull-down
Nsppb outp outn spx vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ series pull-up, twice the pull-down
Nspna outp rstb vss vss nmos_lvt nfin=2     ASEJ={2*aj} ADEJ={2*aj} PSEJ={2*pj} PDEJ={2*pj}  $ drives 1 fF of flip-flop input
Nspnb outp outn vss vss nmos_lvt nfin=2     ASEJ={2*aj} ADEJ={2*aj} PSEJ={2*pj} PDEJ={2*pj}  $ drives 1 fF of flip-flop input
Nsnpa snx  setb vdd vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ matches Nsppa
Nsnpb outn outp snx vdd pmos_lvt nfin=4     ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ matches Nsppb
Nsnna outn setb vss vss nmos_lvt nfin=2     ASEJ={2*aj} ADEJ={2*aj} PSEJ={2*pj} PDEJ={2*pj}  $ matches Nspna
Nsnnb outn outp vss vss nmos_lvt nfin=2     ASEJ={2*aj} ADEJ={2*aj} PSEJ={2*pj} PDEJ={2*pj}  $ matches Nspnb

* wire loads
Cw_gp   gp   vss {cw}
Cw_gn   gn   vss {cw}
Cw_tl   tl   vss {cw}
Cw_dl   dl   vss {cw}
Cw_dr   dr   vss {cw}
Cw_latl latl vss {cw}
Cw_latr latr vss {cw}
Cw_setb setb vss {cw}
Cw_rstb rstb vss {cw}
Cw_spx  spx  vss {cw}
Cw_snx  snx  vss {cw}

.ends comparator
