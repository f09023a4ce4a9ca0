Sizing of the amplifier
=======================

``make size`` (``stagm.sizer``) turns the locked limits in ``signoff/ina.limits.toml`` and the
device tables into the design point ``design/ina.toml``: every device size, every capacitor's unit
count, the operating point at tt, 37 C, 1.8 V and the predictions at each of the 21 corners.
``make netlist`` renders ``netlist/ina.spice`` from it through ``templates/ina.spice.j2``, and
``make proof`` compares the predictions with ngspice. Both files are generated, and CI rebuilds the
design point and the netlist and compares them with the committed ones. Unless a figure names
another run, it comes from the design point of commit 3beb795 and from ``make proof`` on it. The
sizer took about 60 s on one core at commit 37e773f.

This is the second design point with its common-mode loop redesigned, and with that loop's
proportional path and integrator changed again at commit 3beb795 so that the amplifier starts up
from either rail (finding L of the design review). The first design point and the reason it was
replaced are at the end of this chapter.

The circuit
-----------

The netlist draws the architecture's circuit with kit devices only. Devices longer than 20 um are
stacks of units of L = 20 um in series, and wide devices are fingers of 5 um, so that every device
is read from the tables at the finger width that they hold. Every instance carries ``mult`` equal
to its ``m``, because the kit's threshold mismatch falls with the square root of w l mult and
``m`` alone leaves mult at 1 (the design review's finding E).

.. list-table:: Devices at tt, 37 C, 1.8 V
   :header-rows: 1

   * - devices
     - device
     - fingers x W/L (um)
     - current
   * - MP1 to MP4, input and feedback pmos
     - pfet_01v8_lvt, well on vdd
     - 8 x 5 / 8
     - 148 nA
   * - MN1 to MN4, input and feedback nmos
     - nfet_01v8
     - 18 x 5 / 20
     - 140 nA
   * - MPT1, MPT2, pmos tails
     - pfet_01v8
     - 12 x 5 / 2
     - 296 nA
   * - MNT1, MNT2 and MNU1, MNU2, nmos tails and their trims
     - nfet_01v8
     - 11 x 5 / 4 and 2 x 5 / 20
     - 266 nA and 13.1 nA
   * - MP11, MP12 and MN11, MN12, floating class-AB pairs
     - pfet_01v8_lvt in wells on their sources, nfet_01v8
     - 12 x 5 / 1 and 6 x 5 / 2
     - 163 nA and 133 nA
   * - MP13, MP14 and MN13, MN14, outputs
     - pfet_01v8 on quasi-floating gates, nfet_01v8
     - 4 x 5 / 4 and 1 x 5 / 20
     - 105 nA
   * - MPQ and MNQ, replica of the output pmos and its sink
     - pfet_01v8, nfet_01v8
     - 1 x 5 / 4 and one nmos unit
     - 26 nA
   * - MNR1, MNR2, MPRS, replica of the output and floating nmos
     - nfet_01v8, pfet_01v8
     - the output nmos four times in series, one floating finger
     - 25 nA
   * - MNV, MNA with MPV, MPA, replicas of the input nmos for vcm and abp
     - nfet_01v8, pfet_01v8 units
     - 3 x 5 / 20
     - 25 nA each
   * - MNVT, replica of the nmos tail
     - nfet_01v8
     - 3 x 5 / 4
     - 73 nA
   * - MNVA with MPVA, level diode, and MNVB, level follower
     - nfet_01v8
     - 1 x 5 / (6 x 20) and 16 x 5 / 1
     - 25 nA and 23 nA
   * - reference diode MNB and its cascode MNBK, mirror MNB2 and its cascode MNB2K, pmos bias diode MPB
     - nfet_01v8 5 / 4 (MNBK 4 x 5 / 4), pfet_01v8 5 / 2
     - one unit for MNB, four for the others
     - 25 nA per unit
   * - cmfb pair MPC1, MPC1M, MPC2, MPC2M, MPCB1, MPCB2 and its tail MPTC
     - pfet_01v8_lvt, pfet_01v8
     - 16 x 5 / 2 a side, 2 units
     - 1.5 nA per finger, 50 nA in the tail
   * - cmfb mirrors MNCS, MNCX, MNCR, MNCM and MPCD, MPCX
     - nfet_01v8 and pfet_01v8 units
     - diodes of 16 units, outputs of one
     - 1.5 nA and 0.1 nA
   * - correction sinks MNK1, MNK2
     - nfet_01v8
     - 1 x 5 / (6 x 20)
     - 22.5 nA
   * - Rfb, the cmfb sense resistors and the output gate resistors
     - pfet_01v8 diode pairs
     - 0.42 / 1
     - none
   * - reset switches MSP, MSN from the feedback nodes to vcm and MSO between the outputs, the
       preset switches, the cms switches, the rst and rstq inverters
     - pfet_01v8 (nfet_01v8 for MSO and in the inverters)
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
     - 41 and 40
     - 16.7 pF
   * - Cc, each side, output to node A
     - 3
     - 618 fF
   * - Cq, each side, node A to the output pmos gate
     - 6
     - 1.24 pF
   * - Cv, output pmos gate to vdd
     - 0
     - none
   * - cmfb sense, each side
     - 2
     - 412 fF
   * - Ck, vk to vss
     - 0
     - none

The currents are the budget's: 25 nA of reference, a 300 nA pmos tail for each transconductor,
100 nA of output quiescent current on each side and 25 nA in each replica. The nmos tails carry
279 nA each with their trims. The cmfb's correction sinks take what each first-stage node has left
once the proportional fingers' 5.8 nA is added, about 22 nA, and the cmfb's pair draws 50 nA. The
pmos bias diode runs at 100 nA, four units, so that its mismatch against the tails stays well
inside the sinks' current. The vcm generator draws 75 nA and the output pmos replica 25 nA, so the
supply current is 1.13 uA at tt.

The common-mode level
---------------------

vcm is the gate voltage of MNV, a replica of the input nmos at the pair's current density (three
of its 18 fingers at 25 nA), whose source sits on MNVT, a replica of the nmos tail at the tail's
density. The tail replica's VDS is the gate voltage of the long level diode MNVA less that of the
wide follower MNVB, which runs deep in weak inversion. The nmos tails therefore keep that
difference, 0.20 V to 0.24 V over the corners, as their VDS, and it grows with temperature, where
the pmos tails have most room. A second copy of the input nmos replica, MNA, sets the gate of the
floating pmos (abp) to the same level without loading vcm, so node A sits one floating-pmos VSG
above vcm and the input pmos keep the difference of the two pfet_01v8_lvt gate voltages as their
VDS. The sizer picks the floating pmos width for that.

