* pseudo-resistor pairs at {{ process }}, {{ temp }} C: zero-bias conductance and noise
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}

* every pair runs from node a to its own held node; a pair is two diode-connected devices in series
* with gates on the middle node, and its wells on the middle node or on a
va a 0 dc {{ vcm }} ac 1
{% for pair in pairs %}
{%- set k = loop.index0 %}
vb{{ k }} b{{ k }} 0 dc {{ vcm }}
h{{ k }} out{{ k }} 0 vb{{ k }} 1
xa{{ k }} a m{{ k }} m{{ k }} {{ "m" ~ k if pair.well == "middle" else "a" }} sky130_fd_pr__{{ pair.device }} w={{ pair.w }} l={{ pair.l }} ad={{ pair.ad }} as={{ pair.ad }} pd={{ pair.pd }} ps={{ pair.pd }}
xb{{ k }} b{{ k }} m{{ k }} m{{ k }} {{ "m" ~ k if pair.well == "middle" else "a" }} sky130_fd_pr__{{ pair.device }} w={{ pair.w }} l={{ pair.l }} ad={{ pair.ad }} as={{ pair.ad }} pd={{ pair.pd }} ps={{ pair.pd }}
{% endfor %}
.control
set noaskquit
set num_threads=1
* the real part of the admittance at 1 mHz is the conductance; the capacitive part is imaginary
ac lin 1 1m 1m
{%- for pair in pairs %}
let g = real(i(vb{{ loop.index0 }}))
echo pair {{ loop.index0 }} conductance $&g
{%- endfor %}
destroy all
{%- for pair in pairs %}
noise v(out{{ loop.index0 }}) va dec 1 1 10
setplot previous
let density = onoise_spectrum[0]
echo pair {{ loop.index0 }} noise $&density
destroy all
{%- endfor %}
echo pairs done
quit 0
.endc
.end
