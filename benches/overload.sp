* ina recovery from a 1 ms overload, with and without the blanking reset

* the case, set by the control section: the overload (0 for the input difference, 1 for the input
* common mode) and whether rst and rstq blank it (1) or stay low (0)
.param overload = 0
.param blanking = 0

* each overload for 1 ms after a short rest: 100 mV of difference, or both inputs 0.3 V below vcm
.param rest = 2m
.param width = 1m
.param edge = 1u
.param difference = 100m
.param drop = 0.3

* the blanking releases rst rst_delay after the overload's end and rstq rstq_delay after rst
.param rst_delay = 30m
.param rstq_delay = 10m

* windows after the overload's end. The tone starts tone_blank after it with the reset and tone_free
* after it without, runs for two periods and is measured over the second. With no reset both outputs
* are bounded from hold_from to the run's end.
.param tone = 1m
.param tone_hz = 20
.param tone_blank = 50m
.param tone_free = 200m
.param hold_from = 100m

.param t_on = {rest}
.param t_off = {rest + width}
.param t_tone = {t_off + blanking * tone_blank + (1 - blanking) * tone_free}
.param t_stop = {t_tone + 2 / tone_hz}

vdd vdd 0 dc {vdd}
iref vdd ibias dc 25n

* pulse sources, since they give ngspice a breakpoint at every edge
vshape shape 0 pulse(0 1 {t_on} {edge} {edge} {width - edge} 1)
vrst rst 0 pulse(0 {blanking * vdd} {t_on} {edge} {edge} {width + rst_delay - edge} 1)
vrstq rstq 0 pulse(0 {blanking * vdd} {t_on} {edge} {edge} {width + rst_delay + rstq_delay - edge} 1)

* the inputs and vocm from the block's vcm without load, the difference split evenly about the
* inputs' common mode
vtone tone_in 0 dc 0 sin(0 {tone} {tone_hz} {t_tone})
bd d 0 v = (1 - overload) * difference * v(shape) + v(tone_in)
eic centre 0 vcm 0 1
bic ic centre v = -overload * drop * v(shape)
ep inp ic d 0 0.5
en ic inn d 0 0.5
eocm vocm 0 vcm 0 1
cl1 outp 0 5p
cl2 outn 0 5p
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina

* the times the control section needs, as node voltages, and the tone's quadrature references
bon at_on 0 v = t_on
bhold at_hold 0 v = t_off + hold_from
btone at_tone 0 v = t_tone
bstop at_stop 0 v = t_stop
bend_blank end_blank 0 v = t_off + tone_blank + 2 / tone_hz
bend_free end_free 0 v = t_off + tone_free + 2 / tone_hz
bsin tone_sin 0 v = sin(2 * pi * tone_hz * (time - t_tone))
bcos tone_cos 0 v = cos(2 * pi * tone_hz * (time - t_tone))

