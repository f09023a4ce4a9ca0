* wide-band ac bench stand-in for ina: a deliberate test fixture whose upper edge and loop crossing lie past the sweep
.subckt ina vdd vss inp inn outp outn vcm vocm ibias rst rstq

* feedback network
.param cfb = 50f
.param cd = 2.45p
.param cp = 50f
.param rfb = 3.2t

* forward path
.param gm = 30u
.param c1 = 1a
.param ro = 100meg
.param r2 = 1meg
.param c2 = 1a

* common-mode loop
.param gcm = 10u
.param ccm = 80p
.param rcm = 100g
.param rpole = 1meg
.param cpole = 8p

* offset, leaks and supply
.param vos = 300u
.param kcm = 3n
.param ksup = 0.5n
.param cleak = 10n
.param rleak = 1g
.param rdd = 1.2meg
.param rbias = 1meg

* input noise
.param rw = 600k
.param rl = 20meg
.param cl = 400p

* levels and the output pmos
.param vmid = 0.75
.param replica = 1
.param qp_offset = 12m
.param qn_offset = -7m
.param imp13 = 180n
.param vkl = 0.56
.param icorr = 27n

* The nets a1, a2, b1 and b2 keep their roles in this model, and the bench's other labelled nets
* stand alone at the end. They carry the amplifier's net names only so that the bench's nodesets and
* its working-state check find them, and none of their voltages has anything to do with the
* amplifier's. The white-noise resistor returns to -0.5 V, so b1 sits 0.5 V under a1, which the
* check wants at least 0.1 V above it.

* the block's vcm
vmid vcm vss dc {vmid}

* input with offset and noise in series
vos shifted inp dc {vos}
ewhite noisy shifted b1 white 1
eshaped sense noisy b2 vss 1
vwhite white vss dc -0.5
rw b1 white {rw}
rl b2 vss {rl}
cl b2 vss {cl}

* first stage
gin vss a1 sense inn {gm}
gfb a1 vss fbp fbn {gm}
c1 a1 vss {c1}
ro a1 vss {ro} noisy=0

* common-mode and supply leaks
bcm vss a1 i = {kcm} * ((v(inp) + v(inn)) / 2 - v(vcm))
cleak vdd leak {cleak}
rleak leak vss {rleak} noisy=0
gleak vss a1 leak vss {ksup}

* second pole
g2 vss a2 a1 vss {1 / r2}
r2 a2 vss {r2} noisy=0
c2 a2 vss {c2}

* outputs about the common-mode loop, which vocm leads
boutp outp vss v = v(cmo) + v(a2) / 2
boutn outn vss v = v(cmo) - v(a2) / 2
bcms cms vss v = (v(outp) + v(outn)) / 2
gcm vss cmi vocm cms {gcm}
ccm cmi vss {ccm}
rcm cmi vss {rcm} noisy=0
gpole vss cmo cmi vss {1 / rpole}
rpole cmo vss {rpole} noisy=0
cpole cmo vss {cpole}

* feedback network; rfb is noiseless because the bench injects the noise of the real one
cfbp outp fbp {cfb}
cfbn outn fbn {cfb}
rfbp outp fbp {rfb} noisy=0
rfbn outn fbn {rfb} noisy=0
cd fbp fbn {cd}
cpp fbp vss {cp}
cpn fbn vss {cp}

* quasi-floating gates about the replica level
vrq rq vss dc {replica}
vqp qp rq dc {qp_offset}
vqn qn rq dc {qn_offset}

* output pmos as a diode on a set current from vdd, so idd counts imp13. It has the amplifier's
* geometry and m = 4, so the bench's reading must give the whole device's current.
xmp13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=4.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
imp13 vbp vss dc {imp13}

* the other named nets
rabp abp vss 1meg noisy=0
rvt vt vss 1meg noisy=0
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

* the common-mode loop's integrator node at a set level, and one correction sink as a diode on a set
* current, named as the first unit of the amplifier's stack, so the bench reads the sink's current
vvk vk vss dc {vkl}
xmnk1_1 nk nk vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=20.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
icorr vdd nk dc {icorr}

* supply current, and a path for the bias reference
rdd vdd vss {rdd} noisy=0
rbias ibias vss {rbias} noisy=0
.ends ina
