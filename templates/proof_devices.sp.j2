* ina devices at {{ process }}, {{ temp }} C: each alone at its operating point in the amplifier
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}
{% for device in devices %}
{%- set k = loop.index0 %}
vg{{ k }} g{{ k }} 0 dc {{ device.gate }} ac 1
vd{{ k }} d{{ k }} 0 dc {{ device.drain }}
vs{{ k }} s{{ k }} 0 dc {{ device.source }}
vb{{ k }} b{{ k }} 0 dc {{ device.bulk }}
* ngspice divides by a gain of at least 1e-10 when it refers noise to the input, so the drain
* current is read through 1 GOhm
h{{ k }} out{{ k }} 0 vd{{ k }} 1e9
{%- for unit in range(device.series) %}
x{{ k }}u{{ unit }} {{ "d%d"|format(k) if loop.last else "n%du%d"|format(k, unit) }} g{{ k }} {{ "s%d"|format(k) if loop.first else "n%du%d"|format(k, unit - 1) }} b{{ k }} sky130_fd_pr__{{ device.model }} {{ device.size }}
{%- endfor %}
{% endfor %}
.control
set noaskquit
set num_threads=1
op
{%- for device in devices %}
let current = abs(i(vd{{ loop.index0 }}))
echo "id {{ device.name }} = $&current"
{%- endfor %}
ac lin 1 1 1
{%- for device in devices %}
let slope = abs(i(vd{{ loop.index0 }}))
echo "gm {{ device.name }} = $&slope"
{%- endfor %}
{%- for device in devices %}
noise v(out{{ loop.index0 }}) vg{{ loop.index0 }} dec 1 1 100
setplot previous
let low = inoise_spectrum[0]
let high = inoise_spectrum[2]
echo "noise_1hz {{ device.name }} = $&low"
echo "noise_100hz {{ device.name }} = $&high"
destroy all
{%- endfor %}
echo "devices done"
quit 0
.endc
.end
