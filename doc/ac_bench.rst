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
vcm        the block's own output, copied by voltage-controlled sources that draw
           nothing from it
inp, inn   the copy of vcm plus the common-mode ac source ``vic``, with the difference
           ``vid`` split evenly about it
vocm       the copy of vcm plus the ac source ``vocm`` of the common-mode loop
ibias      25 nA sunk from a source tied to vdd, so the supply current counts it
rst, rstq  low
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
qp_offset_mv,    each output pmos gate against the replica level rq, mV
qn_offset_mv
mp13_na          drain current of MP13, read from the device, nA
gain_db          differential gain at 20 Hz, dB
bw_hz, fc_low_hz upper and lower frequencies where the gain is 3 dB under its 20 Hz value
pm_deg           phase margin of T = v(fb) / (v(in) - v(fb)), differential, at its last unity
                 crossing
cmrr_db          gain at 60 Hz over the common-mode-to-differential gain at 60 Hz
psrr_db          gain at 60 Hz over the vdd-to-differential gain at 60 Hz
cm_unity_hz,     crossing and margin of the common-mode loop (below), which the locked row
cm_pm_deg        cm_loop_pm_deg holds
vn_uvrms         input-referred noise of ``.noise`` from 1 Hz to 350 Hz, uVrms
nef              vn_uvrms times the square root of 2 idd / (pi UT 4kT 349 Hz) at the corner's
                 temperature
================ ==========================================================================

CMRR and PSRR print 200 dB when the differential response is below 1e-10 of the applied signal.
``tf`` stops ngspice 45 with a segmentation fault on this deck, so the dc gain comes from the sweep.
MP13's current is read as ``@m.xdut.xmp13.msky130_fd_pr__pfet_01v8[id]``, which names the device of
the rendered schematic. The extracted netlist numbers its devices afresh, so the read must change
when the amplifier is laid out.

The common-mode loop is read from the same session. With H the output common mode over the ac
signal on vocm and H0 its value at 1 Hz, where the loop gain is large, the loop gain is
(H / H0) / (1 - H / H0). Phases are principal values, so a loop past -180 degrees at its crossing
reads as a negative margin. ``benches/cm_step.sp``, the long form, steps vocm by 10 mV at 10 us and
prints the swing of the output common mode between 200 us and 300 us.

Noise of Rfb
------------

The device models give the junctions of the pseudo-resistor no noise at zero bias, so ``.noise``
reads Rfb as noiseless. The bench injects a noise-only current of sqrt(4kT G) at each feedback
node, from an isolated 1 ohm resistor through a behavioural transconductance of sqrt(G / 1 ohm),
which does not load the node. G is 2 / R of the pfet_01v8 pair of 0.42/1 um with its wells on the
output end, the connection drawn, because the reset switch's junction on the same node counts as a
second pair (the sizer does the same). The deck holds G at 0 C, 37 C and 60 C from the typical
tables, and ln G runs linearly in 1/T between them. signoff gives a deck the temperature and the
supply but not the process, so G does not follow the process. The tables spread by 8 % at 60 C,
which moves the Rfb term by at most 4 % and the total noise by less than 0.2 %.

``tests/test_rfb_injection.py`` checks that the deck's G is the table's and runs the deck at tt,
37 C, 1.8 V with G halved, as drawn and doubled. At commit 6540b7d the noise power steps by
0.0280 uV2 and then by 0.0556 uV2, a ratio of 1.99, and the term they give, 0.236 uVrms, is the
sizer's 0.236 uVrms.

Operating point
---------------

With ``rst`` low the amplifier has two rail states besides its working one, with both outputs and
both feedback nodes at one rail (second review, case 1). A plain ``op`` lands in the low one.
signoff runs ngspice with ``ngbehavior=hsa``, in which every analysis and every point of a dc
sweep solves its operating point afresh from the nodesets. On a draft of this design point, fixed
nodesets on a few nets reached the working state at 19 of 21 corners and lost 18 of 30 samples at
sf, 0 C, 1.62 V, because node A and the pmos bias move by 0.4 V over the corners and mismatch moves
the two halves apart.

