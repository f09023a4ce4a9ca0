Device tables
=============

The sizer works from tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt swept in ngspice with the
kit's combined models. There is one table for each device, process corner (tt, ss, ff, sf, fs) and
temperature (0 C, 37 C, 60 C), stored as ``tables/DEVICE/PROCESS_TEMPc.csv``, and a pseudo-resistor
table and a stack table for each corner in ``tables/pseudo_resistor/`` and ``tables/stack/``.
``make tables`` writes all 75 files, and ``stagm.lookup`` reads them.

Device tables
-------------

Each table describes one finger of W = 5 um with the junction areas that Magic draws for it
(0.29 um of diffusion past the gate), so that leakage and junction capacitance follow temperature.
Voltages are magnitudes referred to the source, so a p device has the same axes as an n device.
Every point of the grid below is present exactly once.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.5, 0.75, 1, 1.5, 2, 3, 5, 8, 20 um, with 0.35 um added for pfet_01v8_lvt
   * - VGS
     - 0 V to 1.8 V in steps of 0.1 V
   * - VDS
     - 0.05, 0.1, 0.3, 0.9 V
   * - VSB
     - 0, 0.45, 0.9 V

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - ``id_w_a_um``
     - A/um
     - drain current over W
   * - ``gm_id_1_v``
     - 1/V
     - gm over drain current
   * - ``gm_gds``
     -
     - intrinsic gain
   * - ``ft_hz``
     - Hz
     - gm / (2 pi cgg)
   * - ``cgg_w_f_um``
     - F/um
     - total gate capacitance over W
   * - ``vdsat_v``
     - V
     - the model's saturation voltage
   * - ``flicker_1hz_v2um_hz``
     - V2 um/Hz
     - input-referred flicker density at 1 Hz, times W
   * - ``white_v2um_hz``
     - V2 um/Hz
     - input-referred density of every other noise source (channel thermal, series resistances,
       gate current), times W
   * - ``kf_v2um2``
     - V2 um2
     - flicker coefficient, the flicker density at 1 Hz times W L
   * - ``flicker_slope``
     -
     - exponent of the flicker density, S(f) = S(1 Hz) / f^slope, from 1 Hz and 100 Hz

The slope is the model's own and is not 1 (0.84 for nfet_01v8 and 0.88 for pfet_01v8_lvt at tt),
so integrated flicker noise must use it. Noise columns scale as 1/W at fixed L, so the density of a
device of width W is sqrt((flicker / f^slope + white) / W).

Each table comes from one ngspice run with one instance per length on shared terminals. At every
bias point the run makes a noise analysis at 1, 10 and 100 Hz, reads each instance's flicker and
other noise shares at the output, and divides them by the instance's gm. ngspice's own
input-referred spectrum is not used, because it divides by a gain of at least 1e-10, which a device
in weak inversion with a 1 Ohm readout is below. The gate source is ideal, so each device's input
noise is its own.

Current density depends on finger width. At ss, 0 C and L = 20 um a pfet_01v8 finger of 1.15 um
carries 2.8 times the current density of the 5 um table at VGS = 1.0 V, so the sizer builds devices
from 5 um fingers, in parallel for width and in series for length beyond 20 um. Every table
geometry keeps the design review's rule for narrow long devices (nfet_01v8 and pfet_01v8 wider than
1.1 um where L is 8 um or more). An nfet_01v8 of 0.42/20 um still stops ngspice at ss, 0 C with
"Pclm is not positive".

Pseudo-resistor tables
----------------------

A pair is two diode-connected devices in series with their gates on the middle node, both ends at
0.9 V, and drawn junctions. Each table holds pfet_01v8 and pfet_01v8_lvt pairs of L = 1 um and
W = 0.42, 1 and 2 um, with the wells on the middle node or both on the output end. The resistance
is the inverse of the real part of the pair's admittance at 1 mHz. ``noise_a_rthz`` is
sqrt(4kT/R), the thermal noise of that conductance, and ``sim_noise_a_rthz`` is what ``.noise``
gives for the same pair. For the 2/1 pfet_01v8 pair at tt the simulator's figure is about 1,000
times too small at 0 C and about 22,000 times at 60 C, because the junctions that carry the current
have no noise at zero bias in the models (design review, the simulator shows the
junction-dominated Rfb as noiseless), so benches inject ``noise_a_rthz`` instead.

.. list-table:: Resistance of the 2/1 pfet_01v8 pair at tt
   :header-rows: 1

   * - wells
     - 0 C
     - 37 C
     - 60 C
   * - middle node
     - 941 TOhm
     - 14.9 TOhm
     - 1.26 TOhm
   * - output end
     - 475 TOhm
     - 7.43 TOhm
     - 0.63 TOhm