* The amplifier has a rail state with rst low, both outputs and both feedback nodes at vdd (second
* review, case 1), so a plain operating point can land in it. Its common-mode loop integrates the error
* on vk with a dc gain near 1e5, through nodes (cms, fbp, fbn) whose only dc paths are pseudo-resistors
* of a few femtosiemens at 0 C, and Newton's method finds that balance from nodesets at some corners and
* not at others. signoff runs ngspice in its HSPICE mode, in which every analysis and every point of a
* dc sweep solves its operating point afresh from the nodesets. The control section therefore finds the
* working state with aids that carry no current at it:
* - bhp and bhn hold the feedback nodes' common mode at vcm, so that the rail state is no solution while
*   they act;
* - the same sources and bfc tie the feedback nodes' difference and cms to the outputs' difference and
*   average through 1 uS, which is what their pseudo-resistors do at dc;
* - bhk draws vk towards its own last level through a conductance stepped from 1 uS down to zero, so
*   that the integrator settles step by step.
* - bhk also feeds vk 1 nA per volt of the outputs' common-mode error, which stands in for the
*   integrator while the common-mode pair is steered so far that its conditional limits stop it.
* Each step's state becomes the nodesets of the next. All aids are then removed, the operating point is
* solved once more from the last nodesets, and the run stops unless that is the working state.
* Newton may take more than the default 100 iterations from the nodesets, because the well followers'
* series stacks start at 0 V; the fallback, gmin stepping, lands in the rail state in some samples
.option itl1=1000
.param ns_fbp = 0.71 ns_fbn = 0.71 ns_outp = 0.71 ns_outn = 0.71 ns_cms = 0.71 ns_a1 = 0.96
+ ns_a2 = 0.96 ns_b1 = 0.55 ns_b2 = 0.55 ns_vcm = 0.71 ns_abp = 0.71 ns_vt = 0.22
+ ns_qp = {vdd - 0.8} ns_qn = {vdd - 0.8} ns_rq = {vdd - 0.8} ns_vbp = {vdd - 0.9} ns_sni = 0.22
+ ns_snf = 0.22 ns_spi = 1.2 ns_spf = 1.2 ns_vk = 0.56 ns_cns = 0.23 ns_cnr = 0.23
+ ns_cpd = {vdd - 0.64} ns_spc = 1.07 ns_rfp = 0.71 ns_rfn = 0.71 ns_cmrp = 0.71 ns_cmrn = 0.71
+ ns_wp = 0.71 ns_wn = 0.71 ns_dwp = {vdd - 0.3} ns_dwn = {vdd - 0.3} ns_swp = 0.35 ns_swn = 0.35
+ ns_xk = {vdd - 0.01} ns_yk = 0.01 ns_cpr = {vdd - 0.64}
.nodeset v(xdut.fbp) = {ns_fbp} v(xdut.fbn) = {ns_fbn} v(outp) = {ns_outp} v(outn) = {ns_outn}
+ v(xdut.cms) = {ns_cms} v(xdut.a1) = {ns_a1} v(xdut.a2) = {ns_a2} v(xdut.b1) = {ns_b1}
+ v(xdut.b2) = {ns_b2} v(vcm) = {ns_vcm} v(xdut.abp) = {ns_abp} v(xdut.vt) = {ns_vt}
+ v(xdut.qp) = {ns_qp} v(xdut.qn) = {ns_qn} v(xdut.rq) = {ns_rq} v(xdut.vbp) = {ns_vbp}
+ v(xdut.sni) = {ns_sni} v(xdut.snf) = {ns_snf} v(xdut.spi) = {ns_spi} v(xdut.spf) = {ns_spf}
+ v(xdut.vk) = {ns_vk} v(xdut.cns) = {ns_cns} v(xdut.cnr) = {ns_cnr} v(xdut.cpd) = {ns_cpd}
+ v(xdut.spc) = {ns_spc} v(xdut.rfp) = {ns_rfp} v(xdut.rfn) = {ns_rfn} v(xdut.cmrp) = {ns_cmrp}
+ v(xdut.cmrn) = {ns_cmrn} v(xdut.wp) = {ns_wp} v(xdut.wn) = {ns_wn} v(xdut.dwp) = {ns_dwp}
+ v(xdut.dwn) = {ns_dwn} v(xdut.swp) = {ns_swp} v(xdut.swn) = {ns_swn} v(xdut.xk) = {ns_xk}
+ v(xdut.yk) = {ns_yk} v(xdut.cpr) = {ns_cpr}
.param g_hold = 0 hold = 0.71 g_follow = 0 g_k = 0 hold_k = 0.56 g_cm = 0
bhp 0 xdut.fbp i = g_hold * (hold - (v(xdut.fbp) + v(xdut.fbn)) / 2)
+ + g_follow * (v(outp) - v(outn) - v(xdut.fbp) + v(xdut.fbn)) / 2
bhn 0 xdut.fbn i = g_hold * (hold - (v(xdut.fbp) + v(xdut.fbn)) / 2)
+ - g_follow * (v(outp) - v(outn) - v(xdut.fbp) + v(xdut.fbn)) / 2
bfc 0 xdut.cms i = g_follow * ((v(outp) + v(outn)) / 2 - v(xdut.cms))
bhk 0 xdut.vk i = g_k * (hold_k - v(xdut.vk)) + g_cm * (v(vcm) - (v(outp) + v(outn)) / 2)

.control
set noaskquit
set num_threads = 1

* the working state: the aids on, vk's conductance stepped down with every state copied into the
* nodesets, then the aids off and one more operating point from those nodesets
alterparam g_hold = 1e-3
alterparam g_cm = 1e-9
alterparam g_follow = 1e-6
let level = 0.71
foreach g_step 1e-6 1e-7 1e-8 1e-9 1e-10 1e-11 1e-12 0 0
  alterparam g_k = $g_step
  alterparam hold = $&level
  reset
  op
  foreach node fbp fbn cms a1 a2 b1 b2 abp vt qp qn rq vbp sni snf spi spf vk cns cnr cpd spc rfp rfn cmrp cmrn wp wn dwp dwn swp swn xk yk cpr
    let value = v(xdut.$node)
    alterparam ns_$node = $&value
  end
  foreach node outp outn vcm
    let value = v($node)
    alterparam ns_$node = $&value
  end
  let value = v(xdut.vk)
  alterparam hold_k = $&value
  let level = v(vcm)
end
alterparam g_hold = 0
alterparam g_follow = 0
alterparam g_cm = 0
reset
op
let common = (v(outp) + v(outn)) / 2
let span = v(xdut.a1) - v(xdut.b1)
if abs(common - v(vcm)) > 0.15 | span < 0.1
  echo "the working state does not hold without the aids"
  quit 1
