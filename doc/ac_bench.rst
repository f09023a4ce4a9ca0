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
vk_v             the common-mode loop's integrator node, V
correction_na    drain current of the first unit of one correction sink's stack, nA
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
reads as a negative margin. This is the loop gain broken at the error amplifier's input, so the
positive loop that the feedback pair closes through the feedback nodes counts as part of the plant.
``benches/cm_step.sp``, the long form, steps vocm by 10 mV at 10 us and prints the output common
mode's step over the next 3 ms, its overshoot, the time until it stays within 0.1 mV of its final
level, and its swing over the last 0.5 ms.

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

With ``rst`` low the amplifier has a rail state besides its working one, with both outputs and both
feedback nodes at vdd (second review, case 1). signoff runs ngspice with ``ngbehavior=hsa``, in
which every analysis and every point of a dc sweep solves its operating point afresh from the
nodesets. The common-mode loop integrates its error on vk with a dc gain near 1e5, and the sensed
common mode cms and the feedback nodes reach their dc levels only through pseudo-resistors of a few
femtosiemens at 0 C. From fixed nodesets, Newton's method then found the working state at some
corners and samples and a rail state, or no state, at others. A servo on the feedback nodes alone,
which served the second design point, still lost the five 0 C, 1.98 V corners.

The bench therefore finds the state with aids that carry no current at it, which sit in the bench
and not in the block:

============= ===================================================================================
aid           action while the state is sought
============= ===================================================================================
bhp, bhn      equal currents into fbp and fbn in proportion to vcm less their mean, 1 mS, so that
              the rail state is no solution
bhp, bhn, bfc 1 uS from the outputs' difference to the feedback nodes' difference and from the
              outputs' average to cms, what the pseudo-resistors do at dc
bhk           a conductance from vk to its own last level, stepped from 1 uS down to zero
============= ===================================================================================

The control section solves the operating point nine times while bhk's conductance falls, copies the
voltages of 29 nets into the nodesets after each step, then sets every aid to zero and solves once
more from the last nodesets. The run is void unless the output common mode lies within 0.15 V of vcm
and node A at least 0.1 V above node B. Every analysis after that starts from the copied state with
the aids off, so nothing measured includes them. ``benches/cm_step.sp`` and ``benches/headroom.sp``
find their state the same way. Some steps converge only through ngspice's transient fallback,
which signoff notes; the working-state check is what decides whether the run counts.

At 0 C the feedback nodes see about 3e-15 S and the output gates about 2e-15 S, so their dc levels
are resolved only to the solver's tolerance, and the offset of the symmetric schematic reads up to
about 0.1 mV at the cold corners against less than 1 uV at 37 C and 60 C (``signoff sim
signoff/ina.toml ac --schematic --samples 0`` at commit 3beb795).

Measurement tests
-----------------

The deck's measures are tested on a linear stand-in for ``ina`` (``tests/cases/ac_standin.spice``),
run through the same deck by ``signoff sim`` in ``tests/test_ac_bench.py``. Its figures are
computed from its parameters with complex transfer functions, and each test also shows that the
wrong reading (twice the value, the other sign, the other edge, the other band) lies outside its
tolerance. The stand-in drives its own vcm at 0.75 V, holds the nets that the bench sets and checks
at levels that pass the working-state check, and carries a real pfet_01v8 of MP13's size as a diode
on an ideal 180 nA source, with qp and qn held 12 mV above and 7 mV below rq. It holds vk at 0.56 V
and carries one nfet_01v8 of 5/20 um named as the first unit of the correction sink's stack, as a
diode on an ideal 27 nA source. Two variants that lose the working state must give no figures.

============= ========== ========== ======================================================
figure        printed    expected   wrong readings outside the tolerance
============= ========== ========== ======================================================
vfb_v         0.749999   0.749999   1.8 (supply), 0.9 (half the supply)
vout_cm_v     0.749999   0.749999   1.8 (supply), 0.9 (half the supply)
idd_ua        1.732      1.732      1.707 (without the reference), 1.552 (without MP13),
                                    1.705 (without the correction sink), 3.464
