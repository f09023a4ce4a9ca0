Design review
=============

The findings on the first plan of ``ina`` and ``por`` concern ordinary operation, limits and mode
changes, and the budgets. The table below holds each finding with the case that fails, its
severity, the fix taken (or the reason for none) and the test or run that shows the fix holds. A
cover that does not exist yet names the part of the work that adds it, and the finding keeps its
row on ``signoff/pending`` until then. A second review of the plan added three cases, listed after
the first twelve, then come the later findings of the plan's review that the ac bench covers, the
findings of the ac bench itself, the review of the second architecture (findings 20 to 23), the
findings of the second design point, those of the common-mode loop's redesign and of the
start-up, pulse and loop-probe benches, and the review of the overload and layout plan (findings
24 to 28) with the findings of the overload repair.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 28 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With summing cascodes the first-stage stack needs about 1.07 V where 0.98 V is available at
       tt, 37 C, 1.8 V, and no output-device size serves both ss, 0 C, 1.62 V and ff, 60 C, 1.98 V.
     - blocks sign-off
     - No summing cascodes. Every device of the stack keeps at least 3 kT/q of VDS at all 21
       corners, with body effect. The sizer writes each of the five headroom margins in volts and
       predicts the open-loop gain at 20 Hz at every corner. A supply-independent common mode is
       the named fallback.
     - The sizer's headroom check, which ``test_each_condition_just_past_its_limit_is_refused``
       holds to each of the five conditions. The first design point kept only 3 kT/q plus 13 mV on
       its nmos tails and 0.11 V to 0.14 V on its pmos pairs at the hot corners, so the architecture
       moved the output pmos onto quasi-floating gates and made vcm a replica level, and the rule
       became 0.15 V. The second design point keeps at least 0.18 V on every device of the stack in
       the sizer and 0.188 V in ngspice (``benches/headroom.sp``), with the loop gain at 20 Hz
       predicted between 50.0 dB and 53.1 dB, and meets the gain row at all 21 corners on the
       schematic (39.93 dB to 40.00 dB).
   * - 2
     - Without a source-to-bulk axis the tables give MN1 0.409 V of VGS where the circuit needs
       0.503 V, and MP1 0.370 V against 0.474 V.
     - weakens a result
     - A VSB axis of 0 V to 0.9 V in every device table, and VGS in the 20 % prediction check.
     - The tables hold the axis (0, 0.45 and 0.9 V), and ``tests/test_lookup.py`` refuses a point
       just outside it. ``make proof`` compares the VGS and VDS of every device with ngspice; the
       largest errors on commit 7f50f95 were 0.5 % and 2.2 % (MN1, MNC2).
   * - 3
     - A pfet_01v8 diode pair simulates as 1.57 TOhm instead of 7.3 TOhm under the default gmin of
       1e-12 S, which is also noiseless. A pfet_01v8_lvt pair moves the high-pass pole into the band
       at ff, 60 C.
     - misses rows
     - Rfb of pfet_01v8, with its wells on the output end of each pair in the design point (the
       sizing chapter gives the reason). gmin = 1e-15 in ``signoff``'s options
       (``signoff/ina.toml``) and in every deck of the project. A pseudo-resistor table at every
       corner, and the ac bench prints the feedback-node level and the lower -3 dB frequency.
     - The pseudo-resistor tables at every corner, built with drawn junctions, and
       ``test_pseudo_resistor_agrees_with_a_dc_sweep``, which compares the table with the leakage
       study's DC sweep at tt, 60 C. The leakage study below reopens the 7 TOhm figure itself
       (second review, case 3).
   * - 4
     - The delta-VBE core of ``por`` regulates only above about 1.27 V (tt) to 1.40 V (ss, 0 C), so
       on a slow ramp reset is released near 1.0 V, and a dip to 1.2 V is missed.
     - misses stretch rows
     - Release gated by a reference-ready signal from the PTAT current, a pull-down that holds
       ``rst_n`` low until then, pfet_01v8_lvt core mirrors, and the trip point in the upper part
       of its window.
     - release_v, fast_release_v and dip_caught at all 21 corners, with the supply monitor
       (pending ``stagm:por:*``).
   * - 5
     - ``signoff`` simulates the flat extracted cell, so a series probe cannot be inserted in the
       loop.
     - minor
     - The short form reads T = v(fb) / (v(in) - v(fb)) from the closed-loop ac run, with fbp and
       fbn labelled in the top cell. A probe in a copy of the rendered netlist is compared with it
       once.
     - ``make loop-probe`` (chapter The loop probe) cuts a copy of the rendered netlist at the
       feedback pair's gates and reads T by Tian's method: 12.27 kHz and 68.6 degrees at tt, 37 C,
       1.8 V at commit 3beb795, against 12.45 kHz and 68.9 degrees from the ac bench's reading,
       and T / (1 + T) gives bw_hz within 0.1 %. ``tests/test_loop_probe.py`` holds the margin to
       2 degrees and the crossing to 5 %, and checks the probe against a stand-in's analytic loop.
   * - 6
     - hpf_low_hz and hpf_high_hz name a filter and a bench that the first releases do not build.
     - minor
     - The bench comes with the filter. ``signoff`` prints both stretch rows as not measured, as
       ``signoff run signoff/ina.toml`` shows on this commit.
     - The pending row ``stagm:hpf``, which blocks a release while it stands.
   * - 7
     - Without mismatch the corner PSRR measures only layout asymmetry, and no run combines the
       tight corners with mismatch.
     - weakens a result
     - The locked rows cmrr_corners_db and psrr_corners_db, 30 samples at fs and sf, 60 C, 1.98 V.
       The datasheet labels a mismatch-free corner figure as such.
     - cmrr_corners_db and psrr_corners_db on the schematic. The first design point missed them
       (47.6 dB and 35.8 dB at fs, 60 C, 1.98 V); the second meets them with 84.6 dB and 87.3 dB
       over 60 samples. The extracted items wait for the layout.
   * - 8
     - With 100/8 pair devices the input quad at a quarter of its area gives 3.53 uVrms to
       3.89 uVrms at tt, inside the 4 uVrms row, so the planted fault may not be caught.
     - may not be caught
     - The sizer predicts the faulted noise at every corner. The fault stays, and if it does not
       fail the row it is listed as a miss. The design is not made noisier to catch it.
     - The sizer predicts 2.67 uVrms to 3.12 uVrms with the quad at a quarter of its area, so the
       fault will not fail the 4 uVrms row and stands as a listed miss once it is written (pending
       ``stagm:fault:input_quad_quarter_area``).
   * - 9
     - The first probe copied the reference diode's noise onto the gate, so every flicker density
       was 1.4 times too high.
     - weakens a result
     - Densities of 0.28, 0.67 and 0.71 uV/rtHz at 1 Hz for pfet_01v8_lvt, nfet_01v8 and pfet_01v8
       at 100/8 and 200 nA, measured with nothing else on the gate.
     - ``test_table_point_agrees_with_a_separate_run`` compares the tables' noise at 1 Hz, 100 Hz
       and 1 MHz with ``.noise`` of one device alone, for each device. The tables give 0.27, 0.68 and
       0.72 uV/rtHz for the three probe devices (``test_probe_device_noise_matches_the_plan``).
   * - 10
     - Separate decks for every measurement come to about 243 ngspice runs, 58 to 65 minutes on
       2 cores.
     - blocks sign-off
     - One small-signal deck for the short forms, one supply deck for the monitor, fault builds
       that remake only what the patch touches, and unit tests beside ``signoff``. About 196 runs.
     - The CI time in each closing note.
   * - 11
     - NEF of at most 3 needs about 1.47 uVrms at 1.05 uA, while the white noise of the two
       current-reused pairs alone gives an NEF of 3.74.
     - stretch row
     - None for this design, which expects an NEF of 6 to 7. A low-power variant may aim at it.
     - The nef row prints it as a known miss: 5.54 at tt (the sizer predicts 5.56) and 5.50 to
       6.03 over the corners.
   * - 12
     - pfet_01v8 at 0.42/20 and 1/10 and nfet_01v8 at 0.42/20 stop ngspice at ss with "Pclm is not
       positive".
     - minor
     - nfet_01v8 and pfet_01v8 wider than 1.1 um wherever L is 8 um or more, and table sweeps
       inside those geometries.
     - The cell descriptions refuse such a pfet_01v8 quad (``test_long_narrow_pfet_refused``), the
       table code refuses such a geometry (``test_narrow_long_devices_are_refused``), and
       ``test_long_pfet_point_runs_at_ss`` runs a pfet_01v8 table point at ss, 0 C.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - no.
     - case
     - status
     - rule or fix
     - on the pending list
   * - 1
     - At power-up both outputs and both feedback nodes sit at 0 V. MN3 and MN4 are then off while
       the PMOS tails push 600 nA into the first stage against Gm_in's 300 nA NMOS tail, so nodes A
       and B rise and hold the outputs at vss. The ac and pulse benches start from a solved
       operating point and cannot see it. It holds for the plan, found by reading; the amplifier is
       not built, so nothing was simulated.
     - built; met on the schematic
     - While ``rst`` is high, pfet_01v8 switches in the Rfb well tie fbp and fbn to vcm, an
       nfet_01v8 switch ties the outputs to each other, and switches across the sense
       pseudo-resistors tie cms to the outputs; ``rstq`` presets the output gates. The supply
       monitor releases ``rst`` 30 ms after its own release and ``rstq`` 10 ms after that. With
       ``rst`` low the rail state at vdd remains a dc solution, so the reset is the way out of it.
       The start-up bench (chapter The start-up bench) ramps the supply from 0 V in 10 us and
       10 ms with fbp, fbn, outp and outn held at either rail until the ramp ends, and releases
       at 1.40 V and 1.61 V: startup_gain_db reads 39.999 dB to 40.066 dB and startup_settle_ms
       5.9 ms to 11.8 ms in every case at every corner (``signoff run`` at commit 3beb795).
     - ``ina:spec:startup_gain_db`` waits for the layout.
   * - 2
     - Mismatch runs only at tt and at fs and sf, 60 C, 1.98 V, while the tails are tightest at
       0 C and 1.62 V. A weak-inversion tail with 71 mV of VDS changes its current by about 2.2 per
       volt of common mode, and 0.5 mV of pair offset then gives about 65 dB of CMRR against the
       70 dB row. It holds for the plan, found by reading; not simulated, because the amplifier is
       not built.
     - not built yet
     - 30-sample CMRR and PSRR rows at 70 dB at ss, sf and fs, 0 C, 1.62 V, now locked as
       cmrr_cold_db and psrr_cold_db. The sizer budgets tail output conductance times 0.5 mV of
       pair offset at every corner and refuses less than 76 dB; the design point leaves 76.3 dB at
       sf, 0 C, 1.62 V (``test_tail_budget_by_hand``, ``test_tail_budget_just_past_its_limit``).
       The first design point measured 67.7 dB there and lost 10 of 90 samples. The second keeps
       its nmos tails at a replica VDS of 0.2 V, feeds the pmos bias through a cascoded mirror and
       gives the mismatch model its fingers (findings E and F), and meets both rows with every
       sample: 76.5 dB of CMRR and 81.3 dB of PSRR, and the tails leave at least 82.0 dB in the
       sizer's budget.
     - met on the schematic; ``ina:spec:cmrr_cold_db`` and ``ina:spec:psrr_cold_db`` wait for the
       layout.
   * - 3
     - The plan holds the pfet_01v8 pair near 7 TOhm from ss, 0 C to ff, 60 C. The leakage study
       shows that this figure comes from instances without junction area: BSIM4 then takes a fixed
       saturation current of about 1e-14 A for each junction, which does not follow temperature.
       With the junctions as Magic draws them the pair falls from about 880 TOhm at 0 C to 15 TOhm
       at 37 C and 1.26 TOhm at 60 C, at every process corner. At 60 C and Cfb = 150 fF the
       high-pass pole is then 0.84 Hz, above the 0.27 Hz that the Rfb noise budget allows. The
       extracted netlist carries drawn junctions, so the misses appear after extraction. It holds.
     - fixed in the sizing; the row is open
     - Schematics and tables give every device its drawn junction areas, and the pseudo-resistor
       tables are built with them. The sizer takes Rfb from those tables at every corner and sizes
       Ct for its noise at the hottest one (41 pF for 1.0 uVrms at fs, 60 C), and the high-pass
       corner stays below 0.56 Hz at every corner. No temperature-tracking bias is needed.
     - Fixed on the schematic: with the injected Rfb noise the row reads 2.49 uVrms to 2.93 uVrms
       (``tests/test_rfb_injection.py``). ``ina:spec:noise_uvrms`` waits for the layout.

