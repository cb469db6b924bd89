* slow
.param corner_factor=1
.include /pdk/models_ss.spice
.option seed=1 reltol=1e-4
.temp -40
.param vdd=1.62
