* ============================================================================
* vga.sp : 16-code VGA, switched degeneration and nested Cherry-Hooper load
* ============================================================================

.subckt vga inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vbn vref vdd vss params: cw=0.15f

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* input pair
Nip   xp   inp  sp   vss nmos_slvt nfin=4  m=30  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 7.2 mS, gm Rs/2 near 1.7 at code 15
Nin   xn   inn  sn   vss nmos_slvt nfin=4  m=30  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 7.2 mS, gm Rs/2 near 1.7 at code 15

* split tails
Ntip  sp   vbn  vss  vss nmos_lvt  nfin=4  m=12  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.44 mA a side
Ntin  sn   vbn  vss  vss nmos_lvt  nfin=4  m=12  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.44 mA a side

* degeneration
* A fixed resistor and 15 thermometer branches, the branch conductances rising
* so that each code adds about 1.2 dB up to code 6 and 1.12 dB above it at tt
* (10Gbps Automatic Gain Control Circuit, section 3.1.3). Each switch sits
* between the two halves of its branch, at the differential virtual ground, so
* an on switch carries no signal swing. At code 0 the tails' output resistance
* (3.3 kohm a side) sets most of the degeneration, so Rs0 is large.
* The larger low steps hold up the degeneration zero of codes 4 and 5, which
* the off switches' capacitance pulls down.
Rs0     sp     sn     {27.4k*rscale}                                                                  $ code 0, beside the 3.3 kohm of each tail
Rb1a    sp     b1a    {15.58k*rscale}                                                                 $ half of branch 1, 31.16k in all
Nsw1  b1a  t1   b1b  vss nmos_slvt nfin=3        ASEJ={3*aj} ADEJ={3*aj} PSEJ={3*pj} PDEJ={3*pj}      $ on-resistance under a tenth of the branch
Rb1b    b1b    sn     {15.58k*rscale}                                                                 $ half of branch 1, 31.16k in all
Rb2a    sp     b2a    {13.29k*rscale}                                                                 $ half of branch 2, 26.58k in all
Nsw2  b2a  t2   b2b  vss nmos_slvt nfin=3        ASEJ={3*aj} ADEJ={3*aj} PSEJ={3*pj} PDEJ={3*pj}      $ on-resistance under a tenth of the branch
Rb2b    b2b    sn     {13.29k*rscale}                                                                 $ half of branch 2, 26.58k in all
Rb3a    sp     b3a    {11.31k*rscale}                                                                 $ half of branch 3, 22.62k in all
Nsw3  b3a  t3   b3b  vss nmos_slvt nfin=4        ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ on-resistance under a tenth of the branch
Rb3b    b3b    sn     {11.31k*rscale}                                                                 $ half of branch 3, 22.62k in all
Rb4a    sp     b4a    {9.587k*rscale}                                                                 $ half of branch 4, 19.17k in all
Nsw4  b4a  t4   b4b  vss nmos_slvt nfin=5        ASEJ={5*aj} ADEJ={5*aj} PSEJ={5*pj} PDEJ={5*pj}      $ on-resistance under a tenth of the branch
Rb4b    b4b    sn     {9.587k*rscale}                                                                 $ half of branch 4, 19.17k in all
Rb5a    sp     b5a    {8.093k*rscale}                                                                 $ half of branch 5, 16.19k in all
Nsw5  b5a  t5   b5b  vss nmos_slvt nfin=5        ASEJ={5*aj} ADEJ={5*aj} PSEJ={5*pj} PDEJ={5*pj}      $ on-resistance under a tenth of the branch
Rb5b    b5b    sn     {8.093k*rscale}                                                                 $ half of branch 5, 16.19k in all
Rb6a    sp     b6a    {6.799k*rscale}                                                                 $ half of branch 6, 13.6k in all
Nsw6  b6a  t6   b6b  vss nmos_slvt nfin=6        ASEJ={6*aj} ADEJ={6*aj} PSEJ={6*pj} PDEJ={6*pj}      $ on-resistance under a tenth of the branch
Rb6b    b6b    sn     {6.799k*rscale}                                                                 $ half of branch 6, 13.6k in all
Rb7a    sp     b7a    {6.214k*rscale}                                                                 $ half of branch 7, 12.43k in all
Nsw7  b7a  t7   b7b  vss nmos_slvt nfin=7        ASEJ={7*aj} ADEJ={7*aj} PSEJ={7*pj} PDEJ={7*pj}      $ on-resistance under a tenth of the branch
Rb7b    b7b    sn     {6.214k*rscale}                                                                 $ half of branch 7, 12.43k in all
Rb8a    sp     b8a    {5.234k*rscale}                                                                 $ half of branch 8, 10.47k in all
Nsw8  b8a  t8   b8b  vss nmos_slvt nfin=8        ASEJ={8*aj} ADEJ={8*aj} PSEJ={8*pj} PDEJ={8*pj}      $ on-resistance under a tenth of the branch
Rb8b    b8b    sn     {5.234k*rscale}                                                                 $ half of branch 8, 10.47k in all
Rb9a    sp     b9a    {4.377k*rscale}                                                                 $ half of branch 9, 8.754k in all
Nsw9  b9a  t9   b9b  vss nmos_slvt nfin=9        ASEJ={9*aj} ADEJ={9*aj} PSEJ={9*pj} PDEJ={9*pj}      $ on-resistance under a tenth of the branch
Rb9b    b9b    sn     {4.377k*rscale}                                                                 $ half of branch 9, 8.754k in all
Rb10a   sp     b10a   {3.631k*rscale}                                                                 $ half of branch 10, 7.262k in all
Nsw10 b10a t10  b10b vss nmos_slvt nfin=11       ASEJ={11*aj} ADEJ={11*aj} PSEJ={11*pj} PDEJ={11*pj}  $ on-resistance under a tenth of the branch
Rb10b   b10b   sn     {3.631k*rscale}                                                                 $ half of branch 10, 7.262k in all
Rb11a   sp     b11a   {2.982k*rscale}                                                                 $ half of branch 11, 5.964k in all
Nsw11 b11a t11  b11b vss nmos_slvt nfin=14       ASEJ={14*aj} ADEJ={14*aj} PSEJ={14*pj} PDEJ={14*pj}  $ on-resistance under a tenth of the branch
Rb11b   b11b   sn     {2.982k*rscale}                                                                 $ half of branch 11, 5.964k in all
Rb12a   sp     b12a   {2.419k*rscale}                                                                 $ half of branch 12, 4.838k in all
Nsw12 b12a t12  b12b vss nmos_slvt nfin=17       ASEJ={17*aj} ADEJ={17*aj} PSEJ={17*pj} PDEJ={17*pj}  $ on-resistance under a tenth of the branch
Rb12b   b12b   sn     {2.419k*rscale}                                                                 $ half of branch 12, 4.838k in all
Rb13a   sp     b13a   {1.932k*rscale}                                                                 $ half of branch 13, 3.864k in all
Nsw13 b13a t13  b13b vss nmos_slvt nfin=21       ASEJ={21*aj} ADEJ={21*aj} PSEJ={21*pj} PDEJ={21*pj}  $ on-resistance under a tenth of the branch
Rb13b   b13b   sn     {1.932k*rscale}                                                                 $ half of branch 13, 3.864k in all
Rb14a   sp     b14a   {1.515k*rscale}                                                                 $ half of branch 14, 3.03k in all
Nsw14 b14a t14  b14b vss nmos_slvt nfin=26       ASEJ={26*aj} ADEJ={26*aj} PSEJ={26*pj} PDEJ={26*pj}  $ on-resistance under a tenth of the branch
Rb14b   b14b   sn     {1.515k*rscale}                                                                 $ half of branch 14, 3.03k in all
Rb15a   sp     b15a   {1.159k*rscale}                                                                 $ half of branch 15, 2.318k in all
Nsw15 b15a t15  b15b vss nmos_slvt nfin=34       ASEJ={34*aj} ADEJ={34*aj} PSEJ={34*pj} PDEJ={34*pj}  $ on-resistance under a tenth of the branch
Rb15b   b15b   sn     {1.159k*rscale}                                                                 $ half of branch 15, 2.318k in all

