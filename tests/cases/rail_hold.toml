kind = "analog"
kit = "sky130"

# the amplifier's netlist and the long-form deck that opens its common-mode loop at the pair
[vars]
netlist = "netlist/ina.spice"
deck = "benches/rail_hold.sp"

[[corner]]
name = "tt_37c_1v80"
process = "tt"
temp = 37
vdd = 1.8

[[corner]]
name = "fs_60c_1v62"
process = "fs"
temp = 60
vdd = 1.62

[[corner]]
name = "ss_0c_1v62"
process = "ss"
temp = 0
vdd = 1.62

[[corner]]
name = "ff_60c_1v98"
process = "ff"
temp = 60
vdd = 1.98

[spice]
options = "gmin=1e-15"

[[bench]]
name = "rail_hold"
deck = "$deck"

[[cell]]
name = "ina"
layout = ""
schematic = "$netlist"
