* ina ac and noise bench

.param iref = 25n
.param cload = 5p
* scale of the injected Rfb conductance; 1 in every signed-off run, changed only by the unit test
.param rfb_g_scale = 1

* conductance of one feedback node's Rfb, S: the pfet_01v8 pair of 0.42/1 um with its well on the
* output's well follower, which gives the conductance of the table's wells on the output end, and
* the reset switch's junction in the same well counted as a second pair, so 2 / R of the pair in the
* pseudo-resistor table (tables/pseudo_resistor, tt, 0 C, 37 C and 60 C); between and beyond those
* temperatures ln G runs linearly in 1/T
.param g_0c = 2.897e-15
.param g_37c = 1.089e-13
.param g_60c = 1.263e-12
.param slope_cold = {(ln(g_37c) - ln(g_0c)) / (1 / 310.15 - 1 / 273.15)}
.param slope_hot = {(ln(g_60c) - ln(g_37c)) / (1 / 333.15 - 1 / 310.15)}
.func g_rfb(t) {exp(ln(g_37c) + (t < 37 ? slope_cold : slope_hot) * (1 / (t + 273.15) - 1 / 310.15))}

vdd vdd 0 dc {vdd} ac 0
iref vdd ibias dc {iref}
vrst rst 0 dc 0
vrstq rstq 0 dc 0
* the block's own vcm, copied without load: the input common mode and the cmfb reference vocm, each
* with an ac source
eic icm 0 vcm 0 1
vic ic icm dc 0 ac 0
eocm ocm 0 vcm 0 1
vocm vocm ocm dc 0 ac 0
* the difference, split evenly about the common mode
vid d 0 dc 0 ac 1
ep inp ic d 0 0.5
en ic inn d 0 0.5
cl1 outp 0 {cload}
cl2 outn 0 {cload}
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina

* Rfb noise: .noise gives the junction-dominated pair no noise, so each feedback node gets a
* noise-only current sqrt(4kT G), from an isolated 1 ohm resistor through a transconductance
* sqrt(G / 1 ohm) that does not load the node
rnzp nzp 0 1
rnzn nzn 0 1
bnzp 0 xdut.fbp i = sqrt(rfb_g_scale * g_rfb(temper)) * v(nzp)
bnzn 0 xdut.fbn i = sqrt(rfb_g_scale * g_rfb(temper)) * v(nzn)
* the simulation temperature as a node voltage, for the noise efficiency factor
btemp celsius 0 v = temper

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
* the band of the noise row, Hz, and the floor printed for a response below 1e-10 of its source
set band_low = 1
set band_high = 350
set floor_db = 200
set floor_gain = 1e-10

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
* each quasi-floating gate against the replica level, and the output pmos current, at that state
let dq_p = 1000 * (v(xdut.qp) - v(xdut.rq))
let dq_n = 1000 * (v(xdut.qn) - v(xdut.rq))
let i13 = 1e9 * abs(@m.xdut.xmp13.msky130_fd_pr__pfet_01v8[id])
echo "qp_offset_mv = $&dq_p"
echo "qn_offset_mv = $&dq_n"
echo "mp13_na = $&i13"
* the integrator's level and the current of one correction sink, which the common-mode loop sets
let vk_level = v(xdut.vk)
let correction = 1e9 * abs(@m.xdut.xmnk1_1.msky130_fd_pr__nfet_01v8[id])
echo "vk_v = $&vk_level"
echo "correction_na = $&correction"

