* ============================================================================
* ctle.sp : source-degenerated CTLE with fixed peaking
* ============================================================================

.subckt ctle inp inn outp outn vbn vdd vss params: cw=0.15f

* junction area and perimeter of one fin (27 nm by 50 nm), m multiplies
.param aj=1.35e-15 pj=100e-9

* loads
Rlp     vdd      outp     {200*rscale}                                                            $ 0.2 V drop at 1 mA sets the 0.5 V output common mode
Rln     vdd      outn     {200*rscale}                                                            $ 0.2 V drop at 1 mA sets the 0.5 V output common mode

* input pair
Np   outn inp sp  vss nmos_slvt nfin=384 ASEJ={384*aj} ADEJ={384*aj} PSEJ={384*pj} PDEJ={384*pj}  $ 1.5 mV sigma, sources near 0.2 V
Nn   outp inn sn  vss nmos_slvt nfin=384 ASEJ={384*aj} ADEJ={384*aj} PSEJ={384*pj} PDEJ={384*pj}  $ 1.5 mV sigma, sources near 0.2 V

* degeneration
Rs      sp       sn       {500*rscale}                                                            $ -3 dB dc gain as 200 / (Rs/2 + 1/gm)
Cs      sp       sn       {240f*cscale}                                                           $ zero at 1.3 GHz with Rs, +3 dB at 4 GHz

* output poles
* These caps and the VGA input put the output pole near 5 GHz, so that the
* response peaks near 5.5 GHz instead of rising to 12 GHz.
Cop     outp     vss      {140f*cscale}                                                           $ peak near 5.5 GHz with the VGA input
Con     outn     vss      {140f*cscale}                                                           $ peak near 5.5 GHz with the VGA input

* split tails
* Each tail is three devices in series on vbn. The stack cuts the tail's
* mismatch current, which flows through Rs/2 as input offset, and raises its
* output resistance so that the dc gain stays a ratio of resistors.
Ntp  sp   vbn tp  vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three
Ntp2 tp   vbn tp2 vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three
Ntp3 tp2  vbn vss vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three
Ntn  sn   vbn tn  vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three
Ntn2 tn   vbn tn2 vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three
Ntn3 tn2  vbn vss vss nmos_lvt  nfin=312 ASEJ={312*aj} ADEJ={312*aj} PSEJ={312*pj} PDEJ={312*pj}  $ 1 mA on vbn as a stack of three

* wire loads
Cw_sp   sp       vss      {cw}
Cw_sn   sn       vss      {cw}
Cw_tp   tp       vss      {cw}
Cw_tn   tn       vss      {cw}
Cw_tp2  tp2      vss      {cw}
Cw_tn2  tn2      vss      {cw}

.ends ctle
