* ============================================================================
* comparator.sp : StrongARM comparator with reference pair and SR latch
* ============================================================================

.subckt comparator inp inn refp refn clk outp outn vdd vss
+ params: cw=0.15f mi=8 ml=6 mt=3 mp=4

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* sizes of one instance
* mi is the finger count (8 fins each) of every input and reference device,
* ml that of each latch NMOS, mt the fins of each tail and mp those of each
* precharge device. The defaults are the k = +-1 comparator, and the slice
* sets larger ones where the offset counts.

* clocked tails
* The tails are kept weak so that each tail node follows its own group's
* gates. Stronger tails pull both nodes to ground, and the gate charge then
* kicks the 300 ohm input with the signal, widening the outer thresholds by
* 10 mV and more.
Ntla  tla  clk  vss vss nmos_lvt nfin={mt}   ASEJ={mt*aj} ADEJ={mt*aj} PSEJ={mt*pj} PDEJ={mt*pj}  $ 3 fins a 64-fin pair: tail follows the group, low kickback
Ntlb  tlb  clk  vss vss nmos_lvt nfin={mt}   ASEJ={mt*aj} ADEJ={mt*aj} PSEJ={mt*pj} PDEJ={mt*pj}  $ matches Ntla

* input and reference pairs
* Each device shares a tail with the one whose gate it faces at threshold
* (inp with refp on tla, inn with refn on tlb), so at k = +-3 each group sits
* near 0.54 V or 0.36 V and is balanced within itself. On one common tail the
* low-gate devices starve there and the offset grows from 7.9 to 11 mV sigma.
Nsigp dl   inp  tla vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ 8 x mi fins: 3.75 mV sigma at 64
Nrefp dr   refp tla vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ equal to Nsigp so thresholds follow the ladder
Nsign dr   inn  tlb vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ 8 x mi fins: 3.75 mV sigma at 64
Nrefn dl   refn tlb vss nmos_lvt nfin=8 m={mi} ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}  $ equal to Nsign

* kickback neutralisation
* Each signal gate sees the opposite drain through about its own Cgd, so the
* drain that falls first during regeneration kicks both inputs alike.
Cnp    inp  dr   {0.1f*mi*cscale}                                                            $ Cgd of the signal device in saturation
Cnn    inn  dl   {0.1f*mi*cscale}                                                            $ matches Cnp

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
Cw_tla  tla  vss {cw}
Cw_tlb  tlb  vss {cw}
Cw_dl   dl   vss {cw}
Cw_dr   dr   vss {cw}
Cw_latl latl vss {cw}
Cw_latr latr vss {cw}
Cw_setb setb vss {cw}
Cw_rstb rstb vss {cw}
Cw_spx  spx  vss {cw}
Cw_snx  snx  vss {cw}

.ends comparator