The bench therefore finds the state first. A behavioural servo, which sits in the bench and not in
the block, drives equal currents into fbp and fbn in proportion to the difference between a hold
level and their mean. The control section raises its gain, sets the hold level to the output
common mode six times over, copies the voltages of 21 nets (the feedback nodes, outputs, first-stage
nodes, replica and bias levels, tails and the cmfb nodes) into the nodesets, sets the servo's gain
to zero and solves the operating point again. The run is void unless the output common mode lies
within 0.15 V of vcm and node A at least 0.1 V above node B. Every analysis after that starts from
the copied state with the servo off, so nothing measured includes it. ``benches/cm_step.sp`` and
``benches/headroom.sp`` find their state the same way.

At 0 C the feedback nodes see about 3e-15 S and the output gates about 2e-15 S, so their dc levels
are resolved only to the solver's tolerance: the output gates sit within 0.12 mV of rq at 0 C and
within 0.5 uV at 60 C, and the offset of the symmetric schematic reads up to 123 uV at the cold
corners against 1.7 uV at tt, 37 C.

Measurement tests
-----------------

The deck's measures are tested on a linear stand-in for ``ina`` (``tests/cases/ac_standin.spice``),
run through the same deck by ``signoff sim`` in ``tests/test_ac_bench.py``. Its figures are
computed from its parameters with complex transfer functions, and each test also shows that the
wrong reading (twice the value, the other sign, the other edge, the other band) lies outside its
tolerance. The stand-in drives its own vcm at 0.75 V, holds the nets that the bench sets and checks
at levels that pass the working-state check, and carries a real pfet_01v8 of MP13's size as a diode
on an ideal 180 nA source, with qp and qn held 12 mV above and 7 mV below rq. Two variants that lose
the working state must give no figures.

============ ========== ========== ======================================================
figure       printed    expected   wrong readings outside the tolerance
============ ========== ========== ======================================================
vfb_v        0.749999   0.749999   1.8 (supply), 0.9 (half the supply)
vout_cm_v    0.749999   0.749999   1.8 (supply), 0.9 (half the supply)
idd_ua       1.705      1.705      1.68 (without the reference), 1.525 (without MP13), 3.41
offset_uv    300        300        600, -300
qp_offset_mv 12         12         -12 (the other sign), 0.012 (in volts), -7 (qn's)
qn_offset_mv -7         -7         7 (the other sign), -0.007 (in volts), 12 (qp's)
mp13_na      180        180        0.18 (in uA), 45 (one unit of four), 25 (the reference)
gain_db      39.7068    39.7068    45.73 (twice the gain)
bw_hz        6854.5     6864.0     0.963 (the lower edge), 13728, 4369 (the loop crossing)
fc_low_hz    0.965824   0.963091   6864 (the upper edge), 1.926
pm_deg       68.3557    68.3628    56.71 (phase at the -3 dB edge), 51.83 (the cm margin)
cmrr_db      80         80.000     -80 (the ratio turned over), 73.98, 95.56 (the PSRR)
psrr_db      95.563     95.563     -95.56, 89.54, 80 (the CMRR)
cm_unity_hz  15656.7    15640      31280, 4369 (the differential crossing)
cm_pm_deg    51.8326    51.8274    68.36 (the differential margin), 115.9 (closed loop)
vn_uvrms     4.15297    4.16177    3.317 (10 Hz to 350 Hz), 4.886 (1 Hz to 1 kHz),
                                   3.683 (no Rfb term), 4.591 (Rfb term twice)
nef          10.8248    10.8248    10.809 (350 Hz of band), 11.185 (at 27 C)
============ ========== ========== ======================================================

The test computes NEF apart, from the printed noise and current. The noise sweep ends at its last
point below 350 Hz (346.7 Hz), which lowers vn_uvrms by about 0.1 %. A stand-in whose bandwidth
lies far above the sweep's 10 MHz gives no crossing, and signoff then voids the run instead of
printing a figure. The stand-in cannot show that the servo is off during measurement, because its
first stage reads only the difference of the feedback nodes. That rests on the deck's own line
``alterparam g_hold = 0``. ``tests/test_mc_long.py`` tests how ``make mc-long`` reads and judges
the runs, on case files.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/ina.toml`` at commit 6540b7d. Each row's range is
over the 21 corners, and the mismatch rows give the worst of their samples. No run was void.

================ ============================== =================================================
row              at tt, 37 C, 1.8 V             worst
================ ============================== =================================================
gain_db          39.96 dB                       39.93 dB (sf, 60 C, 1.98 V)
noise_uvrms      2.69 uVrms                     2.93 uVrms (fs, 60 C, 1.62 V)
idd_ua           1.10 uA                        1.11 uA (ff, 60 C, 1.98 V)
bw_hz            19.8 kHz                       17.9 kHz (sf, 60 C, 1.62 V)
cmrr_db          83.2 dB (sample 26 of 30)      as at tt
psrr_db          mismatch-free                  127.1 dB (tt, 0 C, 1.98 V)
psrr_mismatch_db 90.4 dB (sample 7 of 30)       as at tt
cmrr_corners_db                                 84.6 dB (sf, 60 C, 1.98 V, sample 26)
psrr_corners_db                                 87.3 dB (sf, 60 C, 1.98 V, sample 7)
cmrr_cold_db                                    76.5 dB (sf, 0 C, 1.62 V, sample 26)
psrr_cold_db                                    81.3 dB (ss, 0 C, 1.62 V, sample 20)
cm_loop_pm_deg   -21.5 deg                      -23.5 deg (ss, 60 C, 1.98 V), missed
nef              5.6                            5.95 (ss, 0 C, 1.98 V), stretch, missed
offset_uv        3 sigma 1.48 mV at tt          stretch, missed
phase_margin_deg 68.4 deg                       67.8 deg (fs, 0 C, 1.98 V), stretch
================ ============================== =================================================

The feedback nodes sit on the output common mode within 0.1 mV at every corner, and the output
common mode lies 2 mV to 18 mV below vcm, the cmfb's steering offset (``signoff sim signoff/ina.toml
headroom --schematic --samples 0`` at commit fc5919c prints both). Over 30 samples at tt the
output common mode spreads with a standard deviation of 6.1 mV, which sets the 20 mV that the sizer
allows the feedback pair. MP13 carries 101.7 nA to 108.5 nA at every corner, and each output gate
sits within 0.12 mV of rq at 0 C and within 0.5 uV at 60 C (finding 23). The lower -3 dB frequency
is 1.1 mHz at 0 C, 0.041 Hz at 37 C and 0.47 Hz to 0.51 Hz at 60 C.

Against the first design point (commit 4b9c5ad), the hot-corner rows rose from 47.6 dB of CMRR
and 35.8 dB of PSRR to 84.6 dB and 87.3 dB, and the cold rows, which lost 10 of 90 samples then,
now hold every sample with 76.5 dB and 81.3 dB. Part of that comes from the model: the first
netlist gave each instance ``m`` without ``mult``, and the kit's mismatch then drew one finger's
threshold spread for a whole multi-finger device. On a draft of this design point (output pmos of
4 x 5/1 um), adding ``mult`` and nothing else raised the worst cold CMRR from 64.9 dB to 74.4 dB and
cut the offset's standard deviation at tt from 1.31 mV to 0.46 mV (``signoff sim`` over 30 samples,
design review, finding E).

