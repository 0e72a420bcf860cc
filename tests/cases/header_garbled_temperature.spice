* ss_hot
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp hot
.param vdd=0.665
.param rfactor=0.85
.param cfactor=1.15
