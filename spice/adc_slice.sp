* ============================================================================
* adc_slice.sp : one 3-bit flash slice of the interleaved ADC
* ============================================================================
* d1..d7 is a thermometer, d(k+4) from the comparator of threshold k LSB.

.subckt adc_slice inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck d1 d2 d3 d4 d5 d6 d7
+ vdd vclk vss params: cw=0.15f

* clock
Xclk   ck  clk vclk vss clk_buf cw={cw}

* comparators, k = -3 to +3
* The decision comparators (k = -2, 0, +2) and the full-scale ones (k = +-3)
* set the error rate and the AGC's centring, so their pairs are twice the
* k = +-1 size. Each coupling capacitor is 145 times its gate and neutraliser,
* so both sizes divide by the same a, and each bias resistor scales with it
* to hold one high-pass corner.
Xkm3   inp inn r_m3 r_p3 clk d1 outn1 vdd vss comparator cw={cw} mi=16 ml=9  mt=10 mp=6 cc=860f rb=1.625meg $ full scale: 128-fin pair, 3.9 mV sigma
Xkm2   inp inn r_m2 r_p2 clk d2 outn2 vdd vss comparator cw={cw} mi=16 ml=9  mt=10 mp=6 cc=860f rb=1.625meg $ decision: 128-fin pair
Xkm1   inp inn r_m1 r_p1 clk d3 outn3 vdd vss comparator cw={cw} mi=8  ml=6  mt=6  mp=4 cc=440f rb=3.25meg $ no decision: 64-fin pair
Xk0    inp inn r_0  r_0  clk d4 outn4 vdd vss comparator cw={cw} mi=16 ml=9  mt=10 mp=6 cc=860f rb=1.625meg $ decision: 128-fin pair
Xkp1   inp inn r_p1 r_m1 clk d5 outn5 vdd vss comparator cw={cw} mi=8  ml=6  mt=6  mp=4 cc=440f rb=3.25meg $ no decision: 64-fin pair
Xkp2   inp inn r_p2 r_m2 clk d6 outn6 vdd vss comparator cw={cw} mi=16 ml=9  mt=10 mp=6 cc=860f rb=1.625meg $ decision: 128-fin pair
Xkp3   inp inn r_p3 r_m3 clk d7 outn7 vdd vss comparator cw={cw} mi=16 ml=9  mt=10 mp=6 cc=860f rb=1.625meg $ full scale: 128-fin pair

* wire loads
* The clock net runs past the seven comparators, about 15 um at an assumed
* 0.2 fF/um, so it carries 3 fF, twenty local loads, and doubles with cw.
Cw_clk   clk   vss {20*cw}
Cw_outn1 outn1 vss {cw}
Cw_outn2 outn2 vss {cw}
Cw_outn3 outn3 vss {cw}
Cw_outn4 outn4 vss {cw}
Cw_outn5 outn5 vss {cw}
Cw_outn6 outn6 vss {cw}
Cw_outn7 outn7 vss {cw}

.ends adc_slice
