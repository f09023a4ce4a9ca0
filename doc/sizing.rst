Sizing of the amplifier
=======================

``make size`` (``stagm.sizer``) turns the locked limits in ``signoff/ina.limits.toml`` and the
device tables into the design point ``design/ina.toml``: every device size, every capacitor's unit
count, the operating point at tt, 37 C, 1.8 V and the predictions at each of the 21 corners.
``make netlist`` renders ``netlist/ina.spice`` from it through ``templates/ina.spice.j2``, and
``make proof`` compares the predictions with ngspice. Both files are generated, and CI
rebuilds the design point and the netlist and compares them with the committed ones. Unless a
figure names another run, it comes from ``make size`` and ``make proof`` on commit 7f50f95, where
the sizer took 23 s on one core and the check 30 s.

The circuit
-----------

The netlist draws the architecture's circuit with kit devices only. Devices longer than 20 um are
stacks of units of L = 20 um in series, and wide devices are fingers of 5 um (``m``), so that every
device is read from the tables at the finger width that they hold.

.. list-table:: Devices at tt, 37 C, 1.8 V
   :header-rows: 1

   * - devices
     - device
     - W/L per device (um)
     - current
   * - MP1 to MP4, input and feedback pmos
     - pfet_01v8_lvt, well on vdd
     - 8 x 5 / 20
     - 156 nA
   * - MN1 to MN4, input and feedback nmos
     - nfet_01v8
     - 2 x 5 / (4 x 20)
     - 154 nA
   * - MPT1, MPT2, pmos tails
     - pfet_01v8
     - 12 x 5 / 2
     - 311 nA
   * - MNT1, MNT2 and MNC1, MNC2, nmos tails, fixed and cmfb parts
     - nfet_01v8
     - 9 x 5 / 4 and 3 x 5 / 4
     - 218 nA and 94 nA
   * - MP11, MP12 and MN11, MN12, floating class-AB pairs
     - pfet_01v8_lvt in wells on their sources, nfet_01v8
     - 6 x 5 / 2 each
     - 157 nA and 154 nA
   * - MP13, MP14 and MN13, MN14, outputs
     - pfet_01v8, nfet_01v8
     - 4 x 5 / 1 and 5 / 20
     - 107 nA
   * - class-AB replicas
     - as the output and floating devices
     - a quarter of the output pmos, the output nmos four times in series, one floating finger
     - 26 nA each
   * - reference diode, pmos bias diode and mirrors
     - nfet_01v8 5 / 4, pfet_01v8 5 / 2
     - whole multiples of one unit
     - 25 nA per unit
   * - cmfb pair, its tail and diode
     - pfet_01v8_lvt 2 x 5 / 4, pfet_01v8, nfet_01v8
     - 4 and 2 units
     - 104 nA in the tail
   * - Rfb and the cmfb sense resistors
     - pfet_01v8 diode pairs, wells on the output end
     - 0.42 / 1
     - none
   * - reset switches and the rst inverter
     - pfet_01v8 (nfet_01v8 in the inverter)
     - 0.42 / 0.15
     - none