Later findings of the plan's review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - fix
     - covered by
   * - 13
     - The plan's flat 7 TOhm of Rfb held only for instances without junction areas.
     - Drawn junctions on every instance, and Rfb and Ct sized together at the hottest corner.
     - The noise row at all 21 corners with the injected Rfb term (2.49 uVrms to 2.93 uVrms on the
       schematic), and the lower -3 dB frequency of 0.47 Hz to 0.51 Hz at 60 C.
   * - 14
     - A floating n-well of Rfb leaks to the substrate through a diode no simulation contains.
     - Both wells of Rfb and the reset switches are on the outputs, so no well floats.
     - The ac bench's vfb_v against vout_cm_v: within 0.1 mV at every corner.
   * - 15
     - A preset that ties the feedback nodes to the outputs keeps the rail latch.
     - The feedback nodes are tied to vcm while ``rst`` is high, never to the outputs.
     - startup_gain_db from both rails at all 21 corners (the start-up bench, commit 3beb795).
   * - 16
     - An nfet switch on a feedback node leaks into the substrate through Rfb.
     - pfet_01v8 switches in the Rfb well.
     - The same vfb_v against vout_cm_v at 0 C and 60 C.
   * - 17
     - Reset ends while the supply still rises, and the feedback nodes are left below vcm.
     - ``rst`` falls 30 ms after the supply monitor's release, beyond the rest of a 10 ms ramp
       (2.93 ms at most) and the common-mode loop's recovery from a rail. The chapter The start-up
       bench, section Reset, names the supply ramps that these delays serve.
     - startup_gain_db and startup_settle_ms on both ramps. With the delay cut to 0.2 ms, a copy
       of the bench left the feedback nodes near 0.1 V after a 10 ms ramp from vss at tt, 37 C,
       1.8 V, and the tone read 46.5 dB (the start-up bench's chapter, commit 3beb795).
   * - 18
     - ``.noise`` shows the junction-dominated Rfb as noiseless.
     - The ac bench injects sqrt(4kT G) at each feedback node, G from the pseudo-resistor table of
       the connection drawn.
     - ``tests/test_rfb_injection.py``: the noise power steps by a ratio of 1.99 when G doubles, and
       the term (0.236 uVrms at tt) is the sizer's 0.236 uVrms.
   * - 19
     - Wells on the output side halve Rfb and rectify the signal.
     - Wells on the output side stay, with the halved Rfb in the table, the noise sizing and the
       pole check; the buffered middle-node well was not taken (the sizing chapter gives the
       reason).
     - The noise row, and the pulse bench (chapter The pulse bench): over two 5 mV pulses the
       feedback nodes' common level holds, because Cfb equals the sense capacitor whose
       pseudo-resistors rectify the same swing. The output common mode rises by 0.04 mV to 5.0 mV
       (5.2 mV to 7.9 mV in steady pulsing, by hand), and peak_error_pct reads -3.24 % to +0.70 %
       (``signoff run`` at commit 3beb795). Findings N and O follow from it.

Findings of the ac bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - no.
     - failing case
     - status
     - covered by
   * - A
     - The common-mode loop is unstable at every corner: -25.7 degrees to -16.7 degrees at a
       crossing of 64 kHz to 75 kHz on the first design point, and a 10 mV step of vcm at tt gave a
       lasting oscillation of the output common mode from 0.62 V to 1.06 V (``benches/cm_step.sp``).
       The second design point kept that CMFB, with -23.5 degrees to -18.4 degrees.
     - fixed on the schematic: the CMFB injects its correction at nodes B, a proportional path of
       pair fingers and an integrator on vk that drives correction sinks (the ac bench's chapter,
       the common-mode loop)
     - cm_loop_pm_deg: 59.7 degrees to 65.2 degrees at the 21 corners and 55.2 degrees at worst
       over the 180 mismatch samples (``signoff run`` at commit 37e773f); the cm_step bench settles
       within 0.1 mV in 0.57 ms at worst; ``tests/test_cmfb.py`` against a hand calculation. The
       extracted item waits for the layout (``ina:spec:cm_loop_pm_deg``).
   * - B
     - signoff runs ngspice with ``ngbehavior=hsa``, in which every analysis and every point of a dc
       sweep solves its operating point afresh from the nodesets, so a sweep cannot follow the
       working state, and fixed nodesets lost 18 of 30 samples at sf, 0 C, 1.62 V on a draft of the
       second design point.
     - handled in the bench
     - The bench finds the state with aids that carry no current at it: a common-mode servo on the
       feedback nodes, the feedback nodes' difference and cms tied to the outputs' as their
       pseudo-resistors do at dc, and a conductance on vk stepped down to zero. It copies 29 nets
       into the nodesets after each step and turns every aid off before it measures. A servo on the
       feedback nodes alone lost the five 0 C, 1.98 V corners with the new CMFB. None of the 201
       runs of ``signoff run`` at commit 37e773f was void, and
       ``test_lost_working_state_voids_the_run`` shows a lost state voids the run (the ac bench's
       chapter, operating point).
   * - C
     - The sensed common mode cms has its dc level only through the CMFB pseudo-resistors, so a
       transient that starts with cms away from the outputs drives them to a rail.
     - built in the netlist: while ``rst`` is high, a switch across each sense pseudo-resistor
       pair ties cms to the outputs; not benched yet
     - ``stagm:bench:tran:startup``.
   * - D
     - The sizer's two-pole model read 16.4 kHz and 76.4 degrees at fs, 60 C, 1.98 V on the first
       design point, where the ac bench measured 6.0 kHz and 86.5 degrees, because the tables' three
       VDS points do not follow the pmos pairs' output conductance near the edge of saturation.
     - handled; the second design point keeps every pair device at 0.19 V or more, and the sizer
       reads 22.1 kHz to 25.7 kHz against 17.9 kHz to 22.2 kHz on the bench
     - ``make proof``: bandwidth within 18.1 % and phase margin within 2.8 degrees at tt.

Review of the second architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - status and fix
     - covered by
   * - 20
     - With cms tied to vcm during reset the first stage runs to a rail and the output stage pushes
       several microamperes into the high-impedance vcm.
     - built in the netlist: ``rst`` closes a pfet_01v8 switch across each sense pseudo-resistor
       pair, in the output's well, so cms follows the outputs and the loop stays closed. The
       outputs are shorted to each other rather than tied to vcm (finding J), so vcm feeds only
       the feedback nodes' gates.
     - the start-up bench's vcm_drawn_na, vcm_excursion_mv and vcm_release_error_mv at every
       corner; vcm is within 0.32 mV of its final level when ``rst`` falls (commit 3beb795).
   * - 21
     - Cq stores node A's reset level, and the output pmos gate recovers only through its
       pseudo-resistor, over minutes at 0 C.
     - built in the netlist: ``rstq`` drives the preset switches from each gate to rq through its
       own inverter, apart from ``rst``, and falls 10 ms after it
     - the start-up bench's start_qp_offset_mv, start_qn_offset_mv and start_mp13_na at every
       corner: each output gate within 0.61 mV of rq and MP13 at 101.7 nA to 108.4 nA (commit
       3beb795).
   * - 22
     - The headroom check put the feedback pair at vcm, and the supply moved the pmos tails.
     - fixed in the sizer: the feedback pair's tail and devices are checked with the output common
       mode 25 mV either way of the sizer's level, three times the output common mode's standard
       deviation over 30 samples (8.3 mV at commit 37e773f); the pmos bias mirror is cascoded, which
       cut the tail's change over the supply from 16 nA to 19 nA to 5.0 nA (finding F); the
       integrator gives the CMFB a dc transconductance 1700 to 2700 times its crossing's need and
       the positive loop's. The cms switches and the sense pseudo-resistors sit in the outputs'
       wells, whose dc level is the output common mode.
     - ``test_each_feedback_pair_condition_counts_the_cmfb_offset`` (a case just past each limit);
       least VDS 0.176 V in the sizer with the shift; the tail's change in
       ``test_tail_change_over_the_supply_agrees_with_a_second_simulation``; the cold mismatch rows
       with no void run in 90 samples.
   * - 23
     - The quasi-floating gate set the output current open loop through a node that leaks.
     - fixed in the netlist: each gate's pseudo-resistor pair and preset switch share one n-well on
       rq, and the design point states the connection
     - ``test_quasi_floating_gates_sit_in_wells_on_the_replica_level``; the ac bench's qp_offset_mv,
       qn_offset_mv and mp13_na: within 0.12 mV of rq at 0 C and 0.5 uV at 60 C, MP13 at 101.7 nA to
       108.5 nA at every corner, and idd_ua of 1.08 uA to 1.11 uA.

Findings of the second design point
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - no.
     - failing case
     - status
     - covered by
   * - E
     - The kit's threshold mismatch falls with the square root of w l mult, and the netlist gave
       each instance ``m`` alone, so every multi-finger device drew one finger's spread. On a draft
       of the second design point the cold CMRR read 64.9 dB and the offset's standard deviation
       1.31 mV, against 74.4 dB and 0.46 mV with ``mult``. The first design point's mismatch figures
       were taken the same way. The kit's xschem symbols also pass ``m`` alone.
     - fixed: every instance carries ``mult`` equal to ``m``; the extracted netlist must do the same
       when the amplifier is laid out
     - ``test_every_device_gives_its_fingers_to_the_mismatch_model``.
   * - F
     - The mirror that feeds the pmos bias diode moved every pmos unit by about 6 % over the supply
       range through its own output conductance, 16 nA to 19 nA per tail in ngspice for tails of
       2 um to 8 um.
     - fixed: the mirror is cascoded from a stacked reference diode
     - ``test_tail_change_over_the_supply_agrees_with_a_second_simulation``: 5.0 nA at tt, 0 C, where
       the sizer predicts 6.1 nA.
   * - G
     - The sizer's bound on the output pmos PSRR term reads 83.7 dB for 1 mV between MP13 and MP14
       at tt, where ngspice gives 99.3 dB, because the output nmos cancel most of the term and the
       common-mode loop moves the gates with the supply. A model with the cancellation read 15 dB
       too high for 5/1 um devices, because the rest depends on both halves' operating points.
     - open; the bound is kept because it errs on the safe side, and it sizes the output pmos at
       4 x 5/4 um where 5/1 um would serve
     - ``test_output_pmos_psrr_bound_holds``, and the listed miss
       ``test_output_pmos_psrr_term_agrees_with_a_second_simulation``, an expected failure.

Findings of the common-mode loop's redesign and the transient benches
---------------------------------------------------------------------

The architecture's common-mode loop paragraph asks for pfet_01v8 correction sources from vdd into
nodes A, long and in strong inversion, carrying about a tenth of the stage current. The design
injects at nodes B instead, with nfet_01v8 sinks of six 5/20 um units in series, because the error
amplifier's pmos pair can drive a sink's gate to either rail but cannot bring a pfet's gate near
vdd less its VSG at 1.98 V, and because sinks at B remove the rail state at vss. The tables end at
six units of 5 um width, so the sinks stay in moderate inversion; their noise, mostly the shot
noise of their current, is 0.39 uVrms to 0.49 uVrms, inside the 0.5 uVrms budget line. A flat-gain
error amplifier with a crossing below the output pole leaves the loop a dc transconductance of a
few tens of nanosiemens, which the pmos tails' spread over the supply and corners (about 15 nA)
turns into output common-mode errors of a few hundred millivolts, so the loop has an integral path.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - no.
     - failing case
     - status
     - covered by
   * - H
     - With the pmos bias diode and its mirror one unit each, their mismatch moved every pmos tail
       against every nmos tail by 3.9 % at one standard deviation, about 23 nA on the first stage,
       against correction sinks of about 25 nA: at sf, 0 C, 1.62 V one sample of 30 left the sinks
       without current, the output common mode drifted and the working state was lost.
     - fixed: MPB and MNB2 (and MNB2K) have four units each, 2.1 % at one standard deviation, for
       75 nA more supply current
     - the correction sinks carry 9.5 nA to 35.9 nA over the 180 mismatch samples, and no run is
       void (``signoff run`` at commit 37e773f).
   * - I
     - Below the output pole MP13's gate-drain capacitance, 1.4 fF, times the output stage's gain
       loads the quasi-floating gate about as much as Cq, so the gate takes 0.47 of node A in band,
       not 0.83. The sizer's loop gain at 20 Hz read 31 % above ngspice.
     - fixed in the sizer's model for the dc gain; Cq is still chosen on the share without it
     - ``test_gate_drain_capacitance_agrees_with_a_second_simulation``, ``test_band_share_by_hand``
       and ``make proof`` (loop gain at 20 Hz within 12.9 %).
   * - J
     - With ``rst`` high the outputs are tied to vcm and vocm is vcm's copy, so the CMFB sees no
       error if vcm itself moves. A dc operating point found a state in which the output stage
       drags vcm to vdd, the cmfb pair runs out of room and vk turns the sinks fully on, at tt,
       37 C, 1.8 V, ff, 60 C, 1.98 V, fs, 0 C, 1.62 V and fs, 60 C, 1.98 V. The first start-up
       bench reached it on all four ramps at tt, 37 C, 1.8 V, with and without the held start
       states.
     - fixed in the netlist: an nfet_01v8 switch shorts the outputs to each other while ``rst`` is
       high, in place of the two pfet_01v8 switches from the outputs to vcm
     - startup_gain_db at every corner from both rails (``signoff run`` at commit 3beb795).
   * - K
     - With the integrator's dc gain near 1e5 and nodes that see femtosiemens at 0 C, Newton's
       method from fixed nodesets, and a servo on the feedback nodes alone, reached the working
       state at some corners and samples only.
     - handled in the benches (finding B)
     - no void run in ``signoff run`` at commit 37e773f.
   * - L
     - With the outputs shorted during reset, a common-mode loop of two proportional fingers a
       side and mirrors dividing by 8 swung the outputs between the rails every 2 ms to 4 ms, in
       reset and after it, from every start state at tt, 37 C, 1.8 V. Driven hard, the pair pushes
       at most 6 nA into each node B through the proportional fingers, while vk runs on and the
       sinks' exponential current overshoots by tens of nanoamperes. Four fingers still swung at
       tt, ss and fs, 60 C, 1.98 V, where the tone read 19 dB to 26 dB.
     - fixed: four proportional fingers a side (12.5 nA at most into each node B), mirrors
       dividing by 16, which halves the integrator's current into vk, and a trim of two 5/20
       fingers beside each nmos tail in place of one, which keeps the sinks' current and noise
       near their earlier figures.
       The sizer now needs no Ck; vk's capacitance is the sinks' gates. A division of 32 also
       settled, but lowers the common-mode loop gain at 60 Hz: the worst CMRR of 30 samples at tt
       was 76.9 dB with one 5/20 trim finger and 73.7 dB with one 5/8 finger, against 82.1 dB
       before the change and 80.1 dB now.
     - startup_gain_db and startup_settle_ms at every corner (commit 3beb795); the common-mode
       loop's margin, 59.0 degrees at worst, and its cm_step settling in the ac bench's chapter.
   * - M
     - With ``rst`` low a large common-mode excursion can still start that swing, and it lasts:
       a copy of the start-up bench that released ``rst`` 0.2 ms after the supply monitor, on a
       10 us ramp from vdd at tt, 37 C, 1.8 V, swung between the rails for the whole 225 ms run,
       and the tone read 27.1 dB (commit 3beb795).
     - fixed at commit c121cfe by the overload repair (review of the overload and layout plan)
     - the copy of the start-up bench in its chapter (not rerun), and overload_out_v at every
       corner.
   * - N
     - The sense pseudo-resistors rectify the output swing and lift the output common mode: 2.57 mV
       over the last period after two 5 mV pulses at tt, 5.05 mV at ff, 60 C, 1.98 V, 6.0 mV in
       steady pulsing at 37 C by hand, and 37 mV and 46 mV within 2 s at twice the pulse.
     - open; no row holds the output common mode under signal, and the sizer's headroom window
       does not count it
     - vout_cm_shift_mv of the pulse bench and
       ``test_output_common_mode_rise_agrees_with_the_junction_model``.
   * - O
     - At ff, 60 C, 1.98 V the feedback pseudo-resistors' junctions conduct under the 125 mV
       swing and deepen the high-pass droop: the peak is 3.2 % low where the linear high-pass
       gives 1.4 %, and 9.8 % low at twice the pulse.
     - open; the row's 5 mV pulse passes
     - peak_error_pct and ``test_row_pulse_agrees_with_the_junction_model``.
   * - P
     - The sizer's loop model leaves g1 (C_L + Cc) out of its dominant pole, 17 % of G Cc at tt, so
       it predicts 22.7 kHz of bandwidth and 66.4 degrees of differential margin against 19.1 kHz
       and 68.9 degrees in ngspice at tt, 37 C, 1.8 V (commit 3beb795).
     - open; the proof's bandwidth and margin rows hold it within their 20 %
     - ``make proof`` and the loop probe's hand calculation (chapter The loop probe).

Review of the overload and layout plan
--------------------------------------

A probe deck at commit e17079e applied overloads of 1 ms from the working state at tt, 37 C, 1.8 V
and found that most of them left the outputs swinging between the rails or far from their working
level. The Overload section of the architecture gives the requirement, and its review found
findings 24 to 28. The repair is described in the chapter The overload bench. The first table
holds the probe's cases, each rerun on the repaired design with ``benches/overload_cases.sp``
(``make overload-cases``, at tt, 37 C, 1.8 V and fs, 60 C, 1.98 V, commit c121cfe). A case
recovers when, 100 ms after the overload, the outputs' difference is within 2 mV of zero and their
common mode within 10 mV of vcm, and the tone from 200 ms reads 39 dB to 41 dB.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - overload for 1 ms
     - at commit e17079e
     - repaired, tt and fs, 60 C, 1.98 V
   * - 5 mV of difference
     - recovered, tone 40.0 dB
     - recovers: difference 0.00 mV and -0.02 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB
   * - 10 mV of difference
     - 0.24 V of output difference 280 ms later, common mode 0.12 V to 0.39 V high, tone 40.0 dB
     - recovers: difference 0.00 mV and -0.02 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB
   * - 20 mV of difference
     - 0.88 V of difference 280 ms later, tone 39.9 dB
     - recovers: difference -0.04 mV and -0.54 mV and common mode -0.0 mV and -0.4 mV from vcm at
       100 ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 39.99 dB
   * - 30 mV of difference
     - 1.35 V of difference 280 ms later, tone 32.9 dB
     - recovers: difference 1.12 mV and -0.83 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 39.99 dB
   * - 50 mV of difference
     - outputs swing between the rails for the rest of the 400 ms run
     - recovers: difference 0.02 mV and -1.86 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.797 V from 100 ms with the tone, tone 40.03 dB and 39.99 dB
   * - 100 mV of difference (the bench's)
     - not run
     - recovers: difference 0.96 mV and -1.15 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 39.99 dB
   * - input common mode 0.1 V above vcm
     - recovered
     - recovers: difference 0.00 mV and 0.00 mV and common mode -0.0 mV and -0.3 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB
   * - input common mode 0.3 V above vcm
     - recovered
     - recovers: difference 0.00 mV and -0.00 mV and common mode -0.0 mV and -0.4 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB
   * - input common mode 0.3 V below vcm (the bench's)
     - outputs swing between the rails for the rest of the run
     - recovers: difference 0.00 mV and -0.00 mV and common mode -0.0 mV and -0.5 mV from vcm at 100
       ms, outputs 0.669 V to 0.796 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB
   * - both outputs pulled to vss through 1 mS
     - outputs swing between the rails for the rest of the run
     - recovers: difference 0.00 mV and -0.00 mV and common mode +4.5 mV and +8.7 mV from vcm at 100
       ms, outputs 0.674 V to 0.801 V from 100 ms with the tone, tone 40.03 dB and 39.99 dB
   * - both outputs pulled to vdd through 1 mS
     - outputs swing between the rails for the rest of the run
     - recovers: difference 0.00 mV and -0.00 mV and common mode +1.3 mV and +2.2 mV from vcm at 100
       ms, outputs 0.670 V to 0.798 V from 100 ms with the tone, tone 40.03 dB and 40.00 dB

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - status and fix
     - covered by
   * - 24
     - During the -0.3 V overload both outputs sit at vss, and the wells of Rfb, the rst switches
       and the sense network, which sat on the outputs, forward-biased the junctions on fbp, fbn,
       cms and vcm. The probe saw vcm fall from 0.719 V to 0.567 V and the feedback nodes'
       common mode from 0.723 V to 0.479 V, and with a tamed integrator nothing would lift the
       outputs off vss.
     - fixed in the netlist: each output drives a well follower, and the wells of that side's Rfb
       pair, its rst switch, its sense pair and its sense reset switch sit on the follower's
       output. The follower copies the output down to a floor about 0.16 V below vcm and below
       the other side's well, so no junction on those nodes forward-biases by more than about
       0.16 V. The quasi-floating gates keep their wells on rq. The architecture asks for a
       buffered copy of each held node; the reason for the departure is below the tables.
     - overload_out_v at every corner (0.637 V to 0.806 V, ``signoff run`` at commit c121cfe), the overload bench's vcm_excursion_mv and
       vfb_offset_mv (chapter The overload bench), ``test_a_well_on_a_copy_of_the_output_keeps_the_table_conductance``.
   * - 25
     - Per node B the proportional path can add or withdraw about 6 nA, while the sinks' working
       current spreads by about 6 nA at one sigma of bias mismatch, so no band on vk suits every
       sample, and an unlimited integrator winds up in well under a millisecond at a rail.
     - fixed in the netlist: conditional integration. Each integrator mirror's output sits on a
       copy of the other side's mirror current four times wider, so the integrator stops once the
       pair is steered fully; ``rst`` bypasses the limits, so that power-up and the blanking reset
       still bring vk to its working level. No band on vk. The sizer's large-signal check holds the
       loop 0.3 V off balance for 3 ms with rst low, at three sigma of mismatch, and refuses a
       sizing whose integrator's leak would move the sinks past the proportional path's swing.
     - the overload rows; ``tests/test_large_signal.py``, which holds the loop off balance in
       ``benches/rail_hold.sp`` and compares the leak and the swing with the sizer's; the sizer's
       tests just past the check's limit; ``make overload-mc`` (chapter The overload bench).
   * - 26
     - The plan's CI budget left the overload session out.
     - the overload session ends each case when its window closes and shares one working-state
       search between its four cases
     - the CPU minutes of each spec bench in the chapter The overload bench and in the closing
       note of this work.
   * - 27
     - An output band on the common mode passed one output held near a rail, and a tone read from
       150 ms passed a reset held until 95 ms.
     - fixed in the bench: out_v bounds each output from 100 ms to 300 ms, and the reset case's
       tone starts 50 ms after the overload and is read from 100 ms to 150 ms
     - ``tests/test_overload_bench.py``, whose stand-ins hold one output at vdd with the common mode
       inside the band, swing between the rails, and sit 10 mV past each limit.
   * - 28
     - The ac and start-up benches read devices by instance name (xmp13, xmnk1_1, xmpv, xmnv), and
       the extracted cell renames devices.
     - open for the ac and start-up benches, which the issue on corner crossings and extraction
       moves into long forms; the overload bench reads node voltages only
     - ``signoff run`` on the first extracted cell with no void run (not yet built).

The architecture asks for the wells of each group on a buffered copy of the node that the group
holds, or of the pseudo-resistor's middle node. A pseudo-resistor's dc conduction is almost all its
junctions. A well driven by a buffer of the held node takes those junctions out of the node's dc
path, because their current then flows into the buffer. The pair's conductance falls from
5.45e-14 S to 3.44e-17 S at 37 C, the channels' alone (``signoff sim
signoff/studies/well_copies.toml well_copies --corner tt_37c_1v80 --schematic``, commit c121cfe).
The buffer's offset then drives a junction current into the node that only the channels can carry
away, so the node moves by about the offset times the square of the junctions' conductance over the
channels', some 1500 times the offset at 37 C. A copy of the middle node keeps the pair's small-signal
conductance (2.73e-14 S against 2.74e-14 S), but the middle node is then held by the channels
alone, and the feedback node moves by about 56 times the offset at 37 C and 140 times at 0 C. A
follower of the output keeps the table's conductance to the last digit (5.45e-14 S both ways), and
its offset moves the held node by the offset itself. Its systematic part lifts the feedback nodes
and cms by the same amount; the overload bench reads the feedback nodes 1.4 mV to 5.9 mV above the
outputs' common mode at the end of its runs without reset.

The quasi-floating gates' wells stay on rq. Their junctions forward-bias only if a gate rises well
above rq, and node A cannot rise far, because it sits below the pmos pairs' sources. Over the
eleven overload cases the gates rose at most 279 mV above rq, and they ended within
3.5 mV of their level before the overload.

The same overloads showed that the sense network's reset switches, 0.42/0.15 um pfets whose gate
sits at vdd, leak at vgs = 0 whenever an output reaches vdd, and they charged cms during the 100 mV
overload at fs, 60 C, 1.98 V. With 1 V across, such a switch leaks 1.07 nA at fs, 60 C, 1.98 V and
60 pA at tt, 60 C, 1.8 V, and one of the pseudo-resistors' length 29 fA and 26 fA (``signoff sim
signoff/studies/well_copies.toml well_copies --corner tt_37c_1v80,fs_60c_1v98 --schematic``, commit
c121cfe). The switches are now 0.42/1 um.

Findings of the overload repair
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - no.
     - failing case
     - status
     - covered by
   * - Q
     - vcm moves during an overload by 5 mV to 46 mV without reset and by 68 mV to 133 mV with the
       blanking reset, where the architecture asks for a few millivolts. With the reset the rst
       switches join the feedback nodes, which Cfb couples to the outputs, to vcm. Without it the
       path is not traced yet; the floor devices' gates on vcm couple it to the wells, which step
       with the outputs.
     - open; no row holds vcm's excursion, every case recovers and the tone reads its gain
     - vcm_excursion_mv of the overload bench.
   * - R
     - The sizer's common-mode loop model, which holds the well followers only as the pair's gate
       load on each output, reads 66.3 degrees at tt where ngspice reads 57.3 degrees.
     - open; the row's 45 degrees hold at every corner (53.4 degrees to 58.4 degrees, ``signoff run`` at commit c121cfe)
     - listed misses ``test_margin_agrees_with_the_hand_calculation`` and
       ``test_sizer_model_agrees_with_ngspice_on_the_margin`` in ``tests/test_cmfb.py``.
   * - S
     - At 60 C the starved mirrors' off-currents, which the limits pass three times over, let vk
       drift at a rail, and at sf, 60 C, 1.98 V the proportional path holds the loop for 4.1 ms at
       three sigma of mismatch. Mirrors at a higher gate overdrive (longer devices) would leak less
       for the same current.
     - open; the sizer refuses a sizing that holds less than 3 ms, three times the specification's
       overloads
     - the sizer's large-signal check and ``tests/test_large_signal.py``.
   * - T
     - The pulse bench's junction model puts the wells of Rfb and the sense network on the outputs.
       With the well followers the output common mode rises 0.23 mV over the last period at tt,
       where the model gives 2.6 mV, and the peak error reads +0.28 % where it gives -0.05 %.
     - open; the rows of the pulse bench hold
     - listed misses ``test_row_pulse_agrees_with_the_junction_model``,
       ``test_output_common_mode_rise_agrees_with_the_junction_model`` and
       ``test_feedback_nodes_hold_their_level`` in ``tests/test_tran_bench.py``.
   * - U
     - Over 30 mismatch samples at sf, 0 C, 1.62 V, sample 15 held both outputs at vdd from 3.5 ms
       to about 110 ms after the common-mode overload without reset (out_v 1.620 V). With the pair
       fully steered vk holds, the feedback nodes climb 0.1 V above vcm through Rfb, and the
       feedback pair's extra current out of nodes B keeps the outputs up until the limits' leak
       has moved vk by a few millivolts.
     - open; the row holds at the 21 corners, where it is judged. The sizer's large-signal check
       counts vk's drift but not the feedback nodes' climb.
     - ``make overload-mc`` (chapter The overload bench).
   * - V
     - Each well follower's offset reaches the output at dc, so the output offset's standard
       deviation over 500 samples at tt rose from 528 uV to 1158 uV, and the stretch row
       offset_uv's yield fell from 94.2 % to 61.2 % (``make mc-long`` at commit c121cfe).
     - open; the row is a stretch row. Larger follower pairs would load the outputs more.
     - ``make mc-long``.

Pseudo-resistor leakage study
-----------------------------

The study simulates the series pair of diode-connected pfet_01v8 (W/L = 2/1 um each, gates and well
on the middle node, 0.9 V on both ends) at the five process corners and at 0 C, 37 C and 60 C, once
with no junction area and once with the 0.58 um2 and 4.58 um of drain and source that a single
Magic finger has. Each run measures the resistance from a +-5 mV DC sweep and from the small-signal
conductances of the operating point, and the share of each device's conductance that its drain
junction carries. The junction carries more than 97 % of it at every point, so channel conduction
does not set the pair's resistance at any corner. The zero-area resistance at 37 C agrees within
1 % with 2 njs kT/q / 1e-14 A = 7.3 TOhm, with njs = 1.3632 from the model.

.. list-table:: Resistance of the pair at tt, from the operating point
   :header-rows: 1

   * - junctions
     - 0 C
     - 37 C
     - 60 C
   * - none
     - 6.4 TOhm
     - 7.3 TOhm
     - 7.7 TOhm
   * - as drawn
     - 883 TOhm
     - 14.9 TOhm
     - 1.26 TOhm

At 0 C with drawn junctions the DC sweep disagrees with the operating point by up to a factor of
2.2 (sf), because the currents there are a few times 1e-18 A, so the table gives the operating
point's figure. Everywhere else the two agree within 2 %. The figures come from
``make study-rfb`` (``python -m stagm.rfb``) on commit 694155e and are kept in
``doc/rfb_leakage.csv``. ``tests/test_rfb.py`` reruns the tt points at 37 C without junctions and at
60 C with them in CI.
