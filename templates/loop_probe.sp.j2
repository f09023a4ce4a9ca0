* ina at {{ process }}, {{ temp }} C, {{ vdd }} V: differential loop gain by a Tian probe at the feedback pair's gates
.lib {{ lib }} {{ process }}
.option gmin=1e-15
.temp {{ temp }}
.param vdd = {{ vdd }}
.include {{ netlist }}

.param iref = {{ iref }}
.param cload = {{ load }}

vdd vdd 0 dc {vdd}
iref vdd ibias dc {iref}
vrst rst 0 dc 0
vrstq rstq 0 dc 0
* the block's own vcm, copied without load to the inputs and to vocm
eic ic 0 vcm 0 1
eocm vocm 0 vcm 0 1
vid d 0 dc 0 ac 0
ep inp ic d 0 0.5
en ic inn d 0 0.5
cl1 outp 0 {cload}
cl2 outn 0 {cload}
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina

* a probe in each half between the feedback node and the gates cut from it, the n half in antiphase so
* that only the differential loop is excited
vprobep xdut.{{ gate_p }} xdut.{{ node_p }} dc 0 ac 0
iprobep 0 xdut.{{ gate_p }} dc 0 ac 0
vproben xdut.{{ gate_n }} xdut.{{ node_n }} dc 0 ac 0 180
iproben 0 xdut.{{ gate_n }} dc 0 ac 0 180

* the working state is found with the nodesets, aids and stepped control lines of benches/ac.sp, whose
* comments give the reasons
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
set wr_singlescale
set wr_vecnames
set numdgt = 12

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

* voltage injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
let probe_v = (v(xdut.{{ gate_p }}) - v(xdut.{{ gate_n }})) / 2
let probe_i = (i(vprobep) - i(vproben)) / 2
wrdata voltage_run.txt probe_v probe_i

* current injection
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
let probe_v = (v(xdut.{{ gate_p }}) - v(xdut.{{ gate_n }})) / 2
let probe_i = (i(vprobep) - i(vproben)) / 2
wrdata current_run.txt probe_v probe_i

* closed loop, as the ac bench reads it
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vid[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
let output = v(outp) - v(outn)
let feedback = v(xdut.{{ node_p }}) - v(xdut.{{ node_n }})
let input = v(inp) - v(inn)
wrdata closed_run.txt output feedback input
echo "loop probe done"
quit 0
.endc
.end
