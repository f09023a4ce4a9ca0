* ina at {{ process }}, {{ temp }} C, {{ vdd }} V: operating point for the prediction check
{% include "proof_bench.sp.j2" %}

* the feedback nodes are held at their wells' level, found by iteration, because a plain operating
* point lands on the rail state with both outputs and both feedback nodes low; Rfb's junctions tie
* each feedback node to its well, which the well follower keeps a few millivolts above the output, so
* at the fixed point the holding sources carry only the junction currents
vfp xdut.fbp 0 dc {{ vdd / 2 }}
vfn xdut.fbn 0 dc {{ vdd / 2 }}

.control
set noaskquit
set num_threads=1
let level = {{ vdd / 2 }}
let change = 1
repeat {{ iterations }}
  alter vfp dc = level
  alter vfn dc = level
  op
  let common = (v(xdut.wp) + v(xdut.wn)) / 2
  let change = abs(common - level)
  let level = common
end
echo "fixed_point_change_v = $&change"
let hold = abs(i(vfp)) + abs(i(vfn))
echo "hold_current_a = $&hold"
{%- for device in devices %}
let current = abs(@m.xdut.x{{ device.unit }}.msky130_fd_pr__{{ device.model }}[id])
echo "id {{ device.name }} = $&current"
{%- endfor %}
echo "nodes follow"
print all
quit 0
.endc
.end