Stack tables
------------

The sizer makes channels longer than 20 um from units of L = 20 um in series, and reads such a stack
as one unit of the stack's W/L. Its flicker density then falls with the square of the unit count in
power, as the gate area grows, but its white density is lower than that of the single unit at the
same current, which the device tables cannot show. Each stack table holds nfet_01v8, pfet_01v8 and
pfet_01v8_lvt stacks of 1, 2, 3, 4 and 6 units of W = 5 um times the count, at three currents per
device (gm/ID of about 24, 16 and 10 /V for one 5/20 unit at tt, 37 C) and 0.3 V across the stack.
Every stack gets its own gate voltage, solved in the deck for the wanted current within 0.5 %.
``white_ratio`` is the stack's input-referred white density over that of the single unit, taken
from the thermal contributions of its units at 1 Hz, and ``flicker_ratio`` the same for flicker.
At tt, 37 C the white ratio of nfet_01v8 is about 0.79, 0.72, 0.68 and 0.65 for 2, 3, 4 and 6 units,
and 0.90 to 0.95 for both pfets. ``lookup.stack_white`` interpolates the ratio linearly in log
ID/W and in the unit count, and refuses a current or count outside the table.

Lookup
------

``lookup.load(device, process, temp)`` returns a table, and ``Table.point(l, vds, vsb, ...)``
returns every column at one point given by exactly one of ``vgs``, ``gm_id`` and ``id_w``, with the
VGS used. Along VGS, VDS and VSB the lookup fits monotone cubics (PCHIP), and between lengths it
interpolates linearly in log L. Columns that are positive everywhere are interpolated as
logarithms. A gm/ID is solved on the falling side of the weak-inversion peak. A point outside any
axis, or a gm/ID or ID/W outside the range that the table holds at that L, VDS and VSB, is refused
with an error that names the axis and its range. ``lookup.pseudo_resistor`` returns the row of one
pair, and ``lookup.stack_white`` the white ratio of one stack. A missing file, a garbled or truncated table, an unknown device, corner or temperature, and
any kit other than sky130A fail with a clear error.

Accuracy
--------

At grid points the tests compare each kind of figure with a separate ngspice run of one device:
drain current from the branch within 1 %, gm against a finite difference of the current within 2 %,
fT against gm / (2 pi cgg) from the operating point within 1 % and against the frequency of unit
current gain within 10 %, and the input noise at 1 Hz, 100 Hz and 1 MHz (where the white column
carries most of it) against ``.noise`` of the device alone within 3 %. The pseudo-resistor's resistance agrees with the leakage study's DC sweep within
5 % at tt, 60 C, and one pfet_01v8 point at ss, 0 C runs and agrees with its table.

Between the grid lines the lookup was compared with separate runs at 45 points, 15 of each device in
moderate inversion at tt, 37 C (``doc/table_accuracy.csv``). The largest error of drain current,
gm, fT or noise was 10.4 % for nfet_01v8, 11.3 % for pfet_01v8 and 9.4 % for pfet_01v8_lvt, all at
points that lie off the grid in L, VDS and VSB together. A point off the grid in one axis only stays
within 8.3 %. The errors come mostly from VDS near the edge of saturation and from VSB between
0 V and 0.45 V.

The 100/8 probe devices of the design review at 200 nA, VDS = 0.9 V and tt, 37 C read 0.27, 0.68
and 0.72 uV/rtHz of noise at 1 Hz for pfet_01v8_lvt, nfet_01v8 and pfet_01v8, and 48 nV/rtHz to
68 nV/rtHz of white noise, against the review's corrected 0.28, 0.67 and 0.71 uV/rtHz
(``test_probe_device_noise_matches_the_plan`` holds them within 5 %).

Run time
--------

``make tables`` makes 75 ngspice runs, each in its own folder with one thread, shared among the
cores by a process pool. On commit 48bb325 the 60 device and pseudo-resistor runs printed a wall
time of 80 s on this machine's 8 cores, and on commit daf1908 the 15 stack runs took 32 s. CI
rebuilds the 15 tables of the tt corner with ``make tables-tt``, and ``signoff run`` compares them
with the committed files through a ``[[rebuilt]]`` entry. That rebuild took 71 s on 2 cores
(``taskset -c 0,1``, a clean clone of commit daf1908). ``make study-tables`` wrote the accuracy
figures above on commit 48bb325.
