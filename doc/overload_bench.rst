The overload bench
==================

``benches/overload.sp`` applies two overloads of 1 ms to the amplifier from its working state and
holds its recovery to the binding rows overload_out_v (each output between 0.3 V and 1.3 V from
100 ms to 300 ms after the overload, with no reset) and overload_gain_db (39 dB to 41 dB with the
blanking reset), both at all 21 corners, and to the stretch row overload_gain_noreset_db. It is the
deck of the bench ``overload`` in ``signoff/ina.toml``. Until the amplifier is laid out whole, the
rows are measured on the rendered schematic ``netlist/ina.spice``.

Repair
------

At commit e17079e the amplifier did not come back from an overload (the design review, review of
the overload and layout plan). Three changes repair it, and the chapter on sizing gives their sizes.

================================ ==================================================================
change                           effect
================================ ==================================================================
well followers                   the wells of each side's Rfb pair, rst switch, sense pair and sense
                                 reset switch follow that output down to a floor about 0.16 V below
                                 vcm and the other output, so no junction on fbp, fbn, cms or vcm
                                 forward-biases when the outputs sit at a rail
conditional integration          each integrator mirror is limited to four times the other side's
                                 copy while ``rst`` is low, so vk holds instead of winding up while
                                 the common-mode pair is fully steered
sense reset switches of 0.42/1   at vgs = 0, which an output at vdd gives them, the 0.42/0.15 um
                                 switches leaked enough to charge cms
================================ ==================================================================

The quasi-floating gates keep their wells on rq, because node A cannot lift them far above it. The
overload cases below read how far they rose.

Set-up
------

========== ==========================================================================
port       bench
========== ==========================================================================
vdd        ``{vdd}`` of the corner
vcm        the block's own output, copied by voltage-controlled sources that draw
           nothing from it
inp, inn   the copy of vcm with the overload and the tone; the difference is split
           evenly about the inputs' common mode
vocm       the copy of vcm
ibias      25 nA sunk from a source tied to vdd
rst, rstq  low, or high from the overload's start for the blanking reset
outp, outn 5 pF each to ground
========== ==========================================================================

The working state is found once, with the search of the ac bench, and the four cases run one after
another in the same ngspice session, each from that state. Each overload lasts 1 ms and starts
2 ms after the run starts: 100 mV of input difference, or both inputs 0.3 V below vcm. Each runs
once with ``rst`` and ``rstq`` low throughout, and once with the blanking reset, which the deck
states once:

=========== ====== ================================================================================
parameter   value  meaning
=========== ====== ================================================================================
rst_delay   30 ms  ``rst`` is high from the overload's start until this long after its end
rstq_delay  10 ms  ``rstq`` is high from the overload's start until this long after ``rst`` falls
=========== ====== ================================================================================

Both are low 40 ms after the overload, inside the 50 ms that the row allows. A tone of 1 mV and
20 Hz in difference starts 50 ms after the overload with the reset and 200 ms after it without, and
runs for two periods; its gain is read over the second, 100 ms to 150 ms and 250 ms to 300 ms after
the overload. Each case ends when that window closes.

What is printed
---------------

==================== =========================================================================
figure               meaning
==================== =========================================================================
out_v                printed twice in each case without reset: the lowest and the highest level
                     of either output from 100 ms after the overload to the run's end (row
                     overload_out_v)
gain_db              gain of the tone with the reset, dB (row overload_gain_db)
noreset_gain_db      gain of the tone without reset, dB (row overload_gain_noreset_db)
tone_polarity        1 when the output difference is in phase with the input's
vcm_excursion_mv     largest distance of vcm from its level at the overload's start
vk_before_v          vk at the overload's start
vk_end_v             vk at the run's end
vfb_offset_mv        without reset, the feedback nodes' common mode less the outputs' at the end
==================== =========================================================================

Results
-------

These figures come from ``signoff run signoff/ina.toml`` at commit c121cfe.

==================== ================================= ==============================================
figure               at tt, 37 C, 1.8 V                over the 21 corners and every case
==================== ================================= ==============================================
out_v                0.669 V to 0.770 V                0.637 V (sf, 60 C, 1.62 V) to 0.806 V
                                                       (fs, 0 C, 1.98 V)
gain_db              40.03 dB                          40.01 dB (fs, 60 C, 1.98 V) to 40.07 dB
noreset_gain_db      40.03 dB                          39.99 dB (ff, 60 C, 1.98 V) to 40.06 dB
tone_polarity        1                                 1
vcm_excursion_mv     8.0 mV and 43.5 mV without reset, 5.2 mV to 45.5 mV without reset, 67.6 mV to
                     95.2 mV and 78.3 mV with it       132.6 mV with it (ss, 0 C, 1.62 V)
vfb_offset_mv        4.9 mV and 5.0 mV                 1.4 mV to 5.9 mV
vk_end_v             0.561 V                           0.503 V to 0.626 V, as vk_before_v
==================== ================================= ==============================================


Each output stays between 0.637 V and 0.806 V from 100 ms after either overload at every corner,
the tone's 0.05 V a side from 200 ms included, and the tone reads the ac bench's gain within
0.02 dB with and without the reset, so both binding rows and the stretch row are met on the
schematic. vk ends within 0.4 mV of its level at the overload's start, because the conditional
limits hold it while the common-mode pair is steered fully. The feedback nodes end above the
outputs' common mode by the well followers' systematic offset. vcm moves by tens of millivolts,
most with the blanking reset (finding Q of the design review).