offset_uv     300        300        600, -300
qp_offset_mv  12         12         -12 (the other sign), 0.012 (in volts), -7 (qn's)
qn_offset_mv  -7         -7         7 (the other sign), -0.007 (in volts), 12 (qp's)
mp13_na       180        180        0.18 (in uA), 45 (one unit of four), 25 (the reference)
vk_v          0.56       0.56       560 (in mV), 0.75 (vcm)
correction_na 27         27         0.027 (in uA), 180 (MP13's), 25 (the reference)
gain_db       39.7068    39.7068    45.73 (twice the gain)
bw_hz         6854.5     6864.0     0.963 (the lower edge), 13728, 4369 (the loop crossing)
fc_low_hz     0.965824   0.963091   6864 (the upper edge), 1.926
pm_deg        68.3557    68.3628    56.71 (phase at the -3 dB edge), 51.83 (the cm margin)
cmrr_db       80         80.000     -80 (the ratio turned over), 73.98, 95.56 (the PSRR)
psrr_db       95.563     95.563     -95.56, 89.54, 80 (the CMRR)
cm_unity_hz   15656.7    15640      31280, 4369 (the differential crossing)
cm_pm_deg     51.8326    51.8274    68.36 (the differential margin), 115.9 (closed loop)
vn_uvrms      4.15297    4.16177    3.317 (10 Hz to 350 Hz), 4.886 (1 Hz to 1 kHz),
                                    3.683 (no Rfb term), 4.591 (Rfb term twice)
nef           10.9101    10.9101    10.895 (350 Hz of band), 11.274 (at 27 C)
============= ========== ========== ======================================================

The test computes NEF apart, from the printed noise and current. The noise sweep ends at its last
point below 350 Hz (346.7 Hz), which lowers vn_uvrms by about 0.1 %. A stand-in whose bandwidth
lies far above the sweep's 10 MHz gives no crossing, and signoff then voids the run instead of
printing a figure. The stand-in cannot show that the aids are off during measurement, because its
first stage reads only the difference of the feedback nodes. That rests on the deck's own lines
``alterparam g_hold = 0``, ``g_follow = 0`` and ``g_k = 0``. ``tests/test_mc_long.py`` tests how ``make mc-long`` reads and judges
the runs, on case files.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/ina.toml`` at commit c121cfe, which added the well
followers and the conditional integration of the chapter The overload bench. Each row's range is
over the 21 corners, and the mismatch rows give the worst of their samples. None of the 201 runs
was void. The rows of the pulse, start-up and overload benches are in their own chapters.

================ ============================== =================================================
row              at tt, 37 C, 1.8 V             worst
================ ============================== =================================================
gain_db          40.03 dB                       40.06 dB (fs, 0 C, 1.62 V)
noise_uvrms      2.72 uVrms                     2.96 uVrms (fs, 60 C, 1.62 V)
idd_ua           1.16 uA                        1.17 uA (fs, 60 C, 1.98 V)
bw_hz            19.1 kHz                       17.4 kHz (sf, 60 C, 1.62 V)
cmrr_db          75.1 dB (sample 28 of 30)      as at tt
psrr_db          mismatch-free                  112.2 dB (tt, 0 C, 1.98 V)
psrr_mismatch_db 85.9 dB (sample 2 of 30)       as at tt
cmrr_corners_db                                 74.9 dB (sf, 60 C, 1.98 V, sample 28)
psrr_corners_db                                 84.7 dB (sf, 60 C, 1.98 V, sample 7)
cmrr_cold_db                                    71.8 dB (sf, 0 C, 1.62 V, sample 28)
psrr_cold_db                                    79.5 dB (sf, 0 C, 1.62 V, sample 20)
cm_loop_pm_deg   57.3 deg at 12.3 kHz           53.4 deg (ss, 60 C, 1.62 V)
nef              5.9                            6.19 (fs, 0 C, 1.98 V), stretch, missed
offset_uv        3 sigma -2.02 mV to 2.51 mV    stretch, missed
phase_margin_deg 68.5 deg                       68.1 deg (fs, 0 C, 1.98 V), stretch
================ ============================== =================================================

Against commit 3beb795 the CMRR rows fell by 4.8 dB to 5.0 dB, because the conditional limits halve
the integrator's gain and with it the common-mode loop gain at 60 Hz, and the common-mode loop's
margin fell by about 6 degrees with the well followers, of which the sizer's model holds only the
pair's gate load on each output (finding R of the design review). The supply current rose by 30 nA, the followers' tails, and the offset's three
sigma grew from 1.44 mV to about 2.3 mV, because each follower's offset reaches the output at dc.
The paragraphs below give the figures of commit 3beb795 where they name it.

The output common mode lies 2.0 mV to 5.1 mV above vcm at the corners (``signoff sim
signoff/ina.toml headroom --schematic --samples 0`` at the same commit). Over 30 samples at tt it
spreads with a standard deviation of 8.5 mV. The 25 mV that the sizer allows the feedback pair was
set as three standard deviations of the 8.3 mV measured at commit 37e773f, and is now 2.9 of them.
MP13 carries 92 nA to 115 nA over every corner and sample, and each output gate sits within 0.15 mV
of rq (finding 23). The figures of this paragraph and of the loop and the sinks below are printed
by ``signoff sim signoff/ina.toml ac --schematic`` at commit 3beb795, which runs the same 201 cases
as ``signoff run`` and gives the same row values.

Against the second design point (commit 6540b7d), the mismatch rows of commit 37e773f fell by 0.5 dB
to 3.3 dB, the noise rose by 0.03 uVrms and the supply current by 30 nA. The pmos bias mirror draws
75 nA more and the cmfb 50 nA less. From commit 37e773f to commit 3beb795 the CMRR fell by 2.0 dB at
tt and 3.1 dB at the hot corners and rose by 1.0 dB at the cold ones, and the PSRR rows fell by 0.5
dB to 0.8 dB.

The common-mode loop
--------------------

The outputs are averaged on cms by sense capacitors and pseudo-resistors, as before, and compared
with vocm by an lvt pmos pair on 50 nA whose 16 fingers a side are alike. Each side's signal current
is shared by its fingers, and their drains are divided among three paths:

============ ================================== ==================================================
path         fingers                            action
============ ================================== ==================================================
proportional 4 of the reference side into b1    injects into the first-stage nodes directly, 72 nS
             and 4 into b2                      of error transconductance into each at tt
integral     1 of each side into a mirror with  the mirrors' difference charges vk, which drives a
             a 16-unit diode                    correction sink from b1 and one from b2
none         the rest                           to vss, so that every finger carries one current
============ ================================== ==================================================

The sinks are six nfet_01v8 units of 5/20 um in series, carrying about 22 nA each from b1 and b2
beside the nmos tails (eleven units and a trim of two 5/20 um fingers each, against the pmos tails'
twelve). vk carries only their gates, 5.9 pF, because the sizer needs no Ck, so the integrator meets
the proportional path near 390 Hz and gives the loop a dc transconductance 1450 to 2400 times that
of the positive loop which the feedback pair closes through Rfb. The proportional path sets the
crossing, below the output pole near 34 kHz.

Driven hard, the pair pushes at most 12.5 nA into each node B through four proportional fingers,
and the division of 16 gives vk half the current that a division of 8 did. With two fingers
(6 nA) and a division of 8, the outputs swung between the rails after power-up, in reset and after
it (finding L of the design review).

The loop crosses unity at 11.4 kHz to 14.2 kHz with 59.0 degrees to 64.5 degrees of margin at the
21 corners, and 58.5 degrees is the least over the 180 mismatch samples (sf, 60 C, 1.98 V, sample
7), all at commit 3beb795. The correction sinks carry 15.8 nA to 25.8 nA at the corners and 5.5 nA
to 32.2 nA over the samples (the least at sf, 0 C, 1.62 V, sample 1), so no sample runs out of
range, though the least sample has less room than the 9.5 nA of commit 37e773f.

A hand calculation gives the crossing as the sense divider (0.77) times the proportional path's
transconductance into one node (72 nS) over 2 pi Cc (0.618 pF), 14.4 kHz at tt, against 12.9 kHz in
ngspice. The margin is 90 degrees less the integrator's phase below its zero, atan(387 Hz over the
crossing), and less the output pole's lag, 65.7 degrees at tt against 63.3 degrees. The sizer's
model, which adds the mirrors' poles and the positive loop and reads the loop gain as the bench
does, predicts 13.0 kHz and 66.9 degrees. ``tests/test_cmfb.py`` runs the bench at tt and holds the
hand calculation to 25 % and 6 degrees and the sizer to 15 % and 6 degrees. Twice or half the
transconductance, or the output pole's lag counted as a lead, falls outside.

``signoff sim signoff/ina.toml cm_step --schematic --samples 0`` at commit 3beb795 steps vocm by
10 mV. The output common mode follows by 12.6 mV to 13.1 mV, the inverse of the sense divider,
because the pseudo-resistors bring cms to the outputs only over seconds. It overshoots by 9.2 % to
10.8 % and stays within 0.1 mV of its final level 0.79 ms to 1.36 ms after the step, 1.01 ms at tt,
37 C, 1.8 V and 1.28 ms at ss, 60 C, 1.62 V, the corner of the least margin. It moves by 0.4 uV to
12 uV over the last 0.5 ms, most at 60 C.

With the slower integrator the 3 ms of the bench only just hold the settling. A copy of the deck
run for 8 ms at sf, 60 C, 1.62 V, the slowest corner (not part of CI), showed cms within 10 uV of
its final level at 2.5 ms and within 5 uV at 3 ms, so the loop has settled inside the window. The
output common mode, however, keeps drifting towards cms by about 9 uV per millisecond through the
sense pseudo-resistors. The final level that the bench averages over 2.5 ms to 3 ms therefore lies
50 uV above the level at 8 ms, and the settling time read against the later level is 1.75 ms
instead of 1.36 ms.

The correction's noise is differential, because each node B has its own sink and proportional
fingers, and its shot noise is the larger part. The sizer puts it at 0.37 uVrms to 0.47 uVrms over
the corners (0.43 uVrms at tt), inside the 0.5 uVrms budget line, which also holds the output stage
that the sizer does not count. Without it the sizer's total at tt would be 2.70 uVrms instead of
2.73 uVrms, in power. A second simulation agrees: the device noise of the proof's amplifier deck at
tt (Rfb's term aside) is 2.636 uVrms with the sinks and 2.616 uVrms with each replaced by a
noiseless source of its 20.6 nA, so the sinks give 0.33 uVrms, where the sizer gives them 0.39
uVrms. That run used a copy of ``build/proof/amplifier/amplifier.sp`` from ``make proof`` at commit
3beb795 and is not part of CI.

While ``rst`` is high, the feedback nodes are tied to vcm, an nfet_01v8 switch shorts the outputs
to each other, and a pfet_01v8 switch across each sense pseudo-resistor pair, in the output's well,
ties cms to the outputs. The loop thus stays closed during reset and holds the outputs' common mode
at vocm (findings 20 and J). The start-up bench now covers the reset from power-up at every corner
(chapter The start-up bench).

With ``rst`` low the rail state at vdd remains a dc solution, because the sinks can only take
current from node B and an escape needs more than 250 nA pushed into the first stage. The rail
state at vss is no longer one. At commit 37e773f, from nodesets at vss, an operating point landed
in the working state or at vdd at every corner tried (tt, 37 C, 1.8 V, ff, 60 C, 1.98 V, ss and sf,
0 C, 1.62 V and fs, 60 C, 1.62 V), because the integrator can raise vk towards vdd and the sinks
then pull b1 and b2 down with microamperes. That was not repeated at commit 3beb795. The bench
therefore finds the working state with its aids, and the reset is the circuit's way out of the vdd
state. A large common-mode excursion with ``rst`` low can also start a swing between the rails that
lasts (finding M).

The CMFB of the first and second design points steered three of the twelve units of both nmos
tails. Its correction reached the first-stage nodes only through the channels of the long input and
feedback pairs, and the loop crossed at 61 kHz to 70 kHz with -23.5 degrees to -18.4 degrees of
margin (commit 6540b7d), leaving a lasting swing of 0.53 V after a 10 mV step.

Mismatch outside CI
-------------------

``make mc-long`` runs the mismatch rows of the typical corner over 500 samples with ``signoff sim``
and writes ``doc/mc_long.rst``: the yield, the worst sample and its seed. A sample whose run is void
counts as a failure. It is not part of CI. At commit bc14bde, whose netlist and ac bench are those
of commit 3beb795, every one of the 500 samples gave figures. CMRR and PSRR held in all of them, at
worst 77.61 dB and 83.06 dB, and the offset stretch row held in 94.2 %, with a standard deviation of
528 uV. On the design point of commit 5cf1c89 the worst CMRR and PSRR were 79.96 dB and 84.02 dB.
