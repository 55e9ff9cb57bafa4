* ============================================================================
* adc_slice.sp : one 3-bit flash slice of the interleaved ADC
* ============================================================================
* d1..d7 is a thermometer, d(k+4) from the comparator of threshold k LSB.

.subckt adc_slice inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck d1 d2 d3 d4 d5 d6 d7
+ vdd vclk vss params: cw=0.15f

* clock
Xclk   ck  clk vclk vss clk_buf cw={cw}

* comparators, k = -3 to +3
Xkm3   inp inn r_m3 r_p3 clk d1 outn1 vdd vss comparator cw={cw}
Xkm2   inp inn r_m2 r_p2 clk d2 outn2 vdd vss comparator cw={cw}
Xkm1   inp inn r_m1 r_p1 clk d3 outn3 vdd vss comparator cw={cw}
Xk0    inp inn r_0  r_0  clk d4 outn4 vdd vss comparator cw={cw}
Xkp1   inp inn r_p1 r_m1 clk d5 outn5 vdd vss comparator cw={cw}
Xkp2   inp inn r_p2 r_m2 clk d6 outn6 vdd vss comparator cw={cw}
Xkp3   inp inn r_p3 r_m3 clk d7 outn7 vdd vss comparator cw={cw}

* wire loads
Cw_clk   clk   vss {cw}
Cw_outn1 outn1 vss {cw}
Cw_outn2 outn2 vss {cw}
Cw_outn3 outn3 vss {cw}
Cw_outn4 outn4 vss {cw}
Cw_outn5 outn5 vss {cw}
Cw_outn6 outn6 vss {cw}
Cw_outn7 outn7 vss {cw}

.ends adc_slice
