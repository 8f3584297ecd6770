* stand-in corner
.temp 25
.param vdd=1.2
