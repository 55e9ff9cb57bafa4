* cells with a direct and a coupled input pair
.subckt ctle inp inn outp outn vbn vdd vss cw=0.15f
Rlp vdd outp {200*rscale}
Rln vdd outn {200*rscale}
Np   outn inp sp  vss nmos_slvt nfin=384   $ input pair
Nn   outp inn sn  vss nmos_slvt nfin=384
Rs sp sn {500*rscale}
Ntp  sp   vbn tp  vss nmos_lvt  nfin=312
Ntn  sn   vbn tn  vss nmos_lvt  nfin=312
.ends ctle

.subckt vga inp inn outp outn t1 vbn vref vdd vss params: cw=0.15f
Cinp inp gp {100f*cscale}
Cinn gn inn {100f*cscale}
Nip   xp   gp
+ srcp vss nmos_slvt nfin=4 m=30
Nin   xn   gn   srcn vss nmos_slvt nfin=4 m=30
* Nold xn gn other vss nmos_slvt nfin=4
Ntip  srcp vbn  vss  vss nmos_lvt  nfin=4  m=12
Ntin  srcn vbn  vss  vss nmos_lvt  nfin=4  m=12
.ends vga

.subckt split inp inn outp outn vss
Na outn inp sa vss nmos_slvt nfin=4
Nb outn inp sb vss nmos_slvt nfin=4
Nc outp inn sc vss nmos_slvt nfin=4
.ends split

.subckt open inp inn outp outn vss
Rp inp outp 1k
Rn inn outn 1k
.ends open

.subckt gated inp inn outp outn vss
Rgp inp gp 300
Rgn inn gn 300
Np outn gp tp vss nmos_slvt nfin=8
Nn outp gn tn vss nmos_slvt nfin=8
.ends gated

.subckt termed inp inn outp outn vcm vss
Rtp inp vcm 50
Rtn inn vcm 50
Np outn inp sp vss nmos_slvt nfin=8
Nn outp inn sn vss nmos_slvt nfin=8
Nb vcm vcm 0 vss nmos_slvt nfin=2
.ends termed