* pmos bias
Nbr   pb   vbn  vss  vss nmos_lvt  nfin=4        ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 40 uA into the pmos reference
Npb   pb   pb   vdd  vdd pmos_lvt  nfin=4        ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ bleeder reference, 10 uA a fin

* transimpedance node x
* Node x is the summing node of the nested active feedback (same thesis,
* section 3.1.2): the input pair, the feedback pair and the offset loop all
* drive it.
Rxp     vdd    xp     {2.1k*rscale}                                                                   $ 1.2 mS at node x with the bleeders
Rxn     vdd    xn     {2.1k*rscale}                                                                   $ 1.2 mS at node x with the bleeders
Npxp  xp   pb   vdd  vdd pmos_lvt  nfin=4  m=15  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.49 of the 0.6 mA into node x
Npxn  xn   pb   vdd  vdd pmos_lvt  nfin=4  m=15  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.49 of the 0.6 mA into node x
Cxp     xp     vss    {37f*cscale}                                                                    $ outer-loop pole, less 3 fF of Ncp, Ncn
Cxn     xn     vss    {37f*cscale}                                                                    $ outer-loop pole, less 3 fF of Ncp, Ncn

* outer active feedback
Nfp   xp   outn fp   vss nmos_slvt nfin=4  m=5   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 3.6 uA a fin, degenerated by Rsf
Nfn   xn   outp fn   vss nmos_slvt nfin=4  m=5   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 3.6 uA a fin, degenerated by Rsf
Ntfp  fp   vbn  vss  vss nmos_lvt  nfin=4  m=2   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 72 uA a side
Ntfn  fn   vbn  vss  vss nmos_lvt  nfin=4  m=2   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 72 uA a side
Rsf     fp     fn     {5.27k*rscale}                                                                  $ feedback transconductance about 0.3 mS

