The pulse bench
===============

``benches/tran.sp`` drives the amplifier with a synthetic intracardiac electrogram and holds the
peak of its output to the stretch row pulse_error_pct. It is the deck of the bench ``tran`` in
``signoff/ina.toml``, which the row runs at tt, 37 C, 1.8 V, ss, 0 C, 1.62 V and ff, 60 C, 1.98 V.
Until the amplifier is laid out whole, the row is measured on the rendered schematic
``netlist/ina.spice``.

Set-up
------

The amplifier runs closed loop with the ac bench's supply, bias and loads.

========== ==========================================================================
port       bench
========== ==========================================================================
vdd        ``{vdd}`` of the corner
vcm        the block's own output, copied by voltage-controlled sources that draw
           nothing from it
inp, inn   the copy of vcm with the pulse split evenly about it
vocm       the copy of vcm
ibias      25 nA sunk from a source tied to vdd
rst, rstq  low
outp, outn 5 pF each to ground
========== ==========================================================================

The issue asked for a fixed input common mode of 0.9 V. The architecture takes every deck's input
common mode from the block's own vcm, a replica level that keeps the input devices at the headroom
of the design point at every corner (0.68 V to 0.75 V), so the bench uses vcm instead. At 0.9 V
the inputs would sit 0.15 V to 0.22 V away from the level the amplifier is sized for.

The pulse
---------

Each pulse is one period of a sine, a positive lobe followed by a negative one, so it has no net
area and its spectrum is centred on 33 Hz. The deck writes its shape once, as parameters:

========= ======= ==============================================
parameter value   meaning
========= ======= ==============================================
amplitude 2.5 mV  peak of the input difference, 5 mV peak to peak
width     30 ms   length of one pulse
period    1 s     interval between pulse starts
delay     20 ms   start of the first pulse
count     2       pulses in the run, which ends one period after
                  the last pulse starts (2.02 s)
========= ======= ==============================================

The source is a behavioural voltage, which gives ngspice no breakpoint at a pulse's start, so the
time step is held to 0.1 ms. In a copy of the deck at commit 3beb795, a step of 25 us moves
peak_error_pct by less than 0.002 points at tt, 37 C, 1.8 V and ff, 60 C, 1.98 V.

The run starts from the ac bench's working state, found with the same aids, steps and check (see
the ac bench's chapter). The transient then solves its operating point from the copied nodesets
with every aid at zero, and no initial conditions are given. The deck also stops unless vcm lies
in the middle half of the supply, because a block that left vcm undriven would otherwise be run
with its inputs at 0 V.

What is printed
---------------

================ ===========================================================================
figure           measurement
================ ===========================================================================
peak_error_pct   the last pulse's positive peak of the differential output over 100 times
                 the positive peak of the differential input, less one, in percent, with
                 both peaks taken from the level 1 ms before the pulse
vfb_shift_mv     mean over the last period of the feedback nodes' common level,
                 (v(xdut.fbp) + v(xdut.fbn)) / 2, less the output common mode, mV
vout_cm_shift_mv mean over the last period of the output common mode less its level at the
                 operating point, mV
================ ===========================================================================

The measures behind them print their own values as well (output_peak, input_peak, output_rest,
input_rest, feedback_mean, common_mean), which no row reads. The peaks are read from the rest
level because at 0 C the solver resolves the outputs' difference only to about 0.1 mV. At ss,
0 C, 1.62 V the rest level is -2.3 uV, 0.001 % of the output peak. The offset row of the ac bench
holds the offset.

Results on the schematic
------------------------

These figures come from ``signoff sim signoff/ina.toml tran --corner CORNER --schematic --samples 0
-j 1 --out build/refresh2/tran_CORNER`` at commit 3beb795, with the three corners run side by side.
The row is met at all three corners.

================== ============== ============ ================ ========
corner             peak_error_pct vfb_shift_mv vout_cm_shift_mv run time
================== ============== ============ ================ ========
tt, 37 C, 1.8 V    -0.061         -2.38        2.57             35 s
ss, 0 C, 1.62 V    +0.698         -0.023       0.040            32 s
ff, 60 C, 1.98 V   -3.24          -4.97        5.04             34 s
================== ============== ============ ================ ========

Each run takes one thread. The times above were taken on a machine shared with other jobs, and
the same runs took 23 s to 25 s each when run one at a time on it. The three runs need about 72 s
of one core in all, so they add under a minute to CI on two cores.

The peak against a hand figure
------------------------------

