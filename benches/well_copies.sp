* pseudo-resistor pair with its well on an ideal copy of one node: the conductance it leaves

* the pair of the feedback network, 0.42/1 um a device with drawn junctions, from node a to its held
* node, both at 0.9 V; a carries the ac source and the current into each held node is read
.param ad = 0.1218 pd = 1.42
va a 0 dc 0.9 ac 1

* signoff runs only decks that place a cell, so the amplifier sits here unpowered, every port on ground
xdut 0 0 0 0 0 0 0 0 0 0 0 ina

* well on the output end a, as at commit e17079e
vb1 b1 0 dc 0.9
xa1 a m1 m1 a sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
xb1 b1 m1 m1 a sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
* well on the middle node, as in the pseudo-resistor table
vb2 b2 0 dc 0.9
xa2 a m2 m2 m2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
xb2 b2 m2 m2 m2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
* well on a copy of the held node
vb3 b3 0 dc 0.9
ew3 w3 0 b3 0 1
xa3 a m3 m3 w3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
xb3 b3 m3 m3 w3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
* well on a copy of the middle node
vb4 b4 0 dc 0.9
ew4 w4 0 m4 0 1
xa4 a m4 m4 w4 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
xb4 b4 m4 m4 w4 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
* well on a copy of the output end, as the well followers give it
vb5 b5 0 dc 0.9
ew5 w5 0 a 0 1
xa5 a m5 m5 w5 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
xb5 b5 m5 m5 w5 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}
* one device's channel alone: its held end and its well at 0.9 V, so no junction carries ac current
vb6 b6 0 dc 0.9
vw6 w6 0 dc 0.9
x6 a b6 b6 w6 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}

* an off reset switch with its source and gate at vdd and 1 V across it, as an output at vdd leaves the
* switch across a sense pair: the length drawn at commit e17079e and the pseudo-resistors' length
vs7 s7 0 dc {vdd}
vd7 d7 0 dc {vdd - 1}
x7 d7 s7 s7 s7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={ad} as={ad} pd={pd} ps={pd}
vd8 d8 0 dc {vdd - 1}
x8 d8 s7 s7 s7 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={ad} as={ad} pd={pd} ps={pd}

.control
set noaskquit
set num_threads = 1
* the real part of the admittance at 1 mHz is the conductance
foreach celsius 0 37 60
  set temp = $celsius
  ac lin 1 1m 1m
  let output_well = real(i(vb1))
  let middle_well = real(i(vb2))
  let held_copy = real(i(vb3))
  let middle_copy = real(i(vb4))
  let output_copy = real(i(vb5))
  let channel = real(i(vb6))
  echo "case: $celsius C"
  echo "output_well_s = $&output_well"
  echo "middle_well_s = $&middle_well"
  echo "held_copy_s = $&held_copy"
  echo "middle_copy_s = $&middle_copy"
  echo "output_copy_s = $&output_copy"
  echo "channel_s = $&channel"
  op
  let short_off = i(vd7)
  let long_off = i(vd8)
  echo "short_switch_off_a = $&short_off"
  echo "long_switch_off_a = $&long_off"
  destroy all
end
quit 0
.endc
.end
