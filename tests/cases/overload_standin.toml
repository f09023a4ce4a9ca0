kind = "analog"
kit = "sky130"

[vars]
standin = "tests/cases/overload_standin.spice"
deck = "benches/overload.sp"

[[corner]]
name = "tt_37c_1v80"
process = "tt"
temp = 37
vdd = 1.8

# the two extremes are required of every analog configuration; the test runs tt_37c_1v80 alone
[[corner]]
name = "ss_37c_1v80"
process = "ss"
temp = 37
vdd = 1.8

[[corner]]
name = "ff_37c_1v80"
process = "ff"
temp = 37
vdd = 1.8

[spice]
options = "gmin=1e-15"

[[bench]]
name = "overload"
deck = "$deck"

[[cell]]
name = "ina"
layout = ""
schematic = "$standin"
