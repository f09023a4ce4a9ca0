Design review
=============

The findings on the first plan of ``ina`` and ``por`` concern ordinary operation, limits and mode
changes, and the budgets. The table below holds each finding with the case that fails, its
severity, the fix taken (or the reason for none) and the test or run that shows the fix holds. A
cover that does not exist yet names the part of the work that adds it, and the finding keeps its
row on ``signoff/pending`` until then. A second review of the plan added three cases, listed after
the first twelve, then come the later findings of the plan's review that the ac bench covers and
the findings of the ac bench itself.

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
       20 Hz predicted between 32.8 dB and 55.4 dB. The ac bench meets the gain row at all 21
       corners on the schematic (39.92 dB to 40.07 dB), but at fs and sf, 60 C, 1.98 V the pmos
       pairs keep only 0.11 V to 0.14 V and the mismatch rows there miss (finding 7).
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
     - The ac bench prints pm_deg from the closed-loop nodes: 72.9 degrees at tt, 37 C, 1.8 V and
       70.6 degrees at worst (ss, 0 C, 1.62 V). The comparison with a probe comes with the loop
       bench (pending ``stagm:bench:loop``).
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
     - cmrr_corners_db and psrr_corners_db on the schematic, which miss: 47.6 dB and 35.8 dB at
       fs, 60 C, 1.98 V. Three attempts to widen the window failed (the ac bench's chapter, hot
       corners), so both rows stay open with their figures.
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
     - not built yet
     - While ``rst`` is high, pfet_01v8 switches in the Rfb well tie fbp, fbn and both outputs to
       vcm; the netlist has them. The CMFB steers at most 150 nA of each nmos tail, so the preset
       must carry the escape. A supply ramp from 0 V, and release from both rails, at every corner.
       The ac bench confirms the rail states: a plain operating point at tt lands with both outputs
       at 0.12 V, so the bench starts from nodesets, and 10 of 90 cold samples still land there.
       The preset must also set the sensed common mode cms (the ac bench's chapter).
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
       The ac bench measures 67.7 dB at sf, 0 C, 1.62 V (sample 19), so the case holds for the
       design too and the sizer's budget of the tails alone is not the whole mechanism.
     - still open: ``ina:spec:cmrr_cold_db/schematic`` and ``ina:spec:psrr_cold_db/schematic``.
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
     - Fixed on the schematic: with the injected Rfb noise the row reads 2.51 uVrms to 3.10 uVrms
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
     - The noise row at all 21 corners with the injected Rfb term (2.51 uVrms to 3.10 uVrms on the
       schematic), and the lower -3 dB frequency of 0.47 Hz to 0.51 Hz at 60 C.
   * - 14
     - A floating n-well of Rfb leaks to the substrate through a diode no simulation contains.
     - Both wells of Rfb and the reset switches are on the outputs, so no well floats.
     - The ac bench's vfb_v against vout_cm_v: within 79 uV at 0 C, which is the solver's tolerance,
       and within 6 uV at 60 C.
   * - 16
     - An nfet switch on a feedback node leaks into the substrate through Rfb.
     - pfet_01v8 switches in the Rfb well.
     - The same vfb_v against vout_cm_v at 0 C and 60 C.
   * - 18
     - ``.noise`` shows the junction-dominated Rfb as noiseless.
     - The ac bench injects sqrt(4kT G) at each feedback node, G from the pseudo-resistor table of
       the connection drawn.
     - ``tests/test_rfb_injection.py``: the noise power steps by a ratio of 2.02 when G doubles, and
       the term (0.233 uVrms at tt) is the sizer's 0.235 uVrms.
   * - 19
     - Wells on the output side halve Rfb and rectify the signal.
     - Wells on the output side stay, with the halved Rfb in the table, the noise sizing and the
       pole check; the buffered middle-node well was not taken (the sizing chapter gives the
       reason).
     - The noise row; the rectification over a pulse comes with the pulse bench (pending
       ``stagm:bench:tran:pulse``).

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
       crossing of 64 kHz to 75 kHz, and a 10 mV step of vcm at tt gives a lasting oscillation of
       the output common mode from 0.62 V to 1.06 V (``benches/cm_step.sp``). No locked row
       measures this loop.
     - open; five attempts failed, and the CMFB needs a redesign whose correction reaches the
       first-stage nodes without the long pairs, as one probe shows (the ac bench's chapter)
     - The project's own stretch row cm_pm_deg (at least 45 degrees), pending
       ``stagm:bench:loop:common_mode``.
   * - B
     - signoff runs ngspice with ``ngbehavior=hsa``, in which a dc sweep solves every point afresh,
       so a sweep cannot follow the working state from a reset state.
     - handled in the bench
     - The bench starts from nodesets on labelled nets (the ac bench's chapter, operating point).
   * - C
     - The sensed common mode cms has its dc level only through the CMFB pseudo-resistors, so a
       transient that starts with cms away from the outputs drives them to a rail.
     - not built yet
     - The reset must preset cms too (pending ``stagm:bench:tran:startup``).
   * - D
     - The sizer's two-pole model predicts 16.4 kHz and 76.4 degrees at fs, 60 C, 1.98 V, where the
       ac bench measures 6.0 kHz and 86.5 degrees, because the tables' three VDS points do not
       follow the pmos pairs' output conductance near the edge of saturation.
     - open; the rows hold with margin
     - The sizing chapter, bench against prediction.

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