end
* the inputs ride on vcm, so a vcm outside the middle half of the supply means the block drives none
if v(vcm) < v(vdd) / 4 | v(vcm) > 3 * v(vdd) / 4
  echo "vcm lies outside the middle half of the supply"
  quit 1
end

* each reset choice's run length, as text for the tran line
set end_blank = $&v(end_blank)
set end_free = $&v(end_free)

* the cases, each from the working state through the nodesets found above
foreach overload_v 0 1
  if $overload_v = 0
    set label = "difference"
  else
    set label = "common mode"
  end
  foreach blanking_v 0 1
    if $blanking_v = 1
      set finish = $end_blank
    else
      set finish = $end_free
    end
    alterparam overload = $overload_v
    alterparam blanking = $blanking_v
    reset
    tran 0.1m $finish 0 0.1m
    echo "case: overload $label, reset $blanking_v"

    * times, and a run that stops short
    let t_on = v(at_on)[0]
    let t_hold = v(at_hold)[0]
    let t_tone = v(at_tone)[0]
    let t_stop = v(at_stop)[0]
    let last = length(time) - 1
    let t_last = time[last]
    * The end time reaches the tran line as text, so the run may stop a rounding short of t_stop.
    * The windows then close at the run's last point.
    if t_last < t_stop - 1n
      echo "the run ends before its last window closes"
      quit 1
    end
    if t_last < t_stop
      let t_stop = t_last
    end

    * the working state at the run's start
    let common = (v(outp)[0] + v(outn)[0]) / 2
    let span = v(xdut.a1)[0] - v(xdut.b1)[0]
    if abs(common - v(vcm)[0]) > 0.15 | span < 0.1
      echo "the run does not start from the working state"
      quit 1
    end

    * gain of the tone over its second period, from the parts in phase and in quadrature
    * Outputs that stay equal give no difference at all, and log10(0) is no number, so such a case
    * reads 240 dB below the input.
    let period_start = t_tone + (t_stop - t_tone) / 2
    let out_diff = v(outp) - v(outn)
    let in_diff = v(inp) - v(inn)
    let out_sin = out_diff * v(tone_sin)
    let out_cos = out_diff * v(tone_cos)
    let in_sin = in_diff * v(tone_sin)
    let in_cos = in_diff * v(tone_cos)
    meas tran sum_os integ out_sin from = $&period_start to = $&t_stop
    meas tran sum_oc integ out_cos from = $&period_start to = $&t_stop
    meas tran sum_is integ in_sin from = $&period_start to = $&t_stop
    meas tran sum_ic integ in_cos from = $&period_start to = $&t_stop
    let out_part = sqrt(sum_os^2 + sum_oc^2)
    let in_part = sqrt(sum_is^2 + sum_ic^2)
    if out_part < 1e-12 * in_part
      let out_part = 1e-12 * in_part
    end
    let gain = 20 * log10(out_part / in_part)
    let polarity = 0
    if sum_os * sum_is > 0
      let polarity = 1
    end
    if sum_os * sum_is < 0
      let polarity = -1
    end
    if $blanking_v = 1
      echo "gain_db = $&gain"
    else
      echo "noreset_gain_db = $&gain"
    end
    echo "tone_polarity = $&polarity"

    * lowest and highest level of either output
    if $blanking_v = 0
      meas tran low_p min v(outp) from = $&t_hold to = $&t_stop
      meas tran low_n min v(outn) from = $&t_hold to = $&t_stop
      meas tran high_p max v(outp) from = $&t_hold to = $&t_stop
      meas tran high_n max v(outn) from = $&t_hold to = $&t_stop
      let lowest = (low_p + low_n - abs(low_p - low_n)) / 2
      let highest = (high_p + high_n + abs(high_p - high_n)) / 2
      echo "out_v = $&lowest"
      echo "out_v = $&highest"
    end

    * vcm and vk against their levels before the overload
    meas tran vcm_before find v(vcm) at = $&t_on
    let excursion = 1000 * vecmax(abs(v(vcm) - vcm_before) * (time ge t_on))
    echo "vcm_excursion_mv = $&excursion"
    meas tran vk_before_v find v(xdut.vk) at = $&t_on
    let vk_end = v(xdut.vk)[last]
    echo "vk_end_v = $&vk_end"

    * feedback nodes against the output common mode
    if $blanking_v = 0
      let feedback = (v(xdut.fbp)[last] + v(xdut.fbn)[last]) / 2
      let output = (v(outp)[last] + v(outn)[last]) / 2
      let offset = 1000 * (feedback - output)
      echo "vfb_offset_mv = $&offset"
    end
    destroy all
  end
end
quit 0
.endc
.end
