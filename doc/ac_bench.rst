The ac bench
============

``benches/ac.sp`` holds the amplifier to its small-signal rows. It is the deck of the bench ``ac``
in ``signoff/ina.toml``, so ``signoff run`` runs it at all 21 corners and over 30 fixed-seed
mismatch samples where a row asks for them. Until the amplifier is laid out whole, every row is
measured on the rendered schematic ``netlist/ina.spice`` as the item ``ROW/schematic``, and the
extracted items stay on ``signoff/pending``.

Set-up
------

The amplifier runs closed loop as it is used.

========== ==========================================================================
port       bench
========== ==========================================================================
vdd        ``{vdd}`` of the corner, with an ac source for PSRR
vcm        vdd/2, with an ac source for the common-mode loop
inp, inn   input common mode at vdd/2 (source ``vic``), difference ``vid`` split evenly
ibias      25 nA sunk from a source tied to vdd, so the supply current counts it
rst        low
outp, outn 5 pF each to ground
========== ==========================================================================

One ngspice session prints every figure as ``name = number``.

================ ==========================================================================
figure           measurement
================ ==========================================================================
vfb_v            mean of fbp and fbn at the operating point, V
vout_cm_v        output common mode at the operating point, V
idd_ua           current from vdd, the 25 nA reference included, uA
offset_uv        differential output at the operating point divided by the dc gain, which a
                 dc sweep of the input difference by 1 mV each way gives, uV
gain_db          differential gain at 20 Hz, dB
bw_hz, fc_low_hz upper and lower frequencies where the gain is 3 dB under its 20 Hz value
pm_deg           phase margin of T = v(fb) / (v(in) - v(fb)), differential, at its last unity
                 crossing
cmrr_db          gain at 60 Hz over the common-mode-to-differential gain at 60 Hz
psrr_db          gain at 60 Hz over the vdd-to-differential gain at 60 Hz
cm_unity_hz,     crossing and margin of the common-mode loop (below)
cm_pm_deg
vn_uvrms         input-referred noise of ``.noise`` from 1 Hz to 350 Hz, uVrms
nef              vn_uvrms times the square root of 2 idd / (pi UT 4kT 349 Hz) at the corner's
                 temperature
================ ==========================================================================

CMRR and PSRR print 200 dB when the differential response is below 1e-10 of the applied signal.
The schematic is not exactly symmetric, because the two halves of Cd put 43 and 42 bottom plates
on the two feedback nodes, so its mismatch-free figures are finite (126 dB to 221 dB). ``tf``
stops ngspice 45 with a segmentation fault on this deck, so the dc gain comes from the sweep.

The common-mode loop is read from the same session. With H the output common mode over an ac
signal on vcm and H0 its value at 1 Hz, where the loop gain is large, the loop gain is
(H / H0) / (1 - H / H0). Phases are principal values, so a loop past -180 degrees at its crossing
reads as a negative margin. The project adds the row ``cm_pm_deg`` (at least 45 degrees at every
corner) to its own configuration, because the locked table has no row for this loop. It is a
stretch row, because only rows of the locked list may stand on ``signoff/pending``, and its miss is
held open there as ``stagm:bench:loop:common_mode``.

Noise of Rfb
------------

The device models give the junctions of the pseudo-resistor no noise at zero bias, so ``.noise``
reads Rfb as noiseless. The bench injects a noise-only current of sqrt(4kT G) at each feedback
node, from an isolated 1 ohm resistor through a behavioural transconductance of sqrt(G / 1 ohm),
which does not load the node. G is 2 / R of the pfet_01v8 pair of 0.42/1 um with its wells on the
output end, the connection drawn, because the reset switch's junction on the same node counts as a
second pair (the sizer does the same). The deck holds G at 0 C, 37 C and 60 C from the typical
tables, and ln G runs linearly in 1/T between them. signoff gives a deck the temperature and the
supply but not the process, so G does not follow the process. The tables spread by 8 % at 60 C
(1.39 TOhm at fs to 1.62 TOhm at sf), which moves the Rfb term by at most 4 % and the total noise
by less than 0.2 %.

