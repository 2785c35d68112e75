# Limits of a small configuration for the crossings tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "func_tt"
figure = "buffer.err_pct"
max = 0.5
corners = ["tt"]
unit = "%"

[[spec]]
name = "func"
figure = "buffer.err_pct"
max = 0.5
unit = "%"

[[spec]]
name = "dc_gain"
figure = "loopgain.dc_gain_db"
min = 55
unit = "dB"

[[spec]]
name = "dc_gain_low_supply"
figure = "loopgain.dc_gain_db"
min = 55
at = { vdd = 1.62, vcm_ref = [0.9, 1.1] }
unit = "dB"

[[spec]]
name = "spread"
figure = "trimshow.ugbw_trim_mhz"
min = 69
max = 81
at = { temp = 27 }
