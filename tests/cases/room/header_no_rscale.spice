* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 105
.param vdd=0.665
.param cscale=1.2
