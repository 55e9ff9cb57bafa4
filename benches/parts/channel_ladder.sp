* ============================================================================
* channel_ladder.sp : package substrate and flex, 100 ohm RLGC ladder
* ============================================================================
* Values are fixed, with no rscale, cscale or wire load, because the channel
* models the module and must not spread over the IP's corners.

.subckt channel inp inn outp outn
Xlegp inp outp channel_leg
Xlegn inn outn channel_leg
.ends channel

* ----------------------------------------------------------------------------
* Leg
* ----------------------------------------------------------------------------

.subckt channel_leg in out
X01 in  n01 channel_section
X02 n01 n02 channel_section
X03 n02 n03 channel_section
X04 n03 n04 channel_section
X05 n04 n05 channel_section
X06 n05 n06 channel_section
X07 n06 n07 channel_section
X08 n07 n08 channel_section
X09 n08 n09 channel_section
X10 n09 n10 channel_section
X11 n10 n11 channel_section
X12 n11 n12 channel_section
X13 n12 n13 channel_section
X14 n13 n14 channel_section
X15 n14 n15 channel_section
X16 n15 n16 channel_section
X17 n16 n17 channel_section
X18 n17 n18 channel_section
X19 n18 n19 channel_section
X20 n19 n20 channel_section
X21 n20 n21 channel_section
X22 n21 n22 channel_section
X23 n22 n23 channel_section
X24 n23 n24 channel_section
X25 n24 n25 channel_section
X26 n25 n26 channel_section
X27 n26 n27 channel_section
X28 n27 n28 channel_section
X29 n28 n29 channel_section
X30 n29 n30 channel_section
X31 n30 n31 channel_section
X32 n31 n32 channel_section
X33 n32 n33 channel_section
X34 n33 n34 channel_section
X35 n34 n35 channel_section
X36 n35 n36 channel_section
X37 n36 n37 channel_section
X38 n37 n38 channel_section
X39 n38 n39 channel_section
X40 n39 out channel_section
.ends channel_leg

* ----------------------------------------------------------------------------
* Section
* ----------------------------------------------------------------------------
* A symmetric pi section: the series arm between two half shunts. The line
* values are totals for one leg, and each element takes its share.

.subckt channel_section a b

* line
.param sections = 40          $ 5 ps a section, cutoff 64 GHz: within 0.2 dB of the line to 12 GHz
.param ltot     = 10n         $ with ctot 50 ohm and 200 ps, package trace and short flex
.param ctot     = 4p
.param rdc      = 5.9         $ 100/(100+rdc) is -0.50 dB at dc
.param rs       = 1.24m       $ ohm/sqrt(Hz), tuned for 7.0 dB at 4 GHz on the ladder
.param tand     = 0.02        $ build-up substrate and flex adhesive
.param twopi    = 6.2831853   $ ngspice expressions have no pi

* Skin branches, parallel R-L with corner fs and resistance ks*rs*sqrt(fs).
* The shares are a least-squares fit of (1+j)*rs*sqrt(f) from 10 MHz to
* 20 GHz, within 2 % in R and 3 % in X from 0.1 to 16 GHz.
.param fs1 = 5.42meg   ks1 = 1.736
.param fs2 = 66.2meg   ks2 = 0.942
.param fs3 = 504meg    ks3 = 0.900
.param fs4 = 3.70g     ks4 = 0.910
.param fs5 = 44.8g     ks5 = 1.759

* Dielectric branches, series R-C with corner fd and capacitance kd*tand*ctot.
* They hold tan(delta) at 0.0175 to 0.021 from 2 to 16 GHz. Debye branches
* cannot keep C constant as well, so kd0 trims the shunt C to ctot within 1 %
* from 4 to 12 GHz, leaving it 2.5 % high below 1 GHz where the phase is small.
.param kd0 = 2.0
.param fd1 = 3g        kd1 = 1.68
.param fd2 = 30g       kd2 = 1.74

* series arm
Rdc   a   s1  {rdc/sections}
Lx    s1  s2  {ltot/sections}
Rs1   s2  s3  {ks1*rs*sqrt(fs1)/sections}
Ls1   s2  s3  {ks1*rs/(twopi*sqrt(fs1))/sections}
Rs2   s3  s4  {ks2*rs*sqrt(fs2)/sections}
Ls2   s3  s4  {ks2*rs/(twopi*sqrt(fs2))/sections}
Rs3   s4  s5  {ks3*rs*sqrt(fs3)/sections}
Ls3   s4  s5  {ks3*rs/(twopi*sqrt(fs3))/sections}
Rs4   s5  s6  {ks4*rs*sqrt(fs4)/sections}
Ls4   s5  s6  {ks4*rs/(twopi*sqrt(fs4))/sections}
Rs5   s6  b   {ks5*rs*sqrt(fs5)/sections}
Ls5   s6  b   {ks5*rs/(twopi*sqrt(fs5))/sections}

* half shunt at a
Ca    a   0   {(1-kd0*tand)*ctot/(2*sections)}
Rda1  a   da1 {2*sections/(twopi*fd1*kd1*tand*ctot)}
Cda1  da1 0   {kd1*tand*ctot/(2*sections)}
Rda2  a   da2 {2*sections/(twopi*fd2*kd2*tand*ctot)}
Cda2  da2 0   {kd2*tand*ctot/(2*sections)}

* half shunt at b
Cb    b   0   {(1-kd0*tand)*ctot/(2*sections)}
Rdb1  b   db1 {2*sections/(twopi*fd1*kd1*tand*ctot)}
Cdb1  db1 0   {kd1*tand*ctot/(2*sections)}
Rdb2  b   db2 {2*sections/(twopi*fd2*kd2*tand*ctot)}
Cdb2  db2 0   {kd2*tand*ctot/(2*sections)}

.ends channel_section
