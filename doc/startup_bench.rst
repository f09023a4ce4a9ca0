The start-up bench
==================

``benches/startup.sp`` powers the amplifier up from 0 V and holds the gain of a tone afterwards to
the binding row startup_gain_db (39 dB to 41 dB at all 21 corners) and its settling to the stretch
row startup_settle_ms (100 ms). It is the deck of the bench ``startup`` in ``signoff/ina.toml``.
Until the amplifier is laid out whole, both rows are measured on the rendered schematic
``netlist/ina.spice``.

Reset
-----

The amplifier has two reset inputs, which the supply monitor drives.

====== ================================================================================
input  while high
====== ================================================================================
rst    fbp and fbn tied to vcm by pfet_01v8 switches in the Rfb wells; outp and outn
       tied to each other by an nfet_01v8 switch; cms tied to the outputs by pfet_01v8
       switches across the sense pseudo-resistors, in the outputs' wells
rstq   qp and qn tied to the replica level rq by pfet_01v8 switches in wells on rq
====== ================================================================================

While ``rst`` is high the feedback nodes sit at vcm, the outputs carry no difference, and the
common-mode loop, which still sees the outputs through cms, holds their common mode at vocm, so
each Cfb keeps only the loop's small error. ``rst`` falls first, and the differential loop closes
on feedback nodes that are already at their working level. ``rstq`` falls later, once node A has
settled, so Cq stores A's working level against rq.

The architecture ties the outputs to vcm during reset. The first ramp on this bench showed why
that fails (finding J of the design review): vocm is vcm's copy, so the common-mode loop sees no
error when the outputs pull vcm along, and the output stage's unbalanced current, far above what
the vcm replica can sink, took vcm and both outputs to vdd at tt, 37 C, 1.8 V on every ramp. The
outputs are therefore shorted to each other instead, and vcm only feeds the feedback nodes' gates.

The supply monitor releases ``rst`` rst_delay after its own release and ``rstq`` rstq_delay after
that. The deck states both once:

=========== ====== ================================================================================
parameter   value  reason
=========== ====== ================================================================================
rst_delay   30 ms  the rest of a 10 ms ramp after the earliest release (2.93 ms from 1.40 V to
                   1.98 V), plus the common-mode loop's recovery from a rail, in which the
                   integrator on vk must unwind what it gathered while the ramp held the outputs
rstq_delay  10 ms  node A settles within a few milliseconds of ``rst`` falling
=========== ====== ================================================================================

``por`` must provide these delays on ``rst_delayed`` and ``rstq_delayed``. The delays serve
supply ramps from 0 V of 10 ms or faster, because ``rst`` must stay high until the supply has
settled. On a slower ramp they end the reset while the supply still rises, and the amplifier
fails: the quasi-floating output gates qp and qn are left below rq, and the supply current
exceeds the specification's limit.

Set-up
------

========== ==========================================================================
port       bench
========== ==========================================================================
vdd        a ramp from 0 V to ``{vdd}`` of the corner, in 10 us or 10 ms
vcm        the block's own output, copied by voltage-controlled sources that draw
           nothing from it
inp, inn   the copy of vcm, with the tone split evenly about it
vocm       the copy of vcm
ibias      25 nA sunk from a source tied to vdd
rst, rstq  the supply while high, falling in 1 us at the monitor's release time plus
           the delays above
outp, outn 5 pF each to ground
========== ==========================================================================

Every node starts at 0 V. For the start states, fbp, fbn, outp and outn are held at vss, or at the
rising supply, through 1 mS each until the supply reaches its final value, and are then let go.
Reset thus meets each rail state with the supply settled, which is harder than an initial
condition alone: a node that merely starts at vss is free to move as the supply rises. The
monitor's release voltage is 1.40 V or 1.61 V, the two ends of the release_v row of ``por``.
The cases (two ramps, two rails, one release voltage each) run one after another in one ngspice
session. The truncation tolerance is 1, because at the default of 7 the power-up at ff, 60 C took
17 Newton iterations a step and 80 s a case, against 7 s with the same figures.

The tone, 1 mV and 20 Hz in difference, starts window = 110 ms after the supply's final value and
runs for two periods. The gain is read over the second period from the parts of the output
difference in phase and in quadrature with the tone, against the same parts of the input
difference.

What is printed
---------------

Every figure is printed once for each case, after a line that names the case.

==================== =========================================================================
figure               meaning
==================== =========================================================================
gain_db              gain of the tone, dB (row startup_gain_db)
tone_polarity        1 when the output difference is in phase with the input's, -1 when inverted
settle_ms            from the supply's final value to the last time either output is more than
                     20 mV from vcm before the tone starts (row startup_settle_ms); a case that
                     has not settled by then reads about the window's 110 ms
vcm_excursion_mv     largest distance of vcm from its final level while ``rst`` is high after
                     the supply's final value
vcm_drawn_na         largest current drawn from the vcm replica in the same interval: the pmos
                     source's current less the nmos diode's