The pmos bias diode MPB is fed from the reference through a cascoded mirror (MNB2 under MNB2K),
because the plain mirror's output conductance moved every pmos unit by 6 % over the supply range,
16 nA to 19 nA per tail in ngspice whatever the tail length (finding F of the design review). With
the cascode the tail current moves by 5.0 nA between 1.62 V and 1.98 V at tt, 0 C
(``tests/test_output_stage.py``), where the sizer predicts 6.1 nA. The sizer takes the shortest pmos
unit of 2, 4 and 8 um whose tail moves by at most 30 % of one correction sink's nominal current
(7.5 nA), and the design point gives the change for every process and temperature (``[supply]``).

MPB and MNB2 have four units each. With one unit each, their mismatch against the tails moved every
pmos tail against every nmos tail by 3.9 % at one standard deviation, about 23 nA on the first
stage's 600 nA, and one sample in 30 at sf, 0 C, 1.62 V left the correction sinks without current.
With four units it is 2.1 %.

The quasi-floating output gates
-------------------------------

MP13 and MP14 take the signal of node A through Cq, and their gates qp and qn take the dc level rq
of the replica MPQ through a pfet_01v8 pseudo-resistor pair and a preset switch driven from
``rstq``. The pair and the switch sit in one n-well on rq, so every junction on the gate is at zero
bias (finding 23). The sizer takes the least Cq that passes at least 0.8 of node A to the gate at
every corner, against the gate's own capacitance, and counts the gate's conductance as that of Rfb
(the pair and the switch junction as a second pair). The high-pass corner of the gate is 0.3 mHz at
0 C and 0.15 Hz at 60 C, far under the band, and the output quiescent current is the replica's
current times four, 102 nA to 106 nA over the corners.

