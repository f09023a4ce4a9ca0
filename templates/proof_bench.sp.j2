.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}
.include {{ netlist }}

vdd vdd 0 dc {{ vdd }}
vcm vcm 0 dc {{ vdd / 2 }}
iref vdd ibias dc {{ iref }}
vrst rst 0 dc 0
vin inn vcm dc 0
vid inp inn dc 0 ac 1
cl1 outp 0 {{ load }}
cl2 outn 0 {{ load }}
xdut vdd 0 inp inn outp outn vcm ibias rst ina