vcm_release_error_mv vcm at ``rst``'s release against its final level
start_qp_offset_mv   qp against rq when the tone starts
start_qn_offset_mv   qn against rq when the tone starts
start_mp13_na        MP13's current when the tone starts
==================== =========================================================================

In the held cases the interval of vcm_excursion_mv and vcm_drawn_na begins at the moment the bench
lets go, with vcm still pulled toward the held rail through the feedback-node switches, so those
two figures measure the recovery from the bench's forced state. vcm_release_error_mv is the figure
that shows whether reset leaves vcm at its level.

Results
-------

These figures come from ``signoff run signoff/ina.toml`` at commit 3beb795, whose deck still ran
the 10 us ramp with both release voltages. Those two cases agreed within 0.0002 dB of gain and 1 us
of settling at every corner, so the deck runs that ramp with 1.61 V only. On the 10 ms ramp the two
release voltages gave the same gain_db and settle_ms to the last printed digit, and MP13 within
0.11 nA, at every corner from both rails in ``signoff run`` at commit c121cfe, so that ramp now runs
with 1.40 V only, which drops one of the two slowest cases of each session.

==================== ================================= ======================================
figure               at tt, 37 C, 1.8 V                over the 21 corners and every case
==================== ================================= ======================================
gain_db              40.03 dB                          39.999 dB to 40.066 dB (fs, 0 C, 1.62 V)
tone_polarity        1                                 1
settle_ms            6.7 ms to 10.7 ms                 5.9 ms to 11.8 ms (ff, 60 C, 1.98 V)
vcm_release_error_mv 0.25 mV at most                   -0.09 mV to 0.32 mV
start_qp_offset_mv   0.04 mV to 0.06 mV                -0.36 mV to 0.60 mV (sf, 60 C, 1.62 V)
start_qn_offset_mv   0.05 mV to 0.06 mV                -0.35 mV to 0.60 mV
start_mp13_na        105.5 nA                          101.7 nA to 108.4 nA
vcm_excursion_mv     383 mV to 1053 mV                 128 mV to 1261 mV
vcm_drawn_na         26 nA to 34 nA                    25 nA to 51 nA
==================== ================================= ======================================

The outputs settle while ``rst`` is still high, within 12 ms of the supply's final value, and
neither release moves them by 20 mV again. The gain of the tone is the ac bench's gain_db at the
same corner within 0.01 dB, so the amplifier leaves reset in its working state from every start.
vcm returns to its level long before ``rst`` falls, the output gates sit within 0.6 mV of rq after
``rstq`` falls, and MP13 carries the replica's current (the ac bench's mp13_na at the same
corners). The largest vcm excursion and current come from the held cases, in the first
milliseconds after the bench lets go.

In that run a case took 3 s to 50 s of one core, the longest at ss and fs, 60 C, 1.98 V, and the
21 corners of eight cases took 41 core-minutes, so the six cases cost about 31.

With the well followers and the conditional integration of commit c121cfe, ``signoff run`` gives
gain_db 40.005 dB to 40.068 dB and settle_ms 5.4 ms to 9.7 ms over every corner and case, vcm within
0.27 mV of its level when ``rst`` falls, the output gates within 0.28 mV of rq and MP13 at 101.7 nA
to 108.4 nA. The session at fs, 60 C, 1.62 V took about 14 minutes on 8 cores shared with other
runs, and the 21 sessions of six cases about 69 minutes by the file times of each run's deck and log. Most of a
slow case goes to the first 2 ms of the 10 ms ramp from vss, while the supply is below about
0.4 V.

Release too early
-----------------

A copy of the deck with rst_delay cut to 0.2 ms, run at tt, 37 C, 1.8 V on the netlist of commit
3beb795 (not part of CI), shows what the delays prevent. ``rst`` then falls while the supply still
rises, or while the common-mode loop is still at a rail. On the 10 ms ramp from vss the feedback
nodes were left near 0.1 V, far below vcm, and the tone read 46.5 dB (finding 17 of the review).
On the 10 us ramp from vdd the outputs swung between the rails every 2 ms to 3 ms for the whole
run and the tone read 27.1 dB (finding M). Both states last, because the feedback nodes reach
their level only through Rfb, and because with ``rst`` low the common-mode loop can hold a swing
between the rails once a large excursion has started it.

Tests
-----

The deck's measures are tested on a stand-in for ``ina`` made of ideal sources and three kit
devices whose currents the deck reads (``tests/cases/startup_standin.spice``), run through the same
deck by ``signoff sim`` in ``tests/test_startup_bench.py``. The outputs settle as an exponential of
known time constant and carry a known gain, so the tests compare gain_db and settle_ms with a hand
calculation in every case, place the gain just past each limit of the row, make a case that never
settles read the window and fail the row, and check that a floating vcm, a missing stand-in and a
run that ends inside the tone's second period each end without a figure.