* cherry-hooper first stage
* The core is a Cherry-Hooper pair with active feedback (Gm1, Gm2 and the
* inner pair Gm3), inside the outer loop closed by the feedback pair.
N1p   yp   xp   c1   vss nmos_slvt nfin=4  m=25  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 6.3 mS into R1
N1n   yn   xn   c1   vss nmos_slvt nfin=4  m=25  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 6.3 mS into R1
Nt1   c1   vbn  vss  vss nmos_lvt  nfin=4  m=22  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.81 mA for both sides
R1p     vdd    yp     {560*rscale}                                                                    $ 0.22 V drop puts node y at 0.48 V
R1n     vdd    yn     {560*rscale}                                                                    $ 0.22 V drop puts node y at 0.48 V
Npyp  yp   pb   vdd  vdd pmos_lvt  nfin=4  m=2   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 64 uA of the 0.46 mA into node y
Npyn  yn   pb   vdd  vdd pmos_lvt  nfin=4  m=2   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 64 uA of the 0.46 mA into node y

* inner active feedback
N3p   yp   outp c3   vss nmos_slvt nfin=4  m=3   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 0.8 mS, damps the core
N3n   yn   outn c3   vss nmos_slvt nfin=4  m=3   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 0.8 mS, damps the core
Nt3   c3   vbn  vss  vss nmos_lvt  nfin=4  m=3   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.11 mA for both sides

* output stage
N2p   outn yp   c2   vss nmos_slvt nfin=4  m=60  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 16.5 mS into the ADC load
N2n   outp yn   c2   vss nmos_slvt nfin=4  m=60  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 16.5 mS into the ADC load
Nt2   c2   cmo  vss  vss nmos_lvt  nfin=4  m=65  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 2.37 mA for both sides, set by the common-mode loop
R2p     vdd    outp   {208*rscale}                                                                    $ 0.25 V drop for the 0.45 V output common mode
R2n     vdd    outn   {208*rscale}                                                                    $ 0.25 V drop for the 0.45 V output common mode

* offset loop
* The loop senses the output through a 100 us low-pass filter, amplifies it
* and pulls the difference out of node x, so the dc offset of the CTLE and of
* the VGA is divided by a loop gain of about 10 to 20. The high-pass corner
* lands between 16 and 110 kHz and adds under 2 ps of group delay at 100 MHz.
* Note that the VGA has almost no gain at dc, so a dc transfer sweep through
* it reads the loop and not the amplifier.
Rlpp    outp   lpp    {20e6*rscale}                                                                   $ 100 us with Clpp, far below the 63 MHz PRBS7 line
Rlpn    outn   lpn    {20e6*rscale}                                                                   $ 100 us with Clpn, far below the 63 MHz PRBS7 line
Clpp    lpp    vss    {5p*cscale}                                                                     $ 100 us with Rlpp
Clpn    lpn    vss    {5p*cscale}                                                                     $ 100 us with Rlpn

* output common-mode loop
* The slices compare the output with the ladder's taps, so the output common
* mode is held to the ladder's vref rather than to vdd less a drop. vref sits
* half a ladder step above the centre. Kickback through the output resistance
* widens the outer thresholds by 7 to 11 mV, and the comparators' input groups
* then run at unequal currents that pull them back by as much.
* The loop senses through its own resistors, because the offset loop's 20 Mohm
* low-pass drops tens of millivolts of gate leakage when cold.
Rcsp    outp   cms    {40k*rscale}                                                                    $ 0.5 % of the output load
Rcsn    outn   cms    {40k*rscale}                                                                    $ 0.5 % of the output load
Ncs   cmd  cms  cm   vss nmos_lvt  nfin=4  m=16  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 64 fins: 5.3 mV sigma of common mode
Ncr   cmo  vref cm   vss nmos_lvt  nfin=4  m=16  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ matches Ncs
Ntcm  cm   vbn  vss  vss nmos_lvt  nfin=4  m=1   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 40 uA, pair in weak inversion
Npcd  cmd  cmd  vdd  vdd pmos_lvt  nfin=4  m=4   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ mirror diode
Npco  cmo  cmd  vdd  vdd pmos_lvt  nfin=4  m=4   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ mirror output, cmo near vbn
Ccmo    cmo    vss    {1p*cscale}                                                                     $ dominant pole, holds the tail gate against c2

