* ina common-mode loop held off balance: the integrator's leak and the proportional swing

vdd vdd 0 dc {vdd}
iref vdd ibias dc 25n
vrst rst 0 dc 0
vrstq rstq 0 dc 0
* the inputs and vocm from the block's vcm without load
eic inp 0 vcm 0 1
ein inn 0 vcm 0 1
eocm vocm 0 vcm 0 1
cl1 outp 0 5p
cl2 outn 0 5p
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina

* cms held error volts off vcm, and vk at its working level, both through 1 mS once g_rail is on. The
* loop is open at the pair, so the outputs go to the rail opposite to the one that cms stands for;
* vk is held so that the operating point exists. With cms low the proportional fingers are off, which
* is their swing in a true low rail state; with cms high node B rises to their source and leaves them
* without VDS, which no true rail state does, because they push into B only while B is low.
.param error = -0.3 g_rail = 0 vk_level = 0.56
brail 0 xdut.cms i = g_rail * (v(vcm) + error - v(xdut.cms))
bvk 0 xdut.vk i = g_rail * (vk_level - v(xdut.vk))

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

* the working state's currents: ngspice gives a pfet's id as the current out of its drain
let proportional_work = @m.xdut.xmpcb1.msky130_fd_pr__pfet_01v8_lvt[id]
let sink_work = @m.xdut.xmnk1_1.msky130_fd_pr__nfet_01v8[id]
let value = v(xdut.vk)
alterparam vk_level = $&value
echo "vk_work_v = $&value"
echo "sink_work_a = $&sink_work"
set proportional_work = $&proportional_work

* held on each side: the current into vk from the two mirrors, and the proportional path's change
alterparam g_rail = 1e-3
foreach side -0.3 0.3
  alterparam error = $side
  reset
  op
  let into = @m.xdut.xmpcx.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmncm.msky130_fd_pr__nfet_01v8[id]
  let swing = abs(@m.xdut.xmpcb1.msky130_fd_pr__pfet_01v8_lvt[id] - $proportional_work)
  let error_v = v(xdut.cms) - v(vcm)
  let headroom = v(xdut.spc) - v(xdut.b1)
  echo "case: cms $side V from vcm"
  echo "cms_error_v = $&error_v"
  echo "leak_a = $&into"
  echo "swing_a = $&swing"
  echo "proportional_vds_v = $&headroom"
end
quit 0
.endc
.end
