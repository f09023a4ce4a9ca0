kit = "sky130A"
[[quad]
name = "broken"
