* ============================================================================
* bias.sp : resistor-referenced tail bias for the CTLE and VGA
* ============================================================================
* Each output is the gate of a diode-connected nmos_lvt of 4 fins carrying
* about 40 uA (10 uA a fin at tt) from a resistor to vdd. A tail of N fins on
* that gate mirrors about N x 10 uA.

.subckt bias vbn_ctle vbn_vga vdd vss params: cw=0.15f

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* ctle reference
Rctle   vdd      vbn_ctle {7.5k*rscale}                                                          $ (0.7 V - 0.4 V) / 40 uA
Nctle vbn_ctle vbn_ctle vss vss nmos_lvt nfin=4 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 10 uA a fin, the tails' density
Cdctle  vbn_ctle vss      {200f*cscale}                                                          $ holds the gate against tail kickback

* vga reference
Rvga    vdd      vbn_vga  {7.5k*rscale}                                                          $ 40 uA as for the ctle
Nvga  vbn_vga  vbn_vga  vss vss nmos_lvt nfin=4 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}  $ 10 uA a fin
Cdvga   vbn_vga  vss      {200f*cscale}                                                          $ holds the gate against tail kickback

.ends bias
