* tran bench stand-in for ina: a deliberate test fixture, a linear model whose pulse response is known
.subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq

* gain and high-pass corner, Hz
.param gain = 100
.param corner = 1

* levels: the block's vcm, and the feedback nodes and output common mode moved by the input's square
.param vmid = 0.75
.param feedback_offset = 0.5m
.param feedback_square = -20k
.param common_square = 10k

* The nets a1, a2, b1, b2, cms, vk and the rest below carry the amplifier's names only so that the
* bench's nodesets, aids and working-state check find them. a1 sits 0.41 V above b1, where the check
* wants at least 0.1 V.

vmid vcm vss dc {vmid}

* the input difference through a first-order high-pass
ediff difference vss inp inn 1
chp difference filtered 1u
rhp filtered vss {1 / (6.283185307179586 * corner * 1u)}

* outputs about vocm
bcommon common vss v = v(vocm) + common_square * v(difference) ^ 2
boutp outp vss v = v(common) + gain * v(filtered) / 2
boutn outn vss v = v(common) - gain * v(filtered) / 2

* feedback nodes behind 1 kohm each, so that the bench's aids would move them if left on
bfbp fbp_source vss v = v(common) + feedback_offset + feedback_square * v(difference) ^ 2 + v(difference) / 2
bfbn fbn_source vss v = v(common) + feedback_offset + feedback_square * v(difference) ^ 2 - v(difference) / 2
rfbp fbp_source fbp 1k noisy=0
rfbn fbn_source fbn 1k noisy=0

* first-stage nodes, sense node and integrator at set levels
va1 a1 vss dc 0.96
va2 a2 vss dc 0.96
vb1 b1 vss dc 0.55
vb2 b2 vss dc 0.55
bcms cms vss v = v(common)
vvk vk vss dc 0.56

* the other named nets
rabp abp vss 1meg noisy=0
rvt vt vss 1meg noisy=0
rqp qp vss 1meg noisy=0
rqn qn vss 1meg noisy=0
rrq rq vss 1meg noisy=0
rvbp vbp vss 1meg noisy=0
rsni sni vss 1meg noisy=0
rsnf snf vss 1meg noisy=0
rspi spi vss 1meg noisy=0
rspf spf vss 1meg noisy=0
rcns cns vss 1meg noisy=0
rcnr cnr vss 1meg noisy=0
rcpd cpd vss 1meg noisy=0
rspc spc vss 1meg noisy=0
rrfp rfp vss 1meg noisy=0
rrfn rfn vss 1meg noisy=0
rcmrp cmrp vss 1meg noisy=0
rcmrn cmrn vss 1meg noisy=0
rwp wp vss 1meg noisy=0
rwn wn vss 1meg noisy=0
rdwp dwp vss 1meg noisy=0
rdwn dwn vss 1meg noisy=0
rswp swp vss 1meg noisy=0
rswn swn vss 1meg noisy=0
rxk xk vss 1meg noisy=0
ryk yk vss 1meg noisy=0
rcpr cpr vss 1meg noisy=0

* supply and bias reference
rdd vdd vss 1meg noisy=0
rbias ibias vss 1meg noisy=0
.ends ina
