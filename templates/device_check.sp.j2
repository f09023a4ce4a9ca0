* {{ device }} at {{ process }}, {{ temp }} C: one device alone, to check a table point
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}

vg g 0 dc {{ sign * vgs }} ac 1
vd d 0 dc {{ sign * vds }}
vs s 0 dc 0
vb b 0 dc {{ -sign * vsb }}
* ngspice divides by a gain of at least 1e-10 when it refers noise to the input, so the drain
* current is read through 1 GOhm to keep a device of 1 pS above that floor
hout out 0 vd 1e9
xm1 d g s b sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} ad={{ ad }} as={{ ad }} pd={{ pd }} ps={{ pd }}

.control
set noaskquit
set num_threads=1
op
let current = abs(i(vd))
let gm = @m.xm1.msky130_fd_pr__{{ device }}[gm]
let ft = gm / (2 * pi * @m.xm1.msky130_fd_pr__{{ device }}[cgg])
echo "drain_current_a = $&current"
echo "gm_s = $&gm"
echo "ft_op_hz = $&ft"

* drain current from the branch, a step either side of the bias
dc vg {{ sign * vgs - step }} {{ sign * vgs + step }} {{ step }}
let current = abs(i(vd))
let slope = {{ sign }} * (current[2] - current[0]) / {{ 2 * step }}
echo "gm_difference_s = $&slope"

* current gain of one across the gate
ac dec 20 1 100g
let gain = abs(i(vd)) / abs(i(vg))
meas ac ft_ac_hz when gain=1 fall=1

noise v(out) vg dec 1 1 1meg
setplot previous
let low = inoise_spectrum[0]
let middle = inoise_spectrum[2]
let high = inoise_spectrum[6]
echo "noise_1hz_v_rthz = $&low"
echo "noise_100hz_v_rthz = $&middle"
echo "noise_1mhz_v_rthz = $&high"
quit 0
.endc
.end
