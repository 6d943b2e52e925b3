* tt_1v80_27c sample 2
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=2 
.temp hot
.param vdd=1.8
