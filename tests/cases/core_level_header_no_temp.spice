* tt
.param corner_factor=1
.include /pdk/models.spice
.param vdd=1.8