* preamplifier
* Only this pair's own mismatch reaches the output undivided, so it is made
* large. It sits behind the filter and loads no signal node.
Ndp   dp   lpp  cd   vss nmos_lvt  nfin=4  m=256 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 1.3 mV sigma, the loop's residual
Ndn   dn   lpn  cd   vss nmos_lvt  nfin=4  m=256 ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 1.3 mV sigma, the loop's residual
Ntd   cd   vbn  vss  vss nmos_lvt  nfin=4  m=2   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 40 uA a side, pair in weak inversion
Rdp     vdd    dp     {7k*rscale}                                                                     $ 0.27 V drop, gain 8 at tt and 4.7 at ss
Rdn     vdd    dn     {7k*rscale}                                                                     $ 0.27 V drop, gain 8 at tt and 4.7 at ss

* injection low-pass
* Node x reaches the injection gates through their Cgd. Unfiltered, the
* preamplifier's 7 kohm loads let that path close a local loop, which put a
* doublet between 0.2 and 2 GHz, so the gates sit behind a 1 MHz low-pass.
* Note that this pole, only 10 to 30 times above the loop's corner, lifts the
* response by up to 0.65 dB near 0.5 MHz at ff.
Rgp     dp     gp     {500k*rscale}                                                                   $ 0.64 MHz with Cgp, 1 MHz at ff
Rgn     dn     gn     {500k*rscale}                                                                   $ 0.64 MHz with Cgn
Cgp     gp     vss    {500f*cscale}                                                                   $ shunts the Cgd of Ncn
Cgn     gn     vss    {500f*cscale}                                                                   $ shunts the Cgd of Ncp

* injection pair
Ncp   xn   gn   cc   vss nmos_slvt nfin=4  m=24  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 2.5 mS near 1 uA a fin
Ncn   xp   gp   cc   vss nmos_slvt nfin=4  m=24  ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ gm 2.5 mS near 1 uA a fin
Ntc   cc   vbn  vss  vss nmos_lvt  nfin=4  m=5   ASEJ={4*aj} ADEJ={4*aj} PSEJ={4*pj} PDEJ={4*pj}      $ 0.1 mA a side

* wire loads
Cw_sp     sp    vss {cw}
Cw_sn     sn    vss {cw}
Cw_b1a    b1a   vss {cw}
Cw_b1b    b1b   vss {cw}
Cw_b2a    b2a   vss {cw}
Cw_b2b    b2b   vss {cw}
Cw_b3a    b3a   vss {cw}
Cw_b3b    b3b   vss {cw}
Cw_b4a    b4a   vss {cw}
Cw_b4b    b4b   vss {cw}
Cw_b5a    b5a   vss {cw}
Cw_b5b    b5b   vss {cw}
Cw_b6a    b6a   vss {cw}
Cw_b6b    b6b   vss {cw}
Cw_b7a    b7a   vss {cw}
Cw_b7b    b7b   vss {cw}
Cw_b8a    b8a   vss {cw}
Cw_b8b    b8b   vss {cw}
Cw_b9a    b9a   vss {cw}
Cw_b9b    b9b   vss {cw}
Cw_b10a   b10a  vss {cw}
Cw_b10b   b10b  vss {cw}
Cw_b11a   b11a  vss {cw}
Cw_b11b   b11b  vss {cw}
Cw_b12a   b12a  vss {cw}
Cw_b12b   b12b  vss {cw}
Cw_b13a   b13a  vss {cw}
Cw_b13b   b13b  vss {cw}
Cw_b14a   b14a  vss {cw}
Cw_b14b   b14b  vss {cw}
Cw_b15a   b15a  vss {cw}
Cw_b15b   b15b  vss {cw}
Cw_xp     xp    vss {cw}
Cw_xn     xn    vss {cw}
Cw_fp     fp    vss {cw}
Cw_fn     fn    vss {cw}
Cw_yp     yp    vss {cw}
Cw_yn     yn    vss {cw}
Cw_c1     c1    vss {cw}
Cw_c2     c2    vss {cw}
Cw_c3     c3    vss {cw}
Cw_pb     pb    vss {cw}
Cw_lpp    lpp   vss {cw}
Cw_lpn    lpn   vss {cw}
Cw_dp     dp    vss {cw}
Cw_dn     dn    vss {cw}
Cw_cd     cd    vss {cw}
Cw_cc     cc    vss {cw}
Cw_gp     gp    vss {cw}
Cw_gn     gn    vss {cw}
Cw_cms    cms   vss {cw}
Cw_cm     cm    vss {cw}
Cw_cmd    cmd   vss {cw}
Cw_cmo    cmo   vss {cw}

.ends vga
