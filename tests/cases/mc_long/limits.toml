# mismatch rows for the tests of stagm.mc_long: two at the typical corner, one elsewhere, one not of ac
kind = "analog"
kit = "sky130"

[[spec]]
name = "cmrr_db"
figure = "ac.cmrr_db"
min = 70
samples = 30
unit = "dB"

[[spec]]
name = "offset_uv"
figure = "ac.offset_uv"
min = -1000
max = 1000
samples = 30
statistic = "3sigma"
unit = "uV"

[[spec]]
name = "cmrr_cold_db"
figure = "ac.cmrr_db"
min = 70
samples = 30
corners = ["ss_0c_1v62"]

[[spec]]
name = "pulse_error_pct"
figure = "tran.peak_error_pct"
min = -10
max = 10
samples = 30
