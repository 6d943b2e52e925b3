* ss_1v62_m40c sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 
.temp -40
.param vdd=1.62
