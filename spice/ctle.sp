* ============================================================================
* ctle.sp : source-degenerated CTLE with fixed peaking
* ============================================================================
* Junction areas of every device in the IP: ASEJ = ADEJ = nfin x 27 nm x
* 50 nm, PSEJ = PDEJ = nfin x 100 nm, written per finger (m multiplies).

.subckt ctle inp inn outp outn vbn vdd vss params: cw=0.15f

* loads
Rlp     vdd      outp     {200*rscale}     $ 0.2 V drop at 1 mA sets the 0.5 V output common mode
Rln     vdd      outn     {200*rscale}     $ 0.2 V drop at 1 mA sets the 0.5 V output common mode

* input pair
Np      outn     inp      sp     vss  nmos_slvt nfin=384 ASEJ=5.184e-13 ADEJ=5.184e-13 PSEJ=3.84e-5 PDEJ=3.84e-5   $ 384 fins: 1.5 mV sigma, and slvt leaves 0.2 V under the sources
Nn      outp     inn      sn     vss  nmos_slvt nfin=384 ASEJ=5.184e-13 ADEJ=5.184e-13 PSEJ=3.84e-5 PDEJ=3.84e-5   $ 384 fins: 1.5 mV sigma, and slvt leaves 0.2 V under the sources

* degeneration
Rs      sp       sn       {500*rscale}     $ -3 dB dc gain as 200 / (Rs/2 + 1/gm)
Cs      sp       sn       {240f*cscale}    $ zero at 1.3 GHz with Rs, +3 dB at 4 GHz

* output poles
* These caps and the VGA input put the output pole near 5 GHz, so that the
* response peaks near 5.5 GHz instead of rising to 12 GHz.
Cop     outp     vss      {140f*cscale}    $ peak near 5.5 GHz with the VGA input
Con     outn     vss      {140f*cscale}    $ peak near 5.5 GHz with the VGA input

* split tails
* Each tail is three devices in series on vbn. The stack cuts the tail's
* mismatch current, which flows through Rs/2 as input offset, and raises its
* output resistance so that the dc gain stays a ratio of resistors.
Ntp     sp       vbn      tp     vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn
Ntp2    tp       vbn      tp2    vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn
Ntp3    tp2      vbn      vss    vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn
Ntn     sn       vbn      tn     vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn
Ntn2    tn       vbn      tn2    vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn
Ntn3    tn2      vbn      vss    vss  nmos_lvt  nfin=312 ASEJ=4.212e-13 ADEJ=4.212e-13 PSEJ=3.12e-5 PDEJ=3.12e-5   $ 3 x 312 fins in series: 1 mA on vbn

* wire loads
Cw_sp   sp       vss      {cw}
Cw_sn   sn       vss      {cw}
Cw_tp   tp       vss      {cw}
Cw_tn   tn       vss      {cw}
Cw_tp2  tp2      vss      {cw}
Cw_tn2  tn2      vss      {cw}

.ends ctle
