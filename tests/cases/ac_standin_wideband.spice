* wide-band ac bench stand-in for ina: a deliberate test fixture whose upper edge and loop crossing lie past the sweep
.subckt ina vdd vss inp inn outp outn vcm ibias rst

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

* The nets a1, a2, b1 and b2 carry the names of the amplifier's own nets, so that the bench's
* nodesets find them. Their voltages have nothing to do with the amplifier's.

* input with offset and noise in series
vos shifted inp dc {vos}
ewhite noisy shifted b1 vss 1
eshaped sense noisy b2 vss 1
rw b1 vss {rw}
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

* outputs about the common-mode loop
boutp outp vss v = v(cmo) + v(a2) / 2
boutn outn vss v = v(cmo) - v(a2) / 2
bcms cms vss v = (v(outp) + v(outn)) / 2
gcm vss cmi vcm cms {gcm}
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

* supply current, and a path for the bias reference
rdd vdd vss {rdd} noisy=0
rbias ibias vss {rbias} noisy=0
.ends ina