Below that corner the output pmos is a current source, so the common-mode loop and the output
common mode pass through MN13 and MN14 alone. Above it MP13 and MN13 push and pull as a class-AB
pair, and the sizer's loop model counts MP13's gm times the share of node A at its gate.

Below the output pole, near 200 Hz, the output swings by the output stage's gain against the gate,
and MP13's gate-drain capacitance (0.36 fF per 5 um finger, a figure from an ngspice ac run that
``tests/test_output_stage.py`` repeats, since the tables hold only the total gate capacitance)
then draws about as much current as Cq passes. The gate takes 0.47 of node A in band rather than
0.83, and ngspice measures 0.474 at 1 Hz. The sizer uses the in-band share for the dc gain of the
output stage and the other for its gm at the loop's crossing. Cq is still chosen on the share
without the Miller load, so in band the class-AB pair leans on MN13 more than 0.8 would suggest.

The supply reaches the output pmos VSG through the gate capacitance that Cq does not hold, so a
threshold difference between MP13 and MP14 turns supply ripple into a differential current. The
sizer bounds that term: the pmos gm difference times the supply's share of VSG, referred to the
input through the first-stage node admittance, Gm_in and gm_out, with the difference at three
standard deviations of the kit's mismatch model. It takes the shortest output pmos of 1, 2 and
4 um whose bound meets the PSRR row at every corner, and adds Cv only where none does. The bound
leaves out the output nmos, which carry the pmos currents and so cancel most of the term, and the
common-mode loop, which moves the gates with the supply. ngspice with 1 mV in series with MP14's
gate gives 97.8 dB at tt where the bound reads 83.5 dB (the ac bench on a copy of the netlist of
commit 3beb795, as ``tests/test_output_stage.py`` builds it), so the output pmos are 4 x 5/4 um
where 5/1 um would serve (95.1 dB in ngspice on an earlier design point, not repeated). The miss
stays in ``tests/test_output_stage.py`` as a listed expected failure. It is a miss of the
project's own model, not of a specification row, so it has no row of its own on
``signoff/pending``, which holds only the locked rows.

The common-mode loop
--------------------

The circuit and its measured figures are in the ac bench's chapter. The sizer finds each correction
sink's current from the first-stage node's balance: half of both pmos tails' current and the
proportional fingers' current in, half of both nmos tails' current out. It refuses a corner where
that leaves the sinks nothing, and writes the current to the design point (16.5 nA to 28.8 nA over
the corners, 22.5 nA at tt). vk follows as the sinks' gate voltage at that current. The mirrors'
two outputs on vk see different VDS, and the current they leave over shifts the output common mode
by that current over the integrator's transconductance (0.2 mV at tt).

The sizer's loop model injects the error times the proportional path's transconductance (half the gm
of the fingers into one node B) plus the integrator's (one finger's gm over the mirror's division,
times the sink's gm, over vk's capacitance and conductance) into node B, passes it through the
differential loop's first-stage and output-stage model, and closes the feedback pair's positive loop
through the feedback nodes' divider of Rfb and Cfb against the pair's gates. It reads the loop gain
as the ac bench does. Ck is the least number of units that keeps 65 degrees in this model at every
corner. With four proportional fingers and a division of 16 the model keeps 65.9 degrees without it,
so Ck has no units and vk's capacitance is the sinks' gates, 5.9 pF. The model reads 65.9 degrees to
68.1 degrees and 11.6 kHz to 14.9 kHz, and ngspice 59.0 degrees to 64.5 degrees and 11.4 kHz to 14.2
kHz (``signoff sim signoff/ina.toml ac --schematic --samples 0`` at commit 3beb795). The model is
2.0 degrees to 4.2 degrees optimistic at 0 C and 6.5 degrees to 8.7 degrees at 60 C (8.7 degrees at
fs, 60 C, 1.62 V), and the 65 degrees leave room for that and for mismatch. The sizer also refuses a
dc transconductance under ten times the positive loop's (it is 1450 to 2400 times), and correction
noise over the 0.5 uVrms budget line at any corner.

