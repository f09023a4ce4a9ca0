* ina common-mode step

.param vcm_v = {vdd / 2}

vdd vdd 0 dc {vdd}
vref vcm 0 dc {vcm_v} pulse({vcm_v} {vcm_v + 0.01} 10u 100n 100n 1 2)
iref vdd ibias dc 25n
vrst rst 0 dc 0
vip inp 0 dc {vcm_v}
vin inn 0 dc {vcm_v}
cl1 outp 0 5p
cl2 outn 0 5p
xdut vdd 0 inp inn outp outn vcm ibias rst ina

* the working state, as in the ac bench
.nodeset v(xdut.fbp) = {vcm_v} v(xdut.fbn) = {vcm_v} v(outp) = {vcm_v} v(outn) = {vcm_v}
+ v(xdut.cms) = {vcm_v} v(xdut.a1) = {vdd - 0.8} v(xdut.a2) = {vdd - 0.8} v(xdut.b1) = 0.55 v(xdut.b2) = 0.55

.control
set noaskquit
set num_threads = 1
tran 20n 300u
let cm = (v(outp) + v(outn)) / 2
meas tran cm_before find cm at = 9u
meas tran cm_high max cm from = 200u to = 300u
meas tran cm_low min cm from = 200u to = 300u
* swing of the output common mode over the last 100 us, long after a stable loop has settled
let swing = cm_high - cm_low
echo "cm_swing_v = $&swing"
quit 0
.endc
.end
