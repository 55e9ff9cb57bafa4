* vga_ac at tt
.include header.spice
.include cells.spice

Vfe vdd 0 {vdd}
Vvga vdd_vga 0 {vdd}
Xbias vbn_ctle vbn_vga vdd 0 bias

* source: the real CTLE, driven through the termination halves
Vcm cm 0 0.45
Vsp srcp cm dc 0 ac 0.5
Vsn srcn cm dc 0 ac -0.5
Rsp srcp padp 50
Rsn srcn padn 50
Xctle padp padn inp inn vbn_ctle vdd 0 ctle

* block under test
Xvga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn_vga vref vdd_vga 0 vga cw=1.5e-16
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vt15 t15 0 0

* load
.include spice/adc_slice.sp
.include spice/adc.sp
Vadc vdd_adc 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vck ck 0 {vdd}
Xadc outp outn ck ck ck ck d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 vref vdd_adc vdd_clk 0 adc
.control
set num_threads=1
option rshunt=1e10
option itl1=1000
op
print v(inp) v(inn) v(outp) v(outn) v(xvga.sp) v(xvga.sn) i(vvga)
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_00.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_01.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_02.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0
alter vt5 dc=0
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_03.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_04.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_05.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_06.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_07.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_08.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_09.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_10.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0.7
alter vt12 dc=0
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_11.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0.7
alter vt12 dc=0.7
alter vt13 dc=0
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_12.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0.7
alter vt12 dc=0.7
alter vt13 dc=0.7
alter vt14 dc=0
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_13.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0.7
alter vt12 dc=0.7
alter vt13 dc=0.7
alter vt14 dc=0.7
alter vt15 dc=0
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_14.dat real(gain) imag(gain) real(core) imag(core)
alter vt1 dc=0.7
alter vt2 dc=0.7
alter vt3 dc=0.7
alter vt4 dc=0.7
alter vt5 dc=0.7
alter vt6 dc=0.7
alter vt7 dc=0.7
alter vt8 dc=0.7
alter vt9 dc=0.7
alter vt10 dc=0.7
alter vt11 dc=0.7
alter vt12 dc=0.7
alter vt13 dc=0.7
alter vt14 dc=0.7
alter vt15 dc=0.7
ac dec 40 10e6 200e9
let gain = v(outp,outn)/v(inp,inn)
let core = v(outp,outn)/v(xvga.gtp,xvga.gtn)
wrdata vga_15.dat real(gain) imag(gain) real(core) imag(core)
echo deck_complete
.endc

.end
