* tt
.temp 27
.param vddl=1.8
.param vdd=1.2