At a tenth of the pulse the amplifier is linear, and the ac bench's gain at 20 Hz and its lower
-3 dB frequency predict the error. The prediction applies a gain G and a first-order high-pass at
fc_low_hz to the pulse train and takes the peak as the deck does, so it is about
100 (G / 100 - 1) less 100 fc_low_hz times the pulse width.

At the row's pulse each output swings by 125 mV about its common level. The pseudo-resistors
carry their current through the drain junctions in the output's well, so the current from a
feedback node follows Is (exp(v / n kT/q) - 1), with v the node less its output, Is = G n kT/q,
G the ac bench's Rfb conductance and n = 1.3632 for the pfet_01v8 junction. The two sides then
drain Cfb in proportion to 2 n kT/q sinh(vout / 2 n kT/q) instead of vout, which deepens the
high-pass droop at the peak. The same junctions lift the output common mode by d (next section),
which weakens the forward junctions by exp(-d / n kT/q). The junction model integrates both on
the pulse train.

================== ========== ========= ========== ============= ========== ==============
corner             gain_db    fc_low_hz linear     tenth of the  junction   row's pulse
                                        prediction pulse         model
================== ========== ========= ========== ============= ========== ==============
tt, 37 C, 1.8 V    40.026 dB  0.0416 Hz +0.175     +0.179        -0.070     -0.061
ss, 0 C, 1.62 V    40.061 dB  0.0011 Hz +0.701     +0.703        +0.691     +0.698
ff, 60 C, 1.98 V   40.004 dB  0.483 Hz  -1.382     -1.349        -3.329     -3.236
================== ========== ========= ========== ============= ========== ==============

The ac figures come from ``signoff sim signoff/ina.toml ac`` and the tenth of the pulse from
``signoff sim signoff/ina.toml tran --at amplitude=0.25m``, both at commit 3beb795 and the three
corners. The junction model takes the tables' G at tt, which at 0 C lies near the 1e-15 S of gmin,
so it is no firm guide there. At ff, 60 C, 1.98 V, more than half of the error comes from the
junctions, and the linear high-pass alone would read -1.4 %.

Every error in the table lies 0.010 to 0.012 points below its value at commit 88d6a2d. The ac
bench's gain at 20 Hz fell by 0.001 dB at each corner over the same change, which accounts for the
shift. The bench agrees with the models as closely as before: within 0.01 points at tt and at ss,
0 C, and at ff, 60 C 0.033 points above the linear prediction at a tenth of the pulse and 0.093
points above the junction model at the row's pulse (0.034 and 0.094 points at commit 88d6a2d).

The error grows fast with the pulse. At twice the pulse (10 mV peak to peak, ``--at
amplitude=5m`` at the same commit) the bench reads -1.52 % at tt, +0.62 % at ss, 0 C and -9.80 %
at ff, 60 C, against -1.60 %, +0.48 % and -10.2 % from the junction model, so an R wave of 10 mV
peak to peak would fall to the edge of the row at the hot corner.

The feedback nodes' level
-------------------------