In that run the 21 sessions took 8.7 minutes of one core, 29 s at most (tt, 0 C, 1.62 V), against
20.5 minutes for the ac bench's 201 runs and about 69 minutes for the start-up bench's 21 sessions of six cases,
by the file times of each run's deck and log on 8 cores shared with other runs.

Overload cases
--------------

``benches/overload_cases.sp`` (``make overload-cases``, not part of CI) runs the eleven overloads
of the design review's probe without reset, each for 1 ms, and reads both outputs from 100 ms after
it, their difference and common mode at 100 ms, and the tone from 200 ms. At commit c121cfe:

=================================== ===========================================================
overload for 1 ms                   tt, 37 C, 1.8 V and fs, 60 C, 1.98 V
=================================== ===========================================================
5 mV of difference                  0.00 mV, -0.02 mV; 0.669 V to 0.796 V; 40.03 dB, 40.00 dB
10 mV of difference                 0.00 mV, -0.02 mV; 0.669 V to 0.796 V; 40.03 dB, 40.00 dB
20 mV of difference                 -0.04 mV, -0.54 mV; 0.669 V to 0.796 V; 40.03 dB, 39.99 dB
30 mV of difference                 1.12 mV, -0.83 mV; 0.669 V to 0.796 V; 40.03 dB, 39.99 dB
50 mV of difference                 0.02 mV, -1.86 mV; 0.669 V to 0.797 V; 40.03 dB, 39.99 dB
100 mV of difference                0.96 mV, -1.15 mV; 0.669 V to 0.796 V; 40.03 dB, 39.99 dB
common mode 0.1 V up                0.00 mV, 0.00 mV; 0.669 V to 0.796 V; 40.03 dB, 40.00 dB
common mode 0.3 V up                0.00 mV, -0.00 mV; 0.669 V to 0.796 V; 40.03 dB, 40.00 dB
common mode 0.3 V down              0.00 mV, -0.00 mV; 0.669 V to 0.796 V; 40.03 dB, 40.00 dB
outputs pulled to vss               0.00 mV, -0.00 mV; 0.674 V to 0.801 V; 40.03 dB, 39.99 dB
outputs pulled to vdd               0.00 mV, -0.00 mV; 0.670 V to 0.798 V; 40.03 dB, 40.00 dB
=================================== ===========================================================

Each entry gives the output difference at 100 ms at the two corners, the lowest and highest output
from 100 ms on at either (with the tone from 200 ms), and the tone's gain. Every case recovers
within 1.9 mV of difference by 100 ms. Each quasi-floating gate ends within 3.5 mV of its level
before the overload, although the gates rise up to 279 mV above rq during the outputs' pull to vdd
at fs, 60 C, 1.98 V.

Mismatch
--------

``make overload-mc`` runs the bench over 30 mismatch samples at tt, 37 C, 1.8 V and at sf, 0 C,
1.62 V (not part of CI). At commit c121cfe:

========================= ================================== ==================================
figure                    tt, 37 C, 1.8 V, 30 samples        sf, 0 C, 1.62 V, 30 samples
========================= ================================== ==================================
out_v                     0.655 V to 0.797 V                 0.635 V to 1.620 V (sample 15)
gain_db                   39.93 dB to 40.16 dB               39.96 dB to 40.21 dB
noreset_gain_db           39.94 dB to 40.17 dB               39.96 dB to 40.21 dB
vk_before_v               0.521 V to 0.582 V                 0.498 V to 0.573 V
vk_end_v less vk_before_v 1.4 mV at most                     1.8 mV at most
========================= ================================== ==================================

No run was void. Every sample at tt and 29 of 30 at sf, 0 C, 1.62 V recover as the corners do. In
sample 15 at sf, 0 C, 1.62 V the common-mode overload without reset leaves both outputs at vdd
from 3.5 ms until about 110 ms after it, after which they settle, and the tone from 200 ms reads
40.07 dB. While they sit at vdd the common-mode pair is fully steered, so vk holds and drifts by
only 3.8 mV over 100 ms on the limits' leak, and the feedback nodes climb 0.1 V above vcm through
Rfb, which takes current from nodes B through the feedback pair and holds the outputs up. The
proportional path alone cannot lift nodes B against that, and the sizer's large-signal check, which
counts vk's drift only, does not see it. The row is judged at the corners, where it holds; the
sample is finding U of the design review.

Tests
-----

The deck's measures are tested on a stand-in for ``ina`` made of ideal sources
(``tests/cases/overload_standin.spice``), run through the same deck by ``signoff sim`` in
``tests/test_overload_bench.py``. The stand-in's outputs carry a known gain, half of it until 90 ms
after the overload so that a reading of the first period shows, and can recover, swing between the
rails as a square wave, or hold set levels; vcm, vk and the feedback nodes move by set amounts. The
tests compare each figure with a hand calculation, place the gain 0.02 dB past each limit of both
gain rows and an output 10 mV past each limit of overload_out_v, fail a swing, both outputs at vss
and one output at vdd with the common mode inside the band, and check that a lost working state, a
missing netlist and a run that ends one step early each end without a passing figure.
