* ina recovery from 1 ms overloads of several kinds and sizes, no reset (long form, not run by a row)

* the case, set by the control section: a difference on the inputs, a shift of their common mode from
* vcm, and both outputs pulled through 1 mS to vss (pull = -1) or to vdd (pull = 1), or not (0)
.param difference = 0
.param shift = 0
.param pull = 0

.param rest = 2m
.param width = 1m
.param edge = 1u
.param g_pull = 1m

* windows after the overload's end: both outputs bounded from hold_from, and a tone from tone_free,
* measured over its second period
.param tone = 1m
.param tone_hz = 20
.param tone_free = 200m
.param hold_from = 100m

.param t_on = {rest}
.param t_off = {rest + width}
.param t_tone = {t_off + tone_free}
.param t_stop = {t_tone + 2 / tone_hz}

vdd vdd 0 dc {vdd}
iref vdd ibias dc 25n

* a pulse source, since it gives ngspice a breakpoint at every edge
vshape shape 0 pulse(0 1 {t_on} {edge} {edge} {width - edge} 1)
vrst rst 0 dc 0
vrstq rstq 0 dc 0

* the inputs and vocm from the block's vcm without load, the difference split evenly about the
* inputs' common mode
vtone tone_in 0 dc 0 sin(0 {tone} {tone_hz} {t_tone})
bd d 0 v = difference * v(shape) + v(tone_in)
eic centre 0 vcm 0 1
bic ic centre v = shift * v(shape)
ep inp ic d 0 0.5
en ic inn d 0 0.5
eocm vocm 0 vcm 0 1
cl1 outp 0 5p
cl2 outn 0 5p
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina
bpp 0 outp i = g_pull * abs(pull) * v(shape) * ((pull + 1) / 2 * v(vdd) - v(outp))
bpn 0 outn i = g_pull * abs(pull) * v(shape) * ((pull + 1) / 2 * v(vdd) - v(outn))

* the times the control section needs, as node voltages, and the tone's quadrature references
bon at_on 0 v = t_on
bhold at_hold 0 v = t_off + hold_from
btone at_tone 0 v = t_tone
bstop at_stop 0 v = t_stop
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

set finish = $&v(at_stop)

* the cases, each from the working state through the nodesets found above: name, difference, shift
* of the common mode and pull
set cases = ( diff5mv 5m 0 0 diff10mv 10m 0 0 diff20mv 20m 0 0 diff30mv 30m 0 0 diff50mv 50m 0 0
+ diff100mv 100m 0 0 cmup100mv 0 0.1 0 cmup300mv 0 0.3 0 cmdown300mv 0 -0.3 0 pullvss 0 0 -1 pullvdd 0 0 1 )
set fields = 0
foreach word $cases
  if $fields = 0
    set name = $word
    set fields = 1
  else
    if $fields = 1
      set difference_v = $word
      set fields = 2
    else
      if $fields = 2
        set shift_v = $word
        set fields = 3
      else
        set fields = 0
        alterparam difference = $difference_v
        alterparam shift = $shift_v
        alterparam pull = $word
        reset
        tran 0.1m $finish 0 0.1m
        echo "case: $name"
        let t_hold = v(at_hold)[0]
        let t_tone = v(at_tone)[0]
        let last = length(time) - 1
        let t_stop = time[last]

        * the tone's gain over its second period, from the parts in phase and in quadrature
        let period_start = t_tone + (v(at_stop)[0] - t_tone) / 2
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
        let gain = 20 * log10(sqrt(sum_os^2 + sum_oc^2) / sqrt(sum_is^2 + sum_ic^2))
        echo "case_gain_db = $&gain"

        * both outputs over the hold window, and their difference and common mode at its start
        meas tran low_p min v(outp) from = $&t_hold to = $&t_stop
        meas tran low_n min v(outn) from = $&t_hold to = $&t_stop
        meas tran high_p max v(outp) from = $&t_hold to = $&t_stop
        meas tran high_n max v(outn) from = $&t_hold to = $&t_stop
        let lowest = (low_p + low_n - abs(low_p - low_n)) / 2
        let highest = (high_p + high_n + abs(high_p - high_n)) / 2
        echo "case_low_v = $&lowest"
        echo "case_high_v = $&highest"
        meas tran diff_hold find out_diff at = $&t_hold
        let common_v = (v(outp) + v(outn)) / 2
        meas tran common_hold find common_v at = $&t_hold
        let difference_mv = 1000 * diff_hold
        let common_mv = 1000 * (common_hold - v(vcm)[last])
        echo "case_difference_mv = $&difference_mv"
        echo "case_common_mv = $&common_mv"

        * each quasi-floating gate against rq at the end, less the same before the overload; their
        * junctions sit in wells on rq, so a gate driven far above rq would lose charge
        let gate_p = v(xdut.qp) - v(xdut.rq)
        let gate_n = v(xdut.qn) - v(xdut.rq)
        let t_on = v(at_on)[0]
        meas tran before_p find gate_p at = $&t_on
        meas tran before_n find gate_n at = $&t_on
        let shift_p = 1000 * (gate_p[last] - before_p)
        let shift_n = 1000 * (gate_n[last] - before_n)
        let rise = 1000 * vecmax(gate_p)
        echo "case_gate_shift_p_mv = $&shift_p"
        echo "case_gate_shift_n_mv = $&shift_n"
        echo "case_gate_rise_mv = $&rise"
        destroy all
      end
    end
  end
end
quit 0
.endc
.end
