* ============================================================================
* bias.sp : resistor-referenced tail bias for the CTLE and VGA
* ============================================================================
* Each output is the gate of a diode-connected nmos_lvt of 4 fins carrying
* about 40 uA (10 uA a fin at tt) from a resistor to vdd. A tail of N fins on
* that gate mirrors about N x 10 uA.
*
* Junction areas of every device in the IP: ASEJ = ADEJ = nfin x 27 nm x
* 50 nm, PSEJ = PDEJ = nfin x 100 nm, written per finger (m multiplies).

.subckt bias vbn_ctle vbn_vga vdd vss params: cw=0.15f

* ctle reference
Rctle   vdd      vbn_ctle {7.5k*rscale}   $ (0.7 V - 0.4 V) / 40 uA
Nctle   vbn_ctle vbn_ctle vss vss nmos_lvt nfin=4 ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7   $ 10 uA a fin, the density of every tail
Cdctle  vbn_ctle vss      {200f*cscale}   $ holds the gate against tail kickback

* vga reference
Rvga    vdd      vbn_vga  {7.5k*rscale}
Nvga    vbn_vga  vbn_vga  vss vss nmos_lvt nfin=4 ASEJ=5.4e-15 ADEJ=5.4e-15 PSEJ=4e-7 PDEJ=4e-7
Cdvga   vbn_vga  vss      {200f*cscale}

.ends bias
