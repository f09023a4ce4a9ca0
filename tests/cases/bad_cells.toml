kit = "sky130A"

[[quad]]
name = "ina_quad_p"
device = "pfet_01v8_lvt"
w = 20.0
l = 8.0
fingers = 4
drain_extension = 1.0
