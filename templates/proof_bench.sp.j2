.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}
.include {{ netlist }}

vdd vdd 0 dc {{ vdd }}
iref vdd ibias dc {{ iref }}
vrst rst 0 dc 0
vrstq rstq 0 dc 0
* the inputs and the cmfb reference follow the block's own vcm through sources that draw nothing from it
ein inn 0 vcm 0 1
vid inp inn dc 0 ac 1
eocm vocm 0 vcm 0 1
cl1 outp 0 {{ load }}
cl2 outn 0 {{ load }}
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina
