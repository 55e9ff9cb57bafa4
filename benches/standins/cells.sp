* behavioural stand-ins for the pipeline check of the lane bench
.subckt rx_term padp padn vcm vdd vss params: cw=0.15f
R1 padp vcm 50
R2 padn vcm 50
C1 padp vss 150f
C2 padn vss 150f
Rt vdd vcm 1.4k
Rb vcm vss 2.52k
Cd vcm vss 10p
.ends
.subckt bias vbn_ctle vbn_vga vdd vss params: cw=0.15f
R1 vbn_ctle vss 1k
R2 vbn_vga vss 1k
.ends
.subckt ctle inp inn outp outn vbn vdd vss params: cw=0.15f
Rl inp lpp 1k
Cl lpp vss 8p
Rm inn lpn 1k
Cm lpn vss 8p
Bd d vss V = 0.708*(v(inp)-v(inn)) + 0.7*((v(inp)-v(lpp))-(v(inn)-v(lpn)))
Rf d df 100
Cf df vss 0.12p
Bp outp vss V = 0.5 + v(df)/2
Bn outn vss V = 0.5 - v(df)/2
.ends
.subckt vga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn vdd vss params: cw=0.15f
Bc code vss V = (v(t1)>0.35)+(v(t2)>0.35)+(v(t3)>0.35)+(v(t4)>0.35)+(v(t5)>0.35)+(v(t6)>0.35)+(v(t7)>0.35)+(v(t8)>0.35)+(v(t9)>0.35)+(v(t10)>0.35)+(v(t11)>0.35)+(v(t12)>0.35)+(v(t13)>0.35)+(v(t14)>0.35)+(v(t15)>0.35)
Bd d vss V = pow(10, (-5.6 + 1.1*v(code))/20) * (v(inp)-v(inn))
Rf d df 100
Cf df vss 0.2p
Bp outp vss V = 0.45 + v(df)/2
Bn outn vss V = 0.45 - v(df)/2
.ends
.subckt comparator inp inn refp refn clk outp outn vdd vss params: cw=0.15f
Bd d vss V = v(inp)-v(inn)-(v(refp)-v(refn))
S1 d h clk vss sw
Ch h vss 10f
Bi ck2 vss V = 0.7 - v(clk)
Bh hb vss V = v(h)
S2 hb h2 ck2 vss sw
Ch2 h2 vss 10f
.model sw sw vt=0.35 vh=0.01 ron=100 roff=1e12
Bo o vss V = 0.7*(1+tanh(1000*v(h2)))/2
Ro o outp 1k
Co outp vss 10f
Bn outn vss V = 0.7 - v(outp)
.ends
.subckt clk_buf in out vdd vss params: cw=0.15f
* inverted sense: switch closes when clk LOW so the comparator tracks then holds at the rising edge
Bo o vss V = v(in) > 0.35 ? 0 : 0.7
Ro o out 200
Co out vss 50f
.ends
.subckt ref_ladder r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vdd vss params: cw=0.15f
Rt vdd r_p3 {100*(0.7-0.54)/0.03}
R1 r_p3 r_p2 100
R2 r_p2 r_p1 100
R3 r_p1 r_0 100
R4 r_0 r_m1 100
R5 r_m1 r_m2 100
R6 r_m2 r_m3 100
Rb r_m3 vss {100*0.36/0.03}
.ends
.subckt adc_slice inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck d1 d2 d3 d4 d5 d6 d7 vdd vclk vss params: cw=0.15f
Xb ck cki vclk vss clk_buf
X1 inp inn r_m3 r_p3 cki d1 o1 vdd vss comparator
X2 inp inn r_m2 r_p2 cki d2 o2 vdd vss comparator
X3 inp inn r_m1 r_p1 cki d3 o3 vdd vss comparator
X4 inp inn r_0 r_0 cki d4 o4 vdd vss comparator
X5 inp inn r_p1 r_m1 cki d5 o5 vdd vss comparator
X6 inp inn r_p2 r_m2 cki d6 o6 vdd vss comparator
X7 inp inn r_p3 r_m3 cki d7 o7 vdd vss comparator
.ends
.subckt adc inp inn ck0 ck1 ck2 ck3 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 vdd_adc vdd_clk vss params: cw=0.15f
Xl r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 vdd_adc vss ref_ladder
Xs0 inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 vdd_adc vdd_clk vss adc_slice
Xs1 inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck1 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 vdd_adc vdd_clk vss adc_slice
Xs2 inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck2 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 vdd_adc vdd_clk vss adc_slice
Xs3 inp inn r_m3 r_m2 r_m1 r_0 r_p1 r_p2 r_p3 ck3 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 vdd_adc vdd_clk vss adc_slice
.ends
