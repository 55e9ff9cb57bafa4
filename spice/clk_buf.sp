* ============================================================================
* clk_buf.sp : clock buffer for the seven comparators of a slice
* ============================================================================
* Two stages only, because every picosecond here adds to the slow-corner
* clock-to-output delay of the comparators.

.subckt clk_buf in out vdd vss params: cw=0.15f

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* input stage
Nip1 mid in  vdd vdd pmos_lvt nfin=4 m=3  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ fan-out 5, 16 ps for both stages
Nin1 mid in  vss vss nmos_lvt nfin=4 m=3  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 1 fF on the bench phase

* output stage
Nip2 out mid vdd vdd pmos_lvt nfin=4 m=16 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 5 ps edges into seven clocks
Nin2 out mid vss vss nmos_lvt nfin=4 m=16 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 5 ps edges into seven clocks

* wire loads
Cw_mid  mid  vss {cw}

.ends clk_buf
