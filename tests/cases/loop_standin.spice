* loop probe stand-in for ina: a deliberate test fixture, a linear differential loop whose gain is known
* The forward path is two poles, the feedback network is Cfb and Rfb with Cd across the two halves, and
* the feedback pair's gate capacitance loads that network behind the cut, so a voltage injection alone
* reads the loop high. Every device of the cut is a linear cell whose gate draws no current and drives
* nothing back, so the loop gain is the return ratio of the cells' transconductance.
.param gm_cell = 10u
.param cg_cell = 2p
.param gm_in = 20u
.param r1 = 1g
.param c1 = 10p
.param g2 = 1u
.param r2 = 1meg
.param c2 = 5p
.param cfb = 0.5p
.param cd = 2p
.param rfb = 1t
.param level_a = 1.3
.param level_b = 0.5

.subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq

* the block's vcm and the first-stage level
vmid vcm vss dc 0.75
vla la vss dc {level_a}

* input pair and feedback pair, drains crossed as in the amplifier
gin1 a1 la inp vcm {gm_in}
gin2 a2 la inn vcm {gm_in}
xmp3 a2 fbp vcm vss feedback_cell
xmn3 a2 fbp vcm vss feedback_cell
xmp4 a1 fbn vcm vss feedback_cell
xmn4 a1 fbn vcm vss feedback_cell

* first pole
r1p a1 la {r1}
c1p a1 la {c1}
r1n a2 la {r1}
c1n a2 la {c1}

* second pole, inverting
g2p o1p vss a1 la {g2}
r2p o1p vss {r2}
c2p o1p vss {c2}
g2n o1n vss a2 la {g2}
r2n o1n vss {r2}
c2n o1n vss {c2}

* outputs about vcm, differential only, so that there is no common-mode loop
eoutp outp vcm o1p o1n 0.5
eoutn outn vcm o1n o1p 0.5

* feedback network
cfbp outp fbp {cfb}
cfbn outn fbn {cfb}
rfbp outp fbp {rfb}
rfbn outn fbn {rfb}
cdf fbp fbn {cd}

* nodes b sit under nodes a, as the bench's working-state check wants
vlb lb vss dc {level_b}
rb1 b1 lb 1meg
rb2 b2 lb 1meg

* the other nets that the bench sets or copies
rcms cms vss 1meg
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
rvk vk vss 1meg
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
rbias ibias vss 1meg
.ends ina

* one device of the feedback pair: drain current gm_cell v(g, s) and gate capacitance cg_cell
.subckt feedback_cell d g s b
gd d s g s {gm_cell}
cg g b {cg_cell}
.ends feedback_cell
