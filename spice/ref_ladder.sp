* ============================================================================
* ref_ladder.sp : shared reference ladder of the flash ADC
* ============================================================================
* The taps are fixed fractions of vdd around 0.45 V at 0.7 V and draw 0.4 mA
* at tt. Each tap biases the coupled gates of the comparators that face it,
* and vref, half a step above r_0, sets the VGA's output common mode.

.subckt ref_ladder r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vref vdd vss params: cw=0.15f

* coupling gain
* The comparators see the ADC input through Cc against their gates, so the
* taps step 30 mV times that division to hold the thresholds at k x 60 mV at
* the input. 0.9932 is the tt value of a, measured on the input network with
* the comparator in reset, and is kept fixed over the corners.
.param coupling=0.9932

* divider
Rtop    vdd   r_p3  {(625-225*coupling)*rscale}  $ fills the 1750 ohm string, r_p3 at 0.45 V + 3 steps
Rp32    r_p3  r_p2  {75*coupling*rscale}         $ 30 mV x a a step at 0.4 mA
Rp21    r_p2  r_p1  {75*coupling*rscale}         $ 30 mV x a a step
Rp1h    r_p1  vref  {37.5*coupling*rscale}       $ half of the step
Rph0    vref  r_0   {37.5*coupling*rscale}       $ half of the step
Rm01    r_0   r_m1  {75*coupling*rscale}         $ 30 mV x a a step
Rm12    r_m1  r_m2  {75*coupling*rscale}         $ 30 mV x a a step
Rm23    r_m2  r_m3  {75*coupling*rscale}         $ 30 mV x a a step
Rbot    r_m3  vss   {(1125-225*coupling)*rscale} $ holds r_0 at 0.45 V

* tap decoupling
* The four-device comparators drew charge from the taps at every evaluation,
* and 5 pF a tap held two ADCs' start-up dip to about 2.4 mV and the ripple
* to 1.8 mV at ff. The coupled gates reach the taps only through their bias
* resistors, and the capacitors are unchanged.
Cm3     r_m3  vss   {5p*cscale}   $ two ADCs' start-up dip and kickback
Cm2     r_m2  vss   {5p*cscale}   $ as Cm3
Cm1     r_m1  vss   {5p*cscale}   $ as Cm3
C0      r_0   vss   {5p*cscale}   $ as Cm3
Cp1     r_p1  vss   {5p*cscale}   $ as Cm3
Cp2     r_p2  vss   {5p*cscale}   $ as Cm3
Cp3     r_p3  vss   {5p*cscale}   $ as Cm3

* wire loads
Cw_vref vref  vss   {cw}

.ends ref_ladder