At the operating point the feedback nodes sit within 0.19 mV of the output common mode (the ac
bench's vfb_v and vout_cm_v). During a pulse each output's swing forward-biases the junction from
the feedback node into that output's well, and the forward half of the swing carries far more
current than the reverse half, so every pulse draws charge from the feedback nodes. The sense
node cms of the common-mode loop sits behind the same devices (a pseudo-resistor pair and a
switch junction on each side, with the well on the output) and loses charge in the same way. The
common-mode loop holds cms at vocm, so that charge comes from the sense capacitors Cm and the output
common mode rises. By hand the first pulse lifts it by Is W (I0(a / n kT/q) - 1) / Cm, with W the
pulse width, a = 125 mV and I0 the modified Bessel function, which is 1.72 mV at 37 C. A copy of
the deck at commit 3beb795 that writes the waveform gives 1.67 mV at tt. Between pulses the rise
decays through the same pseudo-resistors with a time constant Cm / G.

Cfb and Cm are both two MiM units (0.412 pF), so the charge that a feedback node's Rfb rectifies
away is the charge that Cfb couples in from the rising outputs, and the feedback nodes' common
level holds. vfb_shift_mv therefore reads the rise with its sign turned, from the difference that
the operating point already holds: 0.190 - 2.569 = -2.379 mV against -2.375 mV at tt,
0.012 - 0.040 = -0.028 mV against -0.023 mV at ss, 0 C and 0.001 - 5.044 = -5.043 mV against
-4.970 mV at ff, 60 C.

In steady pulsing the mean current through every pseudo-resistor is zero, which puts the output
common mode d = n kT/q ln(1 + (W / T) (I0(a / n kT/q) - 1)) above vocm, with T the period, while
the feedback nodes stay at their level. vfb_shift_mv tends to -d and vout_cm_shift_mv to d.

================ ============ ============ ================= ============== =================
temperature      1 / G of a   time         steady d by hand  shown in 2 s   feedback nodes'
                 node         constant                                      own time constant
                              Cm / G
================ ============ ============ ================= ============== =================
0 C              345 TOhm     140 s        7.9 mV            0.04 mV (ss)   2800 s
37 C             9.2 TOhm     3.8 s        6.0 mV            2.57 mV        74 s
60 C             0.79 TOhm    0.33 s       5.2 mV            5.04 mV (ff)   6.4 s
================ ============ ============ ================= ============== =================

At 60 C the common mode settles within the first pulse, and the last period shows the periodic
steady state (the formula, which holds d constant over the period, reads 3 % high). At 37 C the
run shows 43 % of the steady shift, which needs about 10 s of pulses. The junction model gives
2.59 mV over the last period at tt, against 2.57 mV. At 0 C the run shows almost nothing.

The feedback nodes' own time constant is (Cfb + Cp) / G, with Cp the 7.68 pF that the sizer gives
each node besides Cd. If layout parasitics make Cfb differ from Cm, the feedback nodes will move
away from their level at that pace, which 2 s of simulation shows in part at 60 C and not at all
at 0 C. With twice the pulse, I0 grows twentyfold and the output common mode rises by 37 mV at tt
and 46 mV at ff, 60 C within the 2 s.

Measurement tests
-----------------

The deck's measures are tested on a linear stand-in for ``ina`` (``tests/cases/tran_standin.spice``),
run through the same deck by ``signoff sim`` in ``tests/test_tran_bench.py``. The stand-in passes
the input difference through a first-order high-pass at 1 Hz to outputs with a gain of 100 about
vocm. Its output common mode rises by 1e4 /V times the square of the input difference, and its
feedback nodes' common level sits 0.5 mV above the output common mode less 2e4 /V times that
square. The feedback nodes sit behind 1 kohm each, so that the bench's aids would move them if
they were left on. The test computes the peak error from the pulse parameters that it reads from
the deck, by the same model that predicts the amplifier above.

================ ========= ========= ==================================================
figure           printed   expected  wrong readings outside the tolerance
================ ========= ========= ==================================================
peak_error_pct   -2.9076   -2.9069   +2.907 (the other sign), -5.81 (twice),
                                     -0.029 (a fraction), 0 (no high-pass), -5.64 (the
                                     corner doubled), +94.2 (peak to peak)
vfb_shift_mv     -1.375    -1.375    +1.375, -0.0014 (volts), -62.0 (over the pulse
                                     alone), -0.44 (against vcm), -1.16 (aids left on)
vout_cm_shift_mv 0.9375    0.9375    -0.9375, 0.00094 (volts), 31.25 (over the pulse
                                     alone)
================ ========= ========= ==================================================

The tolerances are 0.02 points and 1 uV. With the stand-in's gain set so that the model gives
+10.1 %, -10.1 %, +9.9 % and -9.9 %, the bench prints 10.099, -10.101, 9.899 and -9.901, and
signoff judges the row missed, missed, met and met. The test also holds the row of its
configuration equal to the locked row. A deck with ``alterparam g_hold = 0`` removed prints a
different vfb_shift_mv. Stand-ins that lose the working state (b1 above a1, outputs at ground) or
leave vcm without a level end with their message and print no figure, and so do a missing
stand-in, one with too few nodes and one with an open brace.

On the amplifier at tt, 37 C, 1.8 V the test runs the ac bench and the pulse bench at a tenth of
the pulse and at the row's pulse. The tenth must agree with the linear prediction within 0.02
points, and the row's pulse with the junction model within 0.02 points. The rise of the output
common mode must agree with the junction model within 5 %, where a doubled G or one pulse instead
of two would not, and vfb_shift_mv must equal the rise with its sign turned within 0.05 mV.

With the well followers of commit c121cfe, ``signoff run`` gives peak_error_pct -0.84 % (ff, 60 C,
1.98 V) to +0.76 %, vfb_shift_mv 3.3 mV to 6.4 mV and vout_cm_shift_mv -0.004 mV to 0.70 mV at the
three corners. The output common mode's rise at tt fell from 2.57 mV to 0.23 mV, and the droop at
ff, 60 C, 1.98 V from -3.24 % to -0.84 % (findings N, O and T of the design review).