The trim beside each nmos tail is two 5/20 um fingers on the unit's gate, which carry about half a
unit, so each sink carries somewhat less than one unit beside the proportional fingers' current.
More current would add shot noise beyond the cmfb's budget line, and less would leave the sinks
without range in mismatch samples where the pmos tails' mirror error against the nmos tails reaches
10 nA. A single 5/8 um finger carries a little more; with it, and mirrors dividing by 32, the worst
CMRR of 30 samples at tt was 73.7 dB, against 76.9 dB with one 5/20 finger.

The share of fingers in the proportional path also sets how much current the loop can push into
each node B while the pair is driven hard, and the mirrors' division sets how fast vk runs away
meanwhile. With two fingers and a division of 8 the proportional path pushed at most 6 nA into a
node, and after power-up the integrator's excess over it kept the outputs swinging between the
rails every few milliseconds. Four fingers (12.5 nA at most) still swung at 60 C, 1.98 V, and a
division of 16 settles at every corner (finding L of the design review, chapter The start-up
bench). A division of 32 also settled, but lowers the common-mode loop gain at 60 Hz, and with one
5/20 trim finger the worst CMRR of 30 samples at tt fell from 82.1 dB to 76.9 dB.

Overload
--------

The overload bench's chapter gives the two mechanisms that kept the design of commit e17079e from
recovering after an overload, and what the bench measures. The sizer draws the repair with fixed
sizes and checks the common-mode loop's large-signal condition.

Each output drives a well follower: an nfet_01v8 pair of four 5/4 um fingers on a 5/8 um tail from
the reference (15.6 nA to 16.1 nA over the corners), with a mirror of pfet_01v8_lvt, two 5/20 um
units in series and two fingers a side, whose range reaches within 0.1 V of vdd. The wells of that
side's Rfb pair, its rst switch, its sense pair and its sense reset switch sit on the follower's
output, so their junctions see the output's level as they did with the wells on the output. Beside
the pair device on the output sit two weak devices, four 5/20 um units in series with 1/80 of its
W/L, one on vcm and one on the other side's well, so the well stops about 0.16 V below vcm or below
the other output, whichever is higher. At balance the weak devices add 1/40 to the output side,
which lifts the well about 1 mV above the output; two more on the well's side would cancel it, but a
diode-connected stack of units on the well made the start-up bench's ramp from 0 V some forty times
slower at sf, 60 C, 1.62 V. The other side's well stands for its output, because the weak devices'
gates on the outputs lowered the common-mode loop's margin by about 4 degrees, and the pair's fingers
are 5/4 um for the same reason. The model adds the pair device's gate capacitance to
the output's load. The sense network's reset switches are 0.42/1 um, because at vgs = 0, which an
output at vdd gives them, a 0.42/0.15 um switch leaks enough to charge cms.

Each integrator mirror's output sits on a limit device, a copy of the other side's mirror current
four times wider (MPCY above MPCX, MNCW below MNCM, with MNCY and MPCR copying the reference side).
Near balance the mirror output sets the current and the limit sits at a few millivolts of VDS. Once
the pair is steered so far that one side carries less than a quarter of the other's, that side's
copy sets both, and vk holds instead of winding up. ``rst`` closes a 0.42/1 um switch across each
limit, so that power-up and the blanking reset bring vk to its working level from any start. The
sizer solves each limit's VDS with the weak-inversion law, because the tables' VDS axis starts at
50 mV, and finds the integrator's gain with the limits at 0.49 to 0.51 of its gain without them,
which moves the model's integrator zero to 140 Hz to 260 Hz.

The large-signal check holds the loop 0.3 V off balance for 3 ms with ``rst`` low, three times the
specification's overloads. The starved side's mirror devices then sit at a gate voltage near zero,
where each carries at least its off-current, and the limit passes three times that into vk. Over the
hold that current must move the correction sink, at three sigma above its working current, by less
than the proportional fingers' swing at three sigma below theirs. The sizer writes the margin, the
longest hold at which it stays positive and the hold without the limits to the design point. The
holds are 4.1 ms (sf, 60 C, 1.98 V) to 0.35 s with the limits and 0.15 ms to 0.23 ms without them,
and the least margin is 1.41 nA. The leak is 0.09 pA to 10.2 pA. At 60 C the off-currents set the
hold, and the ratio of four trades it against the integrator's gain: a ratio of two kept 12 ms at
every corner, but only a quarter of the gain, and the worst CMRR of 30 samples at tt fell to
71.0 dB (``signoff run`` on the working tree with that ratio, which was not committed). ``benches/rail_hold.sp`` holds cms 0.3 V off vcm in ngspice and reads the leak and the
swing, which ``tests/test_large_signal.py`` compares with the sizer's at tt without mismatch.

