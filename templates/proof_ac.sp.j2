* ina at {{ process }}, {{ temp }} C, {{ vdd }} V: closed-loop response and noise for the prediction check
{% include "proof_bench.sp.j2" %}

* every node starts at the operating point found with the feedback nodes held
.nodeset {% for name, value in nodes %}v({{ name }})={{ value }} {% endfor %}

.control
set noaskquit
set num_threads=1
op
let level = (v(xdut.fbp) + v(xdut.fbn)) / 2
echo "fb_level_v = $&level"
let supply = -i(vdd)
echo "idd_a = $&supply"
ac dec 50 1 10meg
let gain = v(outp) - v(outn)
let feedback = v(xdut.fbp) - v(xdut.fbn)
let loop = feedback / (v(inp) - v(inn) - feedback)
let gain_db = db(gain)
let loop_db = db(loop)
meas ac gain_db_20hz find gain_db at=20
let edge = gain_db_20hz - 3
meas ac bw_hz when gain_db=edge fall=1
meas ac loop_db_20hz find loop_db at=20
meas ac unity_hz when loop_db=0 fall=1
let phase = 180 + 180 / pi * cph(loop)
meas ac pm_deg find phase at=unity_hz
noise v(outp, outn) vid dec 20 1 350
setplot previous
let low = inoise_spectrum[0]
let middle = inoise_spectrum[20]
let high = inoise_spectrum[40]
echo "noise_1hz_v_rthz = $&low"
echo "noise_10hz_v_rthz = $&middle"
echo "noise_100hz_v_rthz = $&high"
setplot next
let total = inoise_total
echo "noise_v = $&total"
echo "amplifier done"
quit 0
.endc
.end
