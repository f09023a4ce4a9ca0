* overload bench stand-in for ina: a deliberate test fixture of ideal behavioural outputs whose gain, levels and state after the overload are set by hand
.subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq

* gain, and the end of the bench's overload, after which swing or pin take over the outputs
.param gain = 100
.param after = 3m

* from the overload's end until ready after it the gain is early times gain, and a common-mode error
* of recovery volts decays from the overload's end with recovery_tau
.param ready = 90m
.param early = 0.5
.param recovery = 0
.param recovery_tau = 20m

* After the overload, swing = 1 drives both outputs between the rails as a square wave of swing_hz,
* and pin_p = 1 or pin_n = 1 holds that output at its level. With none set the outputs recover.
.param swing = 0
.param swing_hz = 10
.param pin_p = 0
.param level_p = 1
.param pin_n = 0
.param level_n = 0.5

* vcm sinks by coupling times the inputs' common mode below it. The feedback nodes' common
* mode sits feedback_offset from the outputs' after the overload, with each node skew off it. vk
* moves by vk_per_difference for every volt-second of input difference, by vk_per_reset for every
* second of rst or rstq high and by vk_drift for every second after the overload.
.param vmid = 0.72
.param coupling = 0.05
.param feedback_offset = -40m
.param skew = 5m
.param vk_rest = 0.56
.param vk_per_difference = 1k
.param vk_per_reset = 1
.param vk_drift = 0.1

* The nets a1, a2, b1, b2, cms and the rest below carry the amplifier's names only so that the bench's
* nodesets, aids and working-state check find them. a1 sits 0.41 V above b1, where the check wants at
* least 0.1 V.

bvcm vcm vss v = {vmid} + {coupling} * min((v(inp) + v(inn)) / 2 - v(vcm), 0)

* the outputs' common level and each output, clipped to the rails
vlate late vss pwl(0 0 {after} 0 {after + 1u} 1)
vsquare square vss pulse(0 1 {after} 1u 1u {0.5 / swing_hz - 1u} {1 / swing_hz})
vfactor factor vss pwl(0 1 {after} 1 {after + 1u} {early} {after + ready} {early} {after + ready + 1u} 1)
berror error vss v = {recovery} * v(late) * exp(-max(time - {after}, 0) / {recovery_tau})
bcommon common vss v = (1 - {swing} * v(late)) * (v(vocm) + v(error)) + {swing} * v(late) * v(square) * v(vdd, vss)
bfree_p free_p vss v = min(max(v(common) + {gain} / 2 * v(factor) * v(inp, inn), 0), v(vdd, vss))
bfree_n free_n vss v = min(max(v(common) - {gain} / 2 * v(factor) * v(inp, inn), 0), v(vdd, vss))
boutp outp vss v = (1 - {pin_p} * v(late)) * v(free_p) + {pin_p} * v(late) * {level_p}
boutn outn vss v = (1 - {pin_n} * v(late)) * v(free_n) + {pin_n} * v(late) * {level_n}

* feedback nodes behind 1 kohm each, so that the bench's aids would move them if left on
bfbp fbp_source vss v = (v(outp) + v(outn)) / 2 + {feedback_offset} * v(late) + {skew}
bfbn fbn_source vss v = (v(outp) + v(outn)) / 2 + {feedback_offset} * v(late) - {skew}
rfbp fbp_source fbp 1k
rfbn fbn_source fbn 1k

* vk from two integrators on 1 F, whose 1 Gohm loads decay over 30 years
bdifference vss difference_integral i = v(inp, inn)
cdifference difference_integral vss 1
rdifference difference_integral vss 1g
breset vss reset_integral i = (v(rst, vss) + v(rstq, vss)) / v(vdd, vss)
creset reset_integral vss 1
rreset reset_integral vss 1g
bvk vk vss v = {vk_rest} + {vk_per_difference} * v(difference_integral) + {vk_per_reset} * v(reset_integral)
+ + {vk_drift} * v(late) * max(time - {after}, 0)

* first-stage nodes and the sense node at set levels
va1 a1 vss dc 0.96
va2 a2 vss dc 0.96
vb1 b1 vss dc 0.55
vb2 b2 vss dc 0.55
bcms cms vss v = (v(outp) + v(outn)) / 2

* the other named nets
rabp abp vss 1meg
rvt vt vss 1meg
rqp qp vss 1meg
rqn qn vss 1meg
rrq rq vss 1meg
rvbp vbp vss 1meg
rsni sni vss 1meg
rsnf snf vss 1meg
rspi spi vss 1meg
rspf spf vss 1meg
rcns cns vss 1meg
rcnr cnr vss 1meg
rcpd cpd vss 1meg
rspc spc vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
rcmrp cmrp vss 1meg
rcmrn cmrn vss 1meg
rwp wp vss 1meg
rwn wn vss 1meg
rdwp dwp vss 1meg
rdwn dwn vss 1meg
rswp swp vss 1meg
rswn swn vss 1meg
rxk xk vss 1meg
ryk yk vss 1meg
rcpr cpr vss 1meg

* supply, bias reference, vocm and the reset inputs
rdd vdd vss 1meg
rbias ibias vss 1meg
rvocm vocm vss 1meg
rrst rst vss 1meg
rrstq rstq vss 1meg
.ends ina
