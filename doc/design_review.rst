Design review
=============

The findings on the first plan of ``ina`` and ``por`` concern ordinary operation, limits and mode
changes, and the budgets. The table below holds each finding with the case that fails, its
severity, the fix taken (or the reason for none) and the test or run that shows the fix holds. A
cover that does not exist yet names the part of the work that adds it, and the finding keeps its
row on ``signoff/pending`` until then. A second review of the plan added three cases, listed after
the first twelve.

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
       holds to each of the five conditions, and the margins in ``design/ina.toml``: at least 13 mV
       beyond 3 kT/q at every corner (the nmos tail at fs, 0 C, 1.62 V), with the loop gain at
       20 Hz predicted between 32.8 dB and 55.4 dB. The ac rows at all 21 corners come with the ac
       bench (pending ``ina:spec:*``).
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
     - pm_deg and the one-point comparison, with the loop bench (pending ``stagm:bench:loop``).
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
     - cmrr_corners_db and psrr_corners_db, with the ac bench (pending ``ina:spec:*``).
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
     - The sizer predicts an NEF of 5.56 at tt. The nef row prints it as a known miss once the ac
       bench exists.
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
     - not built yet
     - While ``rst`` is high, pfet_01v8 switches in the Rfb well tie fbp, fbn and both outputs to
       vcm; the netlist has them. The CMFB steers at most 150 nA of each nmos tail, so the preset
       must carry the escape. A supply ramp from 0 V, and release from both rails, at every corner.
     - ``stagm:bench:tran:startup`` and ``ina:spec:startup_gain_db``.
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
     - ``ina:spec:cmrr_cold_db`` and ``ina:spec:psrr_cold_db``.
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
     - ``ina:spec:noise_uvrms``, until the ac bench injects the Rfb noise that ``.noise`` leaves
       out.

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
