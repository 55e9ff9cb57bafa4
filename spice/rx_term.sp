* ============================================================================
* rx_term.sp : 100 ohm differential termination with centre-tap bias
* ============================================================================

.subckt rx_term padp padn vcm vdd vss params: cw=0.15f

* termination
Rtp     padp     vcm      {50*rscale}     $ half of the 100 ohm differential match
Rtn     padn     vcm      {50*rscale}     $ half of the 100 ohm differential match
Cpadp   padp     vss      {150f*cscale}   $ pad and ESD load
Cpadn   padn     vss      {150f*cscale}   $ pad and ESD load

* centre-tap divider
* The pads are AC-coupled off chip, so this divider alone sets the input
* common mode. Its 804 ohm Thevenin resistance charges the 2 x 100 nF of
* coupling at power-up, and the centre tap needs about 0.8 ms to settle.
Rtop    vdd      vcm      {1.25k*rscale}  $ 0.7 V x 2.25/3.5 = 0.45 V, 0.2 mA
Rbot    vcm      vss      {2.25k*rscale}  $ 1.8 x Rtop for 0.45 V
Cvcm    vcm      vss      {5p*cscale}     $ holds the tap against pad common-mode current, 4 ns with the divider

.ends rx_term