``tests/test_rfb_injection.py`` checks that the deck's G is the table's and runs the deck at tt,
37 C, 1.8 V with G halved, as drawn and doubled. The noise power steps by 0.0272 uV2 and then by
0.0550 uV2, a ratio of 2.02, and the term they give, 0.233 uVrms, is the sizer's 0.235 uVrms.

Operating point
---------------

With ``rst`` low the amplifier has two rail states besides its working one, with both outputs and
both feedback nodes at one rail (second review, case 1). A plain ``op`` lands in the low one at tt.
Every analysis therefore starts from nodesets on nets that the layout will label: fbp, fbn, outp,
outn, cms, a1, a2, b1 and b2, at the working state of the typical corner.

signoff runs ngspice with ``ngbehavior=hsa``. In that mode a dc sweep solves each point afresh
instead of from the last one, so no sweep can carry the working state along, and a transient from
a reset state does not settle while the common-mode loop oscillates. Both were tried: a helper that
held the feedback common mode at vcm and was faded out in a dc sweep jumped to a rail state at
sf, 0 C, 1.98 V, and a transient from the reset state ended at a rail at every corner. With the
nodesets, all 21 corners and every sample at tt and at the hot corners reach the working state,
and 10 of the 90 samples at the cold corners with low supply do not (ss, 0 C, 1.62 V samples 4 and
24; fs, 0 C, 1.62 V samples 3, 4, 5, 15, 20, 22, 24 and 29). There the nmos tail of the feedback
pair leaves saturation when the output common mode sits low, and those runs give no value, which
keeps the rows open.

At 0 C the feedback nodes see about 3e-15 S, so their dc level is resolved only to the solver's
tolerance. The offset of the symmetric schematic then reads up to 156 uV at the cold corners,
against 1.3 uV at tt, 37 C.

Measurement tests
-----------------

The deck's measures are tested on a linear stand-in for ``ina`` (``tests/cases/ac_standin.spice``),
run through the same deck by ``signoff sim`` in ``tests/test_ac_bench.py``. Its figures are
computed from its parameters with complex transfer functions, and each test also shows that the
wrong reading (twice the value, the other sign, the other edge, the other band) lies outside its
tolerance.

=========== ========== ========== ======================================================
figure      printed    expected   wrong readings outside the tolerance
=========== ========== ========== ======================================================
gain_db     39.707     39.707     45.73 (twice the gain)
bw_hz       6854.5     6864.0     0.963 (the lower edge), 13728, 4369 (the loop crossing)
fc_low_hz   0.96582    0.96309    6864 (the upper edge), 1.93
pm_deg      68.356     68.363     56.7 (phase at the -3 dB edge), 51.8
cmrr_db     80.000     80.000     -80 (the ratio turned over), 73.98
psrr_db     95.563     95.563     -95.56, 89.54
offset_uv   300        300        600, -300
idd_ua      1.525      1.525      1.5 (without the reference), 3.05
cm_pm_deg   51.832     51.827     68.36 (the differential margin), 115.9
vn_uvrms    4.153      4.162      3.317 (10 Hz to 350 Hz), 4.886 (1 Hz to 1 kHz),
                                  3.683 (no Rfb term), 4.591 (Rfb term twice)
nef         10.237     10.2375    10.223 (350 Hz of band), 10.579 (at 27 C)
=========== ========== ========== ======================================================

The test computes NEF apart, from the printed noise and current. The noise sweep ends at its last
point below 350 Hz (346.7 Hz), which lowers vn_uvrms by about 0.1 %. A stand-in whose bandwidth
lies far above the sweep's 10 MHz gives no crossing, and signoff then voids the run instead of
printing a figure. ``tests/test_mc_long.py`` tests how ``make mc-long`` reads and judges the runs,
on case files.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/ina.toml`` at commit 4b9c5ad. Each row's range is over
the 21 corners, and the mismatch rows give the worst of their samples.