Headroom
--------

The sizer checks the five conditions of the architecture at all 21 corners with body effect, and the
feedback pair's tail and devices with their gates at the output common mode moved by 25 mV either
way, the cmfb's offset over mismatch (three times the 8.3 mV standard deviation of the output common
mode over the 30 samples of the ac bench at tt, commit 37e773f, which is 8.5 mV at commit 3beb795).
Every VDS must be at least 0.15 V, and the sizer refuses less with the condition, the corner and the
shortfall. The search keeps 25 mV more in its quick model. Among the pairs that keep it and meet the
noise budget it takes the least pair area, and then the floating pmos that leaves the largest least
VDS.

.. list-table:: Least VDS of each condition over the 21 corners, sizer and ngspice (schematic, no mismatch)
   :header-rows: 1

   * - condition
     - sizer
     - ngspice
     - corner of the least
   * - pmos tail
     - 0.258 V
     - 0.253 V
     - sf, 0 C, 1.62 V
   * - input pmos
     - 0.206 V
     - 0.203 V
     - sf, 0 C, 1.62 V
   * - floating pair
     - 0.222 V
     - 0.227 V
     - fs, 60 C
   * - input nmos
     - 0.272 V
     - 0.264 V
     - sf, 60 C
   * - nmos tail
     - 0.200 V
     - 0.202 V
     - fs, 0 C, 1.62 V
   * - feedback nmos tail, output common mode 25 mV low
     - 0.175 V
     - (0.202 V without the shift)
     - fs, 0 C, 1.62 V
   * - cmfb devices that carry its signal
     - 0.328 V
     - 0.334 V
     - fs, 60 C, 1.62 V

The ngspice column comes from ``signoff sim signoff/ina.toml headroom --schematic --samples 0`` at
commit 3beb795. ``benches/headroom.sp`` finds the ac bench's working state at every corner and
prints the VDS of every device of the stack and of the cmfb's tail, pair fingers, mirror outputs
and sinks. Every device of the bias and replica branches keeps at least 0.198 V in the sizer's
model.

Noise
-----

At tt each transconductor gives 1.90 uVrms, Rfb 0.23 uVrms and the cmfb's correction 0.43 uVrms from
1 Hz to 350 Hz, 2.73 uVrms in all. The nmos of the pairs carries most of it. The flicker corner of
the input pair is 63.5 Hz against the target of 1 Hz, which stays on the pending list. With the
input quad at a quarter of its area the sizer predicts 2.94 uVrms to 3.40 uVrms, inside the 4 uVrms
row, so the planted fault of the quarter-area quad will not fail that row (finding 8) and stands as
a listed miss. The expected NEF is 5.8 at tt, against the stretch row's 3 (finding 11).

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
     - 40.01 dB (ff, 60 C, 1.98 V) and 40.07 dB (ff, 0 C, 1.62 V)
     - 40.03 dB
   * - noise_uvrms
     - at most 4 uVrms
     - 2.99 uVrms (fs, 60 C, 1.62 V)
     - 2.73 uVrms
   * - idd_ua
     - at most 2 uA
     - 1.13 uA (ff, 60 C, 1.98 V)
     - 1.13 uA
   * - bw_hz
     - at least 350 Hz
     - 21.4 kHz (ff, 60 C, 1.62 V)
     - 22.7 kHz
   * - cm_loop_pm_deg
     - at least 45 degrees
     - 65.9 degrees (sf, 0 C, 1.98 V)
     - 66.9 degrees
   * - phase_margin_deg (stretch)
     - at least 45 degrees
     - 66.1 degrees (sf, 0 C, 1.62 V)
     - 66.4 degrees
   * - nef (stretch)
     - at most 3
     - 6.14 (fs, 0 C, 1.62 V)
     - 5.8

