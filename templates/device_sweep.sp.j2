* {{ device }} at {{ process }}, {{ temp }} C: operating point and noise over the table's grid
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}

* one instance per length, all on the same terminals; the gate source is ideal, so each
* device's input-referred noise is its own. Each generator's share at out is its drain current
* noise through 1 Ohm, and is divided by gm afterwards: ngspice's own input-referred figure
* stops at a gain of 1e-10, which a weakly inverted device is below.
vg g 0 dc 0 ac 1
vd d 0 dc 0
vs s 0 dc 0
vb b 0 dc 0
hout out 0 vd 1
{% for l in lengths %}
xm{{ loop.index0 }} d g s b sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} ad={{ ad }} as={{ ad }} pd={{ pd }} ps={{ pd }}
{%- endfor %}

.control
set noaskquit
set num_threads=1
foreach vsb {{ vsb | join(" ") }}
  alter vb dc = {{ "-" if polarity == "n" else "" }}$vsb
  foreach vds {{ vds | join(" ") }}
    alter vd dc = {{ "" if polarity == "n" else "-" }}$vds
    foreach vgs {{ vgs | join(" ") }}
      alter vg dc = {{ "" if polarity == "n" else "-" }}$vgs
      * noise at 1, 10 and 100 Hz with each generator's share; the op values stay in the instances
      noise v(out) vg dec 1 1 100 1
      setplot previous
{%- for l in lengths %}
{%- set m = "m.xm" ~ loop.index0 ~ ".msky130_fd_pr__" ~ device %}
      let flicker = onoise.{{ m }}.1overf
      let white = sqrt(onoise.{{ m }}.id^2 + onoise.{{ m }}.rd^2 + onoise.{{ m }}.rs^2 + onoise.{{ m }}.rg^2 + onoise.{{ m }}.igs^2 + onoise.{{ m }}.igd^2 + onoise.{{ m }}.igb^2)
      echo row {{ loop.index0 }} $vsb $vds $vgs $&@{{ m }}[id] $&@{{ m }}[gm] $&@{{ m }}[gds] $&@{{ m }}[cgg] $&@{{ m }}[vdsat] $&flicker $&white
{%- endfor %}
      destroy all
    end
  end
end
echo sweep done
quit 0
.endc
.end