================ ============================== =================================================
row              at tt, 37 C, 1.8 V             worst
================ ============================== =================================================
gain_db          40.02 dB                       39.92 dB (fs, 60 C, 1.98 V)
noise_uvrms      2.72 uVrms                     3.10 uVrms (fs, 60 C, 1.98 V)
idd_ua           1.04 uA                        1.10 uA (fs, 60 C, 1.98 V)
bw_hz            16.3 kHz                       6.0 kHz (fs, 60 C, 1.98 V)
cmrr_db          74.9 dB (sample 19 of 30)      as at tt
psrr_db          198 dB                         125.8 dB (ff, 60 C, 1.98 V)
psrr_mismatch_db 76.3 dB (sample 1 of 30)       as at tt
cmrr_corners_db                                 47.6 dB (fs, 60 C, 1.98 V, sample 28), missed
psrr_corners_db                                 35.8 dB (fs, 60 C, 1.98 V, sample 22), missed
cmrr_cold_db                                    67.7 dB (sf, 0 C, 1.62 V, sample 19), 10 runs void
psrr_cold_db                                    70.6 dB (sf, 0 C, 1.62 V, sample 17), 10 runs void
cm_pm_deg        -23.2 deg                      -25.7 deg (sf, 60 C, 1.62 V), stretch, missed
nef              5.54                           6.03 (fs, 60 C, 1.98 V), stretch, missed
offset_uv        -35 uV mean, 3 sigma 3.45 mV   stretch, missed
phase_margin_deg 72.9 deg                       70.6 deg (ss, 0 C, 1.62 V), stretch
================ ============================== =================================================

The feedback nodes sit on the output common mode. At 0 C the two differ by at most 79 uV
(fs, 1.98 V), which is the solver's tolerance, and at 60 C by at most 6 uV. Both wells of Rfb are
on the outputs, so no well floats and the bench needs no element for a well's leakage. The output
common mode lies 26 mV to 37 mV below vcm at every corner, the CMFB's steering offset. The lower
-3 dB frequency is 1.1 mHz at 0 C, 0.041 Hz at 37 C and 0.47 Hz to 0.51 Hz at 60 C.

The common-mode loop
--------------------

The common-mode loop is unstable at every corner. It crosses unity at 64 kHz to 75 kHz with
-25.7 degrees to -16.7 degrees of margin. A second simulation shows the same. The long-form deck
``benches/cm_step.sp`` steps vcm by 10 mV at 10 us and prints the swing of the output common mode
between 200 us and 300 us, long after a stable loop would have settled. ``signoff sim
signoff/ina.toml cm_step --corner tt_37c_1v80 --schematic --samples 0`` at commit f0c1152 gives
0.436 V (0.621 V to 1.057 V). No row reads this deck, so ``signoff run`` leaves it out. Every
differential figure above is measured around an operating point that the amplifier does not hold.

Breaking the loop at the gate of the CMFB pair (tt, 37 C, 1.8 V) shows where the phase goes. The
path from the CMFB control node to the first-stage node loses about 120 degrees between 5 kHz and
160 kHz, while the CMFB pair and the output stage add little. The CMFB steers the tails of pairs
built from long stacked devices (nfet_01v8 of four 20 um units, pfet_01v8_lvt of 20 um), and the
correction reaches the first-stage nodes only through the channels of those devices. Below a few
hertz the feedback pair adds a positive common-mode loop as well, because Rfb makes the feedback
nodes follow the outputs.

These changes were tried on copies of the netlist and none gives a stable loop that the
architecture can keep.

- An ac divider on the sensed common mode (1 unit of sense cap per side and 28 to 80 units from
  cms to ground): 55 to 62 degrees at the corners probed. The divider cuts the sensed common mode
  by up to 58 times at ac while its dc comes only through the pseudo-resistors, so the CMFB's
  steering offset of 26 mV to 37 mV reaches the outputs 58 times larger after every reset and
  decays over minutes to hours. A transient from the reset state ended at a rail.
- Steering one or two of the twelve tail units instead of three, or a CMFB pair of low gm/ID: the
  output common mode falls 60 mV to 100 mV under vcm, runs land in rail states, and the margin
  stays under 35 degrees.
