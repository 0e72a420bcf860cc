* ss_hot
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 105
.param vdd=0.665
.temp 25
.param rfactor=0.85
.param cfactor=1.15