* operating point, and the dc gain from a sweep of the differential input by 1 mV each way
* (the middle point is the operating point; ngspice's tf stops with a segmentation fault here)
dc vid -1e-3 1e-3 1e-3
let vfb = (v(xdut.fbp)[1] + v(xdut.fbn)[1]) / 2
let vout_cm = (v(outp)[1] + v(outn)[1]) / 2
let idd_ua = -1e6 * i(vdd)[1]
let swept = v(outp) - v(outn)
let dc_gain = (swept[2] - swept[0]) / 2e-3
let offset = 1e6 * swept[1] / dc_gain
set idd_ua = $&idd_ua
set celsius = $&v(celsius)[1]
echo "vfb_v = $&vfb"
echo "vout_cm_v = $&vout_cm"
echo "idd_ua = $&idd_ua"
echo "offset_uv = $&offset"

* differential gain, band and loop gain T = v(fb) / (v(in) - v(fb)), differential
ac dec 20 1e-5 1e7
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let feedback = v(xdut.fbp) - v(xdut.fbn)
let loop = feedback / (v(inp) - v(inn) - feedback)
let loop_db = db(loop)
* principal phase, so that a loop past -180 degrees reads as a negative margin
let phase = 180 + 180 / pi * ph(loop)
meas ac gain_20 find gain_db at = 20
* meas reads the real part of a complex vector, so the magnitude goes in its own vector
let magnitude = abs(gain)
meas ac gain_60 find magnitude at = 60
let edge = gain_20 - 3
meas ac upper_edge when gain_db = edge fall = last
meas ac lower_edge when gain_db = edge rise = 1
meas ac unity_hz when loop_db = 0 fall = last
meas ac loop_phase find phase at = unity_hz
if loop_phase > 180
  let pm = loop_phase - 360
else
  let pm = loop_phase
end
echo "gain_db = $&gain_20"
echo "bw_hz = $&upper_edge"
echo "fc_low_hz = $&lower_edge"
echo "pm_deg = $&pm"
set adm = $&gain_60

* common mode in, differential out, at 60 Hz
alter @vid[acmag] = 0
alter @vic[acmag] = 1
ac lin 1 60 60
let acm = abs(v(outp) - v(outn))
if acm < $floor_gain
  let cmrr = $floor_db
else
  let cmrr = db($adm / acm)
end
echo "cmrr_db = $&cmrr"

* supply in, differential out, at 60 Hz
alter @vic[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 60 60
let avdd = abs(v(outp) - v(outn))
if avdd < $floor_gain
  let psrr = $floor_db
else
  let psrr = db($adm / avdd)
end
echo "psrr_db = $&psrr"

* common-mode loop: the reference vocm in, the output common mode out. With H = vout_cm / vocm and
* H0 = H at 1 Hz (a run of its own), where the loop gain is large, the common-mode loop gain is
* Tcm = (H / H0) / (1 - H / H0); its margin is read in the same way as the differential one
alter @vdd[acmag] = 0
alter @vocm[acmag] = 1
ac lin 1 1 1
let hcm_low = (v(outp) + v(outn)) / 2
set low_plot = $curplot
ac dec 20 2 1e8
let hcm = (v(outp) + v(outn)) / 2
let hrel = hcm / {$low_plot}.hcm_low
let tcm = hrel / (1 - hrel)
let tcm_db = db(tcm)
let tcm_phase = 180 + 180 / pi * ph(tcm)
meas ac cm_crossing when tcm_db = 0 fall = last
meas ac cm_phase find tcm_phase at = cm_crossing
if cm_phase > 180
  let cm_pm = cm_phase - 360
else
  let cm_pm = cm_phase
end
echo "cm_unity_hz = $&cm_crossing"
echo "cm_pm_deg = $&cm_pm"
alter @vocm[acmag] = 0

* input-referred noise over the band, from the differential source
alter @vdd[acmag] = 0
alter @vid[acmag] = 1
noise v(outp, outn) vid dec 50 $band_low $band_high
let vn = 1e6 * inoise_total
echo "vn_uvrms = $&vn"
* noise efficiency factor over the same band and the corner's temperature:
* NEF = vn sqrt(2 idd / (pi UT 4kT BW))
let kt = 1.380649e-23 * ($celsius + 273.15)
let thermal = kt / 1.602176634e-19
let nef = vn * 1e-6 * sqrt(2 * $idd_ua * 1e-6 / (pi * thermal * 4 * kt * ($band_high - $band_low)))
echo "nef = $&nef"
quit 0
.endc
.end
