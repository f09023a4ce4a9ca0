* stacks of L = {{ l }} um units at {{ process }}, {{ temp }} C: noise against one unit of the same W/L and current
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}

* every stack has its own gate, drain and sense source, and its bulk on the bottom source. The
* drain current is read through 1 GOhm because ngspice divides by a gain of at least 1e-10 when it
* refers noise to the input.
{% for stack in stacks %}
{%- set k = loop.index0 %}
vg{{ k }} g{{ k }} 0 dc 0 ac 1
vd{{ k }} d{{ k }} 0 dc {{ stack.sign * vds }}
h{{ k }} out{{ k }} 0 vd{{ k }} 1e9
{%- for unit in range(stack.series) %}
x{{ k }}u{{ unit }} {{ "d" ~ k if loop.last else "n" ~ k ~ "_" ~ unit }} g{{ k }} {{ "0" if loop.first else "n" ~ k ~ "_" ~ (unit - 1) }} 0 sky130_fd_pr__{{ stack.device }} w={{ stack.w }} l={{ l }} ad={{ stack.ad }} as={{ stack.ad }} pd={{ stack.pd }} ps={{ stack.pd }}
{%- endfor %}
{% endfor %}
.control
set noaskquit
set num_threads=1

* gate voltages for the unit's currents, from a sweep of each gate alone in log current
{%- for stack in stacks %}
{%- set k = loop.index0 %}
dc vg{{ k }} {{ stack.sign * vgs[0] }} {{ stack.sign * vgs[1] }} {{ stack.sign * vgs_step }}
let logcurrent = ln(abs(i(vd{{ k }})) + 1e-30)
{%- for target in stack.logs %}
meas dc solved find v(g{{ k }}) when logcurrent={{ "%.9g" | format(target) }}
set vgs{{ k }}_{{ loop.index0 }} = $&solved
{%- endfor %}
destroy all
{%- endfor %}

* white and flicker noise at 1 Hz, each the sum of its generators over the units, over the gain.
* The white floor is taken from the generators rather than from the total at 10 kHz, because at
* the lowest currents the internal nodes of a long stack roll its gain off well below 10 kHz.
{%- for stack in stacks %}
{%- set k = loop.index0 %}
{%- set models = [] %}
{%- for unit in range(stack.series) %}
{%- set _ = models.append("m.x" ~ k ~ "u" ~ unit ~ ".msky130_fd_pr__" ~ stack.device) %}
{%- endfor %}
{%- for target in stack.logs %}
alter vg{{ k }} dc = $vgs{{ k }}_{{ loop.index0 }}
op
let current = abs(i(vd{{ k }}))
set current = $&current
noise v(out{{ k }}) vg{{ k }} dec 1 1 10 1
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let white = sqrt({% for m in models %}{{ " + " if not loop.first }}onoise.{{ m }}.id[0]^2 + onoise.{{ m }}.rd[0]^2 + onoise.{{ m }}.rs[0]^2 + onoise.{{ m }}.rg[0]^2 + onoise.{{ m }}.igs[0]^2 + onoise.{{ m }}.igd[0]^2 + onoise.{{ m }}.igb[0]^2{% endfor %}) / gain
let flicker = sqrt({% for m in models %}{{ " + " if not loop.first }}onoise.{{ m }}.1overf[0]^2{% endfor %}) / gain
echo stack {{ stack.device }} {{ stack.series }} {{ loop.index0 }} $vgs{{ k }}_{{ loop.index0 }} $current $&white $&flicker
destroy all
{%- endfor %}
{%- endfor %}
echo stacks done
quit 0
.endc
.end