.. list-table:: Capacitors, units of cap_mim_m3_1 of 10 x 10 um (206 fF from the kit's parameters)
   :header-rows: 1

   * - capacitor
     - units
     - value
   * - Cfb, each side
     - 2
     - 412 fF
   * - Cd, two anti-parallel halves
     - 43 and 42
     - 17.5 pF
   * - Cc, each side, output to node A
     - 3
     - 618 fF
   * - cmfb sense, each side
     - 2
     - 412 fF

The sizer works in the architecture's order. The currents are the budget's: 25 nA of reference, a
300 nA tail for each transconductor, 100 nA of output quiescent current on each side, 25 nA in
each replica and 100 nA in the CMFB. The CMFB steers 3 of the 12 units of each nmos tail, so it can
move each tail between 225 nA and 375 nA.

The pair devices come from a search over the headroom window and the noise. For each pair of
input W/L ratios and output devices the sizer reads VSG and VGS at every corner, with body effect,
and keeps the combinations whose five conditions leave at least 25 mV beyond 3 kT/q in that quick
model. Among those it takes the least pair area, scaled in both W and L, that keeps each
transconductor within its 2.0 uVrms budget at every corner. The white floor of the pair sets most of
that budget, because the nfet of W/L = 1/8 that the headroom needs runs at gm/ID of about 16 /V, so
area alone cannot buy the noise down. A stack's white density is lower than that of one unit of
the same W/L (the stack tables of the device tables chapter), and the sizer reads it from there.

The floating pmos of the class-AB pairs and their replica are pfet_01v8_lvt in wells on their own
sources. With the well on vdd a pfet_01v8 in that place has a threshold of about 1.19 V (VSB of
0.77 V at tt), so the replica stack of output and floating device needs more than the supply, and a
first ngspice run of that circuit settled with the replica sink in triode.

The feedback capacitance follows from the Rfb noise at the hottest corner. Each feedback node sees
the pair's junction towards the output well and the junction of the reset switch beside it, which
the sizer counts as a second pair (an upper bound, because the switch's channel is off). At
fs, 60 C that is 2 / 1.39 TOhm, and the 1.0 uVrms budget then needs Ct of at least 37 pF, so Cfb is
2 units and Ct about 100 times that, 41 pF. Cd then centres the gain of every corner in the window,
with Cp taken from the tables' cgg of the feedback pair at each corner (5.9 pF at tt). Cc is the
least count that gives 60 degrees of phase margin at every corner in the sizer's two-pole model with
the Miller zero, in which the output gates carry the gate capacitance of the output devices and of
the floating pair.

Connection of Rfb
-----------------

The wells of Rfb and of the reset switches are on the output end of each pair, which is a driven
node. The architecture prefers the middle-node well driven by a buffer copy of the middle node. Both
connections hold the well of the feedback-side junction at a low impedance, so the feedback node
sees the conductance of one junction in either case, half that of the pair with a floating middle
well, and its noise and high-pass pole are the same. This equivalence was reasoned from the
circuit, not simulated. The buffer would cost 20 nA and a small amplifier on each side, and would
halve the signal swing across the junction, which matters for the rectification of finding 19 of
the design review; the pulse bench shows whether that is needed. The reset switches tie each
feedback node and each output to vcm while ``rst`` is high, which empties Cfb without a second
switch junction on the feedback node.

Figures against the specification
---------------------------------

.. list-table:: Predictions of ``make size``, worst corner and tt, 37 C, 1.8 V
   :header-rows: 1

   * - row
     - limit
     - worst prediction
     - tt
   * - gain_db
     - 39 dB to 41 dB
     - 39.88 dB (fs, 60 C, 1.98 V) and 40.13 dB (fs, 0 C, 1.62 V)
     - 40.01 dB
   * - noise_uvrms
     - at most 4 uVrms
     - 2.98 uVrms (fs, 60 C, 1.62 V)
     - 2.73 uVrms
   * - idd_ua
     - at most 2 uA
     - 1.07 uA (ff, 60 C, 1.98 V)
     - 1.04 uA
   * - bw_hz
     - at least 350 Hz
     - 16.4 kHz (ff, 60 C, 1.98 V)
     - 17.6 kHz
   * - phase_margin_deg (stretch)
     - at least 45 degrees
     - 71.6 degrees (ss, 0 C, 1.62 V)
     - 73.5 degrees
   * - nef (stretch)
     - at most 3
     - 5.94 (fs, 0 C, 1.98 V)
     - 5.56

The loop gain at 20 Hz is between 32.8 dB (fs, 60 C, 1.98 V, where the input pmos has least VDS)
and 55.4 dB, and the open-loop gain at 20 Hz between 72.9 dB (the same corner) and 95.4 dB. The
high-pass corner of Rfb and Cfb stays below 0.56 Hz at every corner (fs, 60 C). The output common
mode sits up to 47 mV below vcm (fs, 0 C, 1.62 V), because the CMFB pair needs that much input to
steer the nmos tails to balance.

The tails' output conductance acting on 0.5 mV of pair offset (the second review, case 2) leaves at
least 76.3 dB of CMRR at sf, 0 C, 1.62 V, and the sizer refuses less than the cold CMRR row's
70 dB plus 6 dB for the other mismatch terms. The CMRR and PSRR rows themselves need the ac bench
and the mismatch runs.

Headroom
--------

.. list-table:: Least VDS beyond 3 kT/q of each condition, over the 21 corners
   :header-rows: 1

   * - condition
     - margin
     - corner
   * - pmos tail
     - 57 mV
     - sf, 0 C, 1.62 V
   * - input pmos
     - 28 mV
     - fs, 60 C, 1.98 V
   * - floating pair
     - 73 mV
     - ss, 0 C, 1.62 V
   * - input nmos
     - 92 mV
     - sf, 60 C, 1.98 V
   * - nmos tail
     - 13 mV
     - fs, 0 C, 1.62 V

Every other device of the bias, replica and CMFB branches keeps at least 99 mV beyond 3 kT/q.
The full operating point gives less than the search's quick model, because the CMFB raises the nmos
tail currents and the pairs run at their own VDS. The design point lists every margin at every
corner, and the sizer refuses a negative one with the condition, the corner and the shortfall.

Noise
-----

At tt each transconductor gives 1.92 uVrms and Rfb 0.24 uVrms from 1 Hz to 350 Hz. The nfet of the
pairs carries most of both: 0.59 uV/rtHz of flicker noise at 1 Hz against 0.26 uV/rtHz for the
pfet_01v8_lvt, and its white floor. The flicker corner of the input pair is 75 Hz against the target
of 1 Hz, which stays on the pending list. With the input quad at a quarter of its area the sizer
predicts 2.67 uVrms to 3.12 uVrms, inside the 4 uVrms row, so the planted fault of the quarter-area
quad will not fail that row (finding 8 of the design review) and stands as a listed miss. The
expected NEF is 5.56 at tt, against the stretch row's 3 (finding 11).

Prediction check
----------------

``make proof`` runs the rendered netlist at tt, 37 C, 1.8 V with vcm at vdd/2, ibias fed from vdd,
gmin of 1e-15 and 5 pF on each output, in three ngspice runs. The first finds the operating point,
the second holds every device alone at the terminal voltages of that point and measures gm and the
gate-referred noise at 1 Hz and 100 Hz, and the third runs the whole amplifier again for gain, loop
gain, bandwidth, phase margin, supply current and input-referred noise. Every figure must agree
with the design point within 20 %: drain current, gm, VGS, VDS and noise of each device, and the
amplifier's figures with its output common mode. A miss fails unless ``signoff/pending`` lists it as
``stagm:proof:ina:DEVICE:FIGURE``, and a listed miss that holds fails too.

On commit 7f50f95 all 220 figures agreed. The largest errors were 2.0 % for a drain current (MN13),
7.5 % for gm (MN1), 0.5 % for VGS (MN1), 2.2 % for VDS (MNC2, 4.5 mV) and 2.6 % for a noise density
(MPT1). For the amplifier the gain agreed within 0.1 %, the loop gain at 20 Hz within 9.5 %, the
bandwidth within 7.6 %, the phase margin within 0.6 degrees (72.9 degrees in ngspice), the
integrated noise of the devices within 3.0 % and the output common mode within 2 mV. Two earlier
models missed and were mended: without the stack tables the white density of the nfet stacks read
31 % high at 100 Hz, and without the floating pair's gate capacitance on the output gates the phase
margin read 68.2 degrees against 63.1 degrees in ngspice.

A plain operating point of the amplifier lands in a rail state, and node sets on a few nodes only
move it to the other rail or to a state near 0.6 V where the feedback pair's nmos tail is in
triode. The first run therefore holds fbp and fbn with voltage sources and moves them to the output
common mode until the two agree within 10 uV (the feedback level is a fixed point of that
iteration), then checks that the holding sources carry less than 1 pA. The third run sets every
node to that point, leaves the feedback nodes free and checks that they stay within 1 mV.

Bench against prediction
------------------------

The ac bench (its own chapter) measures the rendered schematic with the set-up of the prediction
check. At tt, 37 C, 1.8 V, from ``signoff run signoff/ina.toml`` at commit 4b9c5ad:

=================== ========== ========== ==========
figure              sizer      ac bench   difference
=================== ========== ========== ==========
gain                40.01 dB   40.02 dB   +0.01 dB
bandwidth           17.58 kHz  16.33 kHz  -7.1 %
phase margin        73.5 deg   72.9 deg   -0.6 deg
noise, 1 to 350 Hz  2.725 uV   2.721 uV   -0.1 %
supply current      1.043 uA   1.042 uA   -0.1 %
lower -3 dB         0.0421 Hz  0.0414 Hz  -1.5 %
NEF                 5.56       5.54       -0.3 %
output common mode  0.8742 V   0.8724 V   -1.8 mV
=================== ========== ========== ==========

Every figure agrees within 20 %. Away from tt the model is weaker: at fs, 60 C, 1.98 V it predicts
16.4 kHz and 76.4 degrees where the bench measures 6.0 kHz and 86.5 degrees, because the tables'
three VDS points do not follow the output conductance of the pmos pairs near the edge of
saturation, where they sit at that corner. The sizer has no model of the common-mode loop, which
the bench finds unstable.

Open items
----------

- The flicker corner (75 Hz) misses the 1 Hz target (``stagm:sizer:flicker_corner_hz``).
- The common-mode loop is unstable at every corner, and the CMFB needs a redesign
  (``stagm:bench:loop:common_mode``).
- The mismatch rows at fs and sf, 60 C, 1.98 V miss, and ten runs at the cold corners land in a
  rail state (``ina:spec:*``).
- Start-up from either rail is not benched; the CMFB steers at most 150 nA per nmos tail, so the
  reset preset must carry the escape, and it must preset cms as well
  (``stagm:bench:tran:startup``).
- The cells ``ina_quad_p`` and ``ina_mim_array`` still have the provisional sizes of
  ``design/ina_cells.toml``, not those of the design point.