The loop gain at 20 Hz is between 48.4 dB and 51.4 dB and the open-loop gain at 20 Hz between
88.5 dB and 91.5 dB. The high-pass corner of Rfb and Cfb stays below 0.56 Hz at every corner. The
tails' output conductance acting on 0.5 mV of pair offset (the second review, case 2) leaves at
least 82.2 dB of CMRR (sf, 0 C, 1.62 V), and the sizer refuses less than the cold CMRR row's 70 dB
plus 6 dB.

Prediction check
----------------

``make proof`` runs the rendered netlist at tt, 37 C, 1.8 V with the inputs and vocm copied from the
block's vcm, ibias fed from vdd, gmin of 1e-15 and 5 pF on each output, in three ngspice runs. The
first holds fbp and fbn with voltage sources at a level iterated to the output common mode, the
second holds every device alone at the terminal voltages of that point and measures gm and the
gate-referred noise at 1 Hz and 100 Hz, and the third runs the whole amplifier free from that point
for gain, loop gain, bandwidth, phase margin, supply current and input-referred noise. Every figure
must agree with the design point within 20 %. A miss fails unless ``signoff/pending`` lists it as
``stagm:proof:ina:DEVICE:FIGURE``, and a listed miss that holds fails too.

On commit 3beb795 all 340 figures agreed. The largest errors were 9.5 % for a drain current (MNK1
and MNK2, the correction sinks), 17.3 % for gm (the six-unit stack of a correction sink), 1.0 % for
VGS (MPC1 and MPC1M), 3.3 % for VDS (MNT2 and MNU2) and 8.5 % for a noise density (MPCX and MNCM at
100 Hz). For the amplifier the gain agreed within 0.1 %, the loop gain at 20 Hz within 13.4 %, the
bandwidth within 18.6 % (22.7 kHz against 19.1 kHz), the phase margin within 2.5 degrees (66.4
degrees against 68.9 degrees), the integrated noise of the devices within 1.9 % and the output
common mode within 10 mV. At commit 37e773f, without the output pmos gate's Miller load, the loop
gain at 20 Hz read 31 % high, because ngspice's output stage gives 397 where a share of 0.83 gives
472; the second design point's check had hidden that behind a first stage that ngspice gave more
gain than its model.

Further figures are compared with separate ngspice decks in ``tests/test_output_stage.py``: the
share of node A at the output pmos gate (0.832), the output pmos's gate-drain capacitance, the
gate's high-pass corner at 37 C and 60 C, the pmos tail's change over the supply, and the output
pmos PSRR term, whose bound holds and whose value misses as described above. ``tests/test_cmfb.py``
compares the common-mode loop's crossing and margin, and the correction sinks' current, with the
ac bench at tt.

The first design point
----------------------

The first design point drove both output gates straight from nodes A and B, held vcm at vdd/2 from
outside and used input pairs near W/L of one. Its input and feedback pmos kept only 0.11 V to 0.14 V
of VDS at fs and sf, 60 C, 1.98 V, and the nmos tails 13 mV beyond 3 kT/q at fs, 0 C, 1.62 V. Over
30 samples the ac bench measured 47.6 dB of CMRR and 35.8 dB of PSRR at fs, 60 C, 1.98 V, and 10 of
90 cold samples found no working operating point (``signoff run`` at commit 4b9c5ad). Those
figures were taken with ``m`` alone on every instance, so each multi-finger device drew the
mismatch of one finger, which overstated them. The architecture's Headroom section explains the
change to the present circuit.

Open items
----------

- The flicker corner (63.5 Hz) misses the 1 Hz target (``stagm:sizer:flicker_corner_hz``).
- The sizer's common-mode loop model is up to 8.7 degrees optimistic at 60 C, and Cq is chosen on
  the output gate's share without its Miller load.
- The output pmos PSRR term is a bound 14 dB under ngspice (the expected failure
  ``test_output_pmos_psrr_term_agrees_with_a_second_simulation``).
- With ``rst`` low, a large common-mode excursion can still start a swing of the outputs between
  the rails that lasts (finding M of the design review). Reset is the way out, and the start-up
  bench covers power-up (chapter The start-up bench).
- The cells ``ina_quad_p`` and ``ina_mim_array`` still have the provisional sizes of
  ``design/ina_cells.toml``, not those of the design point.
