.option seed=1 method=gear reltol=1e-4 rshunt=1e12 itl4=100
.temp 27
.param vdd=3.3
.param vrail=1.2
.param vddd=1.2
