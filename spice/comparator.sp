* ============================================================================
* comparator.sp : StrongARM comparator with reference pair and SR latch
* ============================================================================
* Junction areas of every device: ASEJ = ADEJ = nfin x 27 nm x 50 nm,
* PSEJ = PDEJ = nfin x 100 nm, written per finger (m multiplies).
*
* The four input devices are grouped by the gate they face at threshold, so
* inp and refp share tail tla, and inn and refn share tail tlb. At k = +-3
* the two groups then sit near 0.54 V and 0.36 V, each balanced within
* itself. With one common tail the low-gate devices starve there and the
* offset grows from 7.9 to 11 mV sigma.
*
* The tails are deliberately weak (3 fins) so that each tail node follows its
* own group's gates. Stronger tails pull both nodes to ground, and the gate
* charge then kicks the 300 ohm input in proportion to the signal, which
* widens the outer thresholds by 10 mV and more.

.subckt comparator inp inn refp refn clk outp outn vdd vss params: cw=0.15f

* clocked tails
Ntla   tla  clk  vss  vss nmos_lvt  nfin=3 m=1 ASEJ=4.05e-15 ADEJ=4.05e-15 PSEJ=3e-7 PDEJ=3e-7   $ 3 fins: tail follows the group, low kickback
Ntlb   tlb  clk  vss  vss nmos_lvt  nfin=3 m=1 ASEJ=4.05e-15 ADEJ=4.05e-15 PSEJ=3e-7 PDEJ=3e-7   $ matches Ntla

* input and reference pairs
Nsigp  dl   inp  tla  vss nmos_lvt  nfin=8 m=8 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ 64 fins: 3.75 mV sigma
Nrefp  dr   refp tla  vss nmos_lvt  nfin=8 m=8 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ equal to Nsigp so thresholds follow the ladder
Nsign  dr   inn  tlb  vss nmos_lvt  nfin=8 m=8 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ 64 fins: 3.75 mV sigma
Nrefn  dl   refn tlb  vss nmos_lvt  nfin=8 m=8 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ equal to Nsign

* kickback neutralisation
* Each signal gate sees the opposite drain through about its own Cgd, so the
* drain that falls first during regeneration kicks both inputs alike.
Cnp    inp  dr   {0.8f*cscale}   $ Cgd of 64 fins in saturation
Cnn    inn  dl   {0.8f*cscale}   $ matches Cnp

* regenerative latch
Nlnl   latl latr dl   vss nmos_lvt  nfin=8 m=6 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ 48 fins: 1.3 mV input-referred each at k = 3
Nlnr   latr latl dr   vss nmos_lvt  nfin=8 m=6 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ matches Nlnl
Nlpl   latl latr vdd  vdd pmos_lvt  nfin=8 m=1 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ turns on late, 0.1 mV input-referred
Nlpr   latr latl vdd  vdd pmos_lvt  nfin=8 m=1 ASEJ=1.08e-14 ADEJ=1.08e-14 PSEJ=8e-7 PDEJ=8e-7   $ matches Nlpl

* precharge
Nprl   latl clk  vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ restores latl well inside the 250 ps low phase
Nprr   latr clk  vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Nprl
Npdl   dl   clk  vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ clears dl so no decision is remembered
Npdr   dr   clk  vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Npdl

* latch buffers
* The SR latch hangs on inverters, never on latl and latr directly, because a
* NAND's input load depends on the state it holds and gave 2.5 mV of hysteresis.
Nibpl  setb latl vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ 4 fins: 7 ps faster than 2 at ss
Nibnl  setb latl vss  vss nmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ as Nibpl
Nibpr  rstb latr vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Nibpl
Nibnr  rstb latr vss  vss nmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Nibnl

* nor sr latch
Nsppa  spx  rstb vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ series pull-up, twice the pull-down
Nsppb  outp outn spx  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ series pull-up, twice the pull-down
Nspna  outp rstb vss  vss nmos_lvt  nfin=2 m=1 ASEJ=2.7e-15  ADEJ=2.7e-15  PSEJ=2e-7 PDEJ=2e-7   $ drives 1 fF of flip-flop input
Nspnb  outp outn vss  vss nmos_lvt  nfin=2 m=1 ASEJ=2.7e-15  ADEJ=2.7e-15  PSEJ=2e-7 PDEJ=2e-7   $ drives 1 fF of flip-flop input
Nsnpa  snx  setb vdd  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Nsppa
Nsnpb  outn outp snx  vdd pmos_lvt  nfin=4 m=1 ASEJ=5.4e-15  ADEJ=5.4e-15  PSEJ=4e-7 PDEJ=4e-7   $ matches Nsppb
Nsnna  outn setb vss  vss nmos_lvt  nfin=2 m=1 ASEJ=2.7e-15  ADEJ=2.7e-15  PSEJ=2e-7 PDEJ=2e-7   $ matches Nspna
Nsnnb  outn outp vss  vss nmos_lvt  nfin=2 m=1 ASEJ=2.7e-15  ADEJ=2.7e-15  PSEJ=2e-7 PDEJ=2e-7   $ matches Nspnb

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
