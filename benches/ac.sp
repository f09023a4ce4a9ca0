* ina ac and noise bench

.param vcm_v = {vdd / 2}
.param iref = 25n
.param cload = 5p
* scale of the injected Rfb conductance; 1 in every signed-off run, changed only by the unit test
.param rfb_g_scale = 1

* conductance of one feedback node's Rfb, S: the pfet_01v8 pair of 0.42/1 um with wells on the
* output end, and the reset switch's junction in the same well counted as a second pair, so 2 / R
* of the pair in the pseudo-resistor table (tables/pseudo_resistor, tt, 0 C, 37 C and 60 C);
* between and beyond those temperatures ln G runs linearly in 1/T
.param g_0c = 2.897e-15
.param g_37c = 1.089e-13
.param g_60c = 1.263e-12
.param slope_cold = {(ln(g_37c) - ln(g_0c)) / (1 / 310.15 - 1 / 273.15)}
.param slope_hot = {(ln(g_60c) - ln(g_37c)) / (1 / 333.15 - 1 / 310.15)}
.func g_rfb(t) {exp(ln(g_37c) + (t < 37 ? slope_cold : slope_hot) * (1 / (t + 273.15) - 1 / 310.15))}

vdd vdd 0 dc {vdd} ac 0
vref vcm 0 dc {vcm_v} ac 0
iref vdd ibias dc {iref}
vrst rst 0 dc 0
* input common mode, and the difference split evenly about it
vic ic 0 dc {vcm_v} ac 0
vid d 0 dc 0 ac 1
ep inp ic d 0 0.5
en ic inn d 0 0.5
cl1 outp 0 {cload}
cl2 outn 0 {cload}
xdut vdd 0 inp inn outp outn vcm ibias rst ina

* Rfb noise: .noise gives the junction-dominated pair no noise, so each feedback node gets a
* noise-only current sqrt(4kT G), from an isolated 1 ohm resistor through a transconductance
* sqrt(G / 1 ohm) that does not load the node
rnzp nzp 0 1
rnzn nzn 0 1
bnzp 0 xdut.fbp i = sqrt(rfb_g_scale * g_rfb(temper)) * v(nzp)
bnzn 0 xdut.fbn i = sqrt(rfb_g_scale * g_rfb(temper)) * v(nzn)
* the simulation temperature as a node voltage, for the noise efficiency factor
btemp celsius 0 v = temper

* The amplifier also has two rail states with rst low, both outputs and both feedback nodes at one
* rail (second review, case 1), so a plain operating point can land in one. Every analysis therefore
* starts from nodesets on labelled nets at the working state of the typical corner. signoff runs
* ngspice in its HSPICE mode, in which a dc sweep solves each point afresh, so no sweep can carry
* the working state from one corner to the next, and a transient from the reset state cannot
* settle while the common-mode loop oscillates (doc/ac_bench.rst, operating point).
.nodeset v(xdut.fbp) = {vcm_v} v(xdut.fbn) = {vcm_v} v(outp) = {vcm_v} v(outn) = {vcm_v}
+ v(xdut.cms) = {vcm_v} v(xdut.a1) = {vdd - 0.8} v(xdut.a2) = {vdd - 0.8} v(xdut.b1) = 0.55 v(xdut.b2) = 0.55

.control
set noaskquit
set num_threads = 1
* the band of the noise row, Hz, and the floor printed for a response below 1e-10 of its source
set band_low = 1
set band_high = 350
set floor_db = 200
set floor_gain = 1e-10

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

* common-mode loop: the reference vcm in, the output common mode out. With H = vout_cm / vcm and
* H0 = H at 1 Hz (a run of its own), where the loop gain is large, the common-mode loop gain is
* Tcm = (H / H0) / (1 - H / H0); its margin is read in the same way as the differential one
alter @vdd[acmag] = 0
alter @vref[acmag] = 1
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
alter @vref[acmag] = 0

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
