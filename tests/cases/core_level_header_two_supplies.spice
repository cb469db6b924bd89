* tt
.include /pdk/models.spice
.temp 27
.param vdd=1.8
.param vdd=1.62