- A larger Miller capacitor (6, 9 and 12 units): the crossing falls from 70 kHz to 33 kHz, the
  margin stays under 35 degrees.
- Common-mode Miller capacitors from cms to a1 and a2 (3 to 12 units): the crossing falls to
  20 kHz, the margin stays negative.
- A capacitor on the CMFB control node: the margin falls further.

One probe points the way. With the correction sunk at the first-stage nodes b1 and b2 by one
5/4 um nfet each, and the fixed tails at 11 units, the margin reaches 59.7 degrees at tt, 37 C,
1.8 V and 40.3 degrees at sf, 0 C, 1.62 V. It is not a design: the two sinks' noise is
differential (5.2 uVrms at tt), the output common mode sits 112 mV under vcm, and the runs at fs,
60 C, 1.98 V and ss, 0 C, 1.62 V land in rail states. A single sink split into both nodes by a
cascode pair, which keeps its noise common, landed in rail states at tt.

The CMFB therefore needs a redesign whose correction reaches the first-stage nodes without passing
through the long pairs, with its noise kept common. The row
``stagm:bench:loop:common_mode`` on ``signoff/pending`` holds it open.

The hot corners
---------------

At fs and sf, 60 C, 1.98 V the input and feedback pmos keep only 0.11 V to 0.14 V of VDS, inside
the 3 kT/q rule but with a gm/gds of 8 to 18, so the first-stage nodes follow the supply and the
input common mode. A 1 mV offset on one device shows which mismatch then converts them into a
difference (copies of the netlist with a 1 mV source in series with one gate):

========== ============================ ============================
device     fs, 60 C, 1.98 V              sf, 0 C, 1.62 V
           CMRR, PSRR (dB)               CMRR, PSRR (dB)
========== ============================ ============================
MP1        70.7, 71.6                    79.3, 83.1
MP3        79.3, 69.0                    89.5, 105.9
MP13       69.4, 61.8                    168.4, 127.9
MN13       69.5, 61.9                    157.7, 128.2
MP11       71.9, 64.6                    129.2, 137.6
MN11       71.0, 63.6                    124.5, 144.0
========== ============================ ============================

The output and class-AB devices, whose VT spread is about 1 mV, decide the hot corners. Three
attempts to give the pmos pairs more room were recorded on copies of the netlist, each at the hot
corners over 30 samples:

1. The output pmos at 2 fingers instead of 4 (its VSG rises, and node A with it): CMRR 53.9 dB,
   PSRR 42.1 dB at fs, 60 C, 1.98 V.
2. The output pmos at 1 finger: 61.6 dB and 49.9 dB, at a quarter of the quiescent current.
3. The input and feedback pmos as two series units of 4 fingers (a quarter of the W/L, the same
   area, so a higher VSG), with the output pmos at 4 or 2 fingers: 55.3 dB to 58.1 dB and 48.1 dB
   to 50.1 dB, while at sf, 0 C, 1.62 V the pmos tail leaves saturation, the common-mode loop
   breaks and 4 to 7 of 30 runs give no value, and ss, 0 C, 1.62 V falls to 55.5 dB of CMRR.

The headroom window of the architecture is too narrow to hold both ends, which is the case its
Headroom section foresees. The fallback it names, a supply-independent common mode with output
devices on a replica-biased internal node, is a change of architecture with a review of its own,
so ``cmrr_corners_db`` and ``psrr_corners_db`` stay on ``signoff/pending`` with their figures.

Mismatch outside CI
-------------------

``make mc-long`` runs the mismatch rows of the typical corner over 500 samples with
``signoff sim`` and writes ``doc/mc_long.rst``: the yield, the worst sample and its seed. A sample
whose run is void counts as a failure. It is not part of CI.
At commit 9badbe9 every one of the 500 samples met cmrr_db (worst 72.6 dB, sample 238) and
psrr_mismatch_db (worst 76.0 dB, sample 456), while 68.4 % kept the offset within 1 mV, whose
mean plus and minus three sigma spans -3.06 mV to 2.99 mV against the stretch row's 1 mV.