The common-mode loop
--------------------

The CMFB is still the first design point's: the outputs are averaged by sense capacitors and
pseudo-resistors, compared with vocm by an lvt pmos pair, and the result steers three of the twelve
units of both nmos tails. Its correction reaches the first-stage nodes only through the channels of
the long input and feedback pairs, which lose about 120 degrees between 5 kHz and 160 kHz. The loop
crosses unity at 61 kHz to 70 kHz with -23.5 degrees to -18.4 degrees of margin at every corner, so
cm_loop_pm_deg misses, and ``signoff sim signoff/ina.toml cm_step --corner tt_37c_1v80 --schematic
--samples 0`` at commit 6540b7d gives a lasting swing of 0.53 V of the output common mode after a
10 mV step of vocm. Every differential figure above is therefore measured around an operating point
that the amplifier does not hold by itself. The architecture now injects the correction at the
first-stage nodes, which the next redesign builds.

On the first design point five changes to the loop were tried on copies of the netlist: an ac
divider on the sensed common mode, fewer steered tail units or a weaker cmfb pair, a larger Miller
capacitor, common-mode Miller capacitors from cms to a1 and a2, and a capacitor on the cmfb's
control node. None gave a stable loop that the architecture could keep. A probe that sank the
correction at b1 and b2 reached 40 to 60 degrees, with differential noise and rail states.

Mismatch outside CI
-------------------

``make mc-long`` runs the mismatch rows of the typical corner over 500 samples with
``signoff sim`` and writes ``doc/mc_long.rst``: the yield, the worst sample and its seed. A sample
whose run is void counts as a failure. It is not part of CI and was not rerun on this design point,
so ``doc/mc_long.rst`` still holds the first design point's figures (commit 9badbe9).
