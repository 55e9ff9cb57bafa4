* ============================================================================
* clk_buf.sp : clock buffer for the seven comparators of a slice
* ============================================================================
* Junction areas of every device: ASEJ = ADEJ = nfin x 27 nm x 50 nm,
* PSEJ = PDEJ = nfin x 100 nm, written per finger (m multiplies).
*
* Two stages only, because every picosecond here adds to the slow-corner
* clock-to-output delay of the comparators.

.subckt clk_buf in out vdd vss params: cw=0.15f

* input stage
Nip1   mid  in   vdd  vdd pmos_lvt  nfin=4 m=3  ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7   $ 12 fins: fan-out 5, 16 ps through both stages at tt
Nin1   mid  in   vss  vss nmos_lvt  nfin=4 m=3  ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7   $ 12 fins: 1 fF on the 50 ohm bench phase

* output stage
Nip2   out  mid  vdd  vdd pmos_lvt  nfin=4 m=16 ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7   $ 64 fins: 5 ps edges (20 to 80 %) into seven comparator clocks
Nin2   out  mid  vss  vss nmos_lvt  nfin=4 m=16 ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7   $ 64 fins: 5 ps edges (20 to 80 %) into seven comparator clocks

* wire loads
Cw_mid  mid  vss {cw}

.ends clk_buf
