* ina headroom: VDS of the stack at the working state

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

* the working state, found as in the ac bench
.param ns_fbp = 0.71 ns_fbn = 0.71 ns_outp = 0.71 ns_outn = 0.71 ns_cms = 0.71 ns_a1 = 0.96
+ ns_a2 = 0.96 ns_b1 = 0.55 ns_b2 = 0.55 ns_vcm = 0.71 ns_abp = 0.71 ns_vt = 0.22
+ ns_qp = {vdd - 0.8} ns_qn = {vdd - 0.8} ns_rq = {vdd - 0.8} ns_vbp = {vdd - 0.9} ns_sni = 0.22
+ ns_snf = 0.22 ns_spi = 1.2 ns_spf = 1.2 ns_cmc = 0.42
.nodeset v(xdut.fbp) = {ns_fbp} v(xdut.fbn) = {ns_fbn} v(outp) = {ns_outp} v(outn) = {ns_outn}
+ v(xdut.cms) = {ns_cms} v(xdut.a1) = {ns_a1} v(xdut.a2) = {ns_a2} v(xdut.b1) = {ns_b1}
+ v(xdut.b2) = {ns_b2} v(vcm) = {ns_vcm} v(xdut.abp) = {ns_abp} v(xdut.vt) = {ns_vt}
+ v(xdut.qp) = {ns_qp} v(xdut.qn) = {ns_qn} v(xdut.rq) = {ns_rq} v(xdut.vbp) = {ns_vbp}
+ v(xdut.sni) = {ns_sni} v(xdut.snf) = {ns_snf} v(xdut.spi) = {ns_spi} v(xdut.spf) = {ns_spf}
+ v(xdut.cmc) = {ns_cmc}
.param g_hold = 0
.param hold = 0.71
bhp 0 xdut.fbp i = g_hold * (hold - (v(xdut.fbp) + v(xdut.fbn)) / 2)
bhn 0 xdut.fbn i = g_hold * (hold - (v(xdut.fbp) + v(xdut.fbn)) / 2)

.control
set noaskquit
set num_threads = 1

* the working state: the feedback common mode held at the output common mode, which a few steps of
* the hold level find, then every nodeset at that state and the servo off
alterparam g_hold = 1e-3
let level = 0.71
repeat 6
  alterparam hold = $&level
  reset
  op
  let level = (v(outp) + v(outn)) / 2
end
foreach node fbp fbn cms a1 a2 b1 b2 abp vt qp qn rq vbp sni snf spi spf cmc
  let value = v(xdut.$node)
  alterparam ns_$node = $&value
end
foreach node outp outn vcm
  let value = v($node)
  alterparam ns_$node = $&value
end
alterparam g_hold = 0
reset
op
let common = (v(outp) + v(outn)) / 2
let span = v(xdut.a1) - v(xdut.b1)
if abs(common - v(vcm)) > 0.15 | span < 0.1
  echo "the servo's state does not hold without it"
  quit 1
end

* VDS of every device of the stack, both halves
let vds_mpt1 = {vdd} - v(xdut.spi)
let vds_mpt2 = {vdd} - v(xdut.spf)
let vds_mp1 = v(xdut.spi) - v(xdut.a1)
let vds_mp2 = v(xdut.spi) - v(xdut.a2)
let vds_mp3 = v(xdut.spf) - v(xdut.a2)
let vds_mp4 = v(xdut.spf) - v(xdut.a1)
let vds_mp11 = v(xdut.a1) - v(xdut.b1)
let vds_mp12 = v(xdut.a2) - v(xdut.b2)
let vds_mn1 = v(xdut.b1) - v(xdut.sni)
let vds_mn2 = v(xdut.b2) - v(xdut.sni)
let vds_mn3 = v(xdut.b2) - v(xdut.snf)
let vds_mn4 = v(xdut.b1) - v(xdut.snf)
let vds_mnt1 = v(xdut.sni)
let vds_mnt2 = v(xdut.snf)
print vds_mpt1 vds_mpt2 vds_mp1 vds_mp2 vds_mp3 vds_mp4 vds_mp11 vds_mp12
print vds_mn1 vds_mn2 vds_mn3 vds_mn4 vds_mnt1 vds_mnt2
* the levels that set them
let vcm_v = v(vcm)
let vout_cm_v = (v(outp) + v(outn)) / 2
print vcm_v vout_cm_v
quit 0
.endc
.end
