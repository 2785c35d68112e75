* cmloop deck
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.temp 0
.param vdd=1.62
.param vcm_ref=0.9
