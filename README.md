# stagm

stagm sizes, draws and signs off the sensing front end of a leadless pacemaker on the open sky130A
process. It is written for the analog team that builds the intracardiac electrogram channel: a
low-noise instrumentation amplifier (`ina`), then a power-on reset and brown-out monitor (`por`),
and later a trimmable high-pass filter, a QRS comparator and the channel's regulator. Devices are
sized from gm/ID tables, netlists are rendered from Jinja2 templates, and layouts are drawn by
Python that writes Magic Tcl around the kit's own device generators.

## Commands

    make          # builds every netlist and layout from source into build/
    make test     # unit tests, then signoff run on every configuration in signoff/

Both create the virtual environment `.venv` on first use, so they are the only set-up commands on a
fresh machine. `make test` also rebuilds the tt tables into `build/tables/` and the design point and
netlist into `build/design/` and `build/netlist/`, which `signoff` compares with the committed ones,
and runs the prediction check.

| command | writes |
|---|---|
| `make size` | `design/ina.toml`, the amplifier's design point, from the locked limits and the tables |
| `make netlist` | `netlist/ina.spice`, rendered from the design point |
| `make proof` | nothing; compares the design point's predictions with ngspice at tt, 37 C, 1.8 V (3 runs) |
| `make tables` | every device, pseudo-resistor and stack table into `tables/` (75 ngspice runs) |
| `make mc-long` | `doc/mc_long.rst`, the mismatch rows of the ac bench over 500 samples at tt (not in CI) |
| `make study-tables` | `doc/table_accuracy.csv`, the lookup against separate runs between grid lines |
| `make study-rfb` | `doc/rfb_leakage.csv`, the pseudo-resistor leakage study |
| `make loop-probe` | `doc/loop_gain.png`, the Bode plot of the differential loop gain from a probe in a copy of the netlist at tt; prints its crossing and margin beside the ac bench's (about 20 s, not in CI) |
| `make overload-mc` | nothing; runs the overload bench over 30 mismatch samples at tt and at sf, 0 C, 1.62 V into `build/overload-mc` (not in CI) |
| `make overload-cases` | nothing; runs `benches/overload_cases.sp`, the design review's eleven overload cases, at tt and at fs, 60 C, 1.98 V into `build/overload-cases` (not in CI) |

The chapter Device tables of the reference manual in `doc/` describes the tables and their lookup
(`stagm.lookup`), the chapter Sizing of the amplifier describes the sizer and its design point, and
the chapter The ac bench describes `benches/ac.sp`, the deck that `signoff` runs for the
small-signal rows, and what it measures on the schematic. The chapters The pulse bench and The
start-up bench describe `benches/tran.sp` (the stretch row pulse_error_pct) and
`benches/startup.sp` (the rows startup_gain_db and startup_settle_ms, and the delays that `por`
must give `rst` and `rstq` for supply ramps of 10 ms or faster), the chapter The overload bench
describes `benches/overload.sp` (the rows overload_out_v, overload_gain_db and
overload_gain_noreset_db), and the chapter The loop probe compares the ac bench's loop gain with a
probe. `benches/cm_step.sp` (a step of the
common-mode reference) and `benches/headroom.sp` (the VDS of the stack at every corner) are long
forms that no row reads; `signoff sim signoff/ina.toml BENCH --schematic --samples 0` runs them.
`benches/rail_hold.sp` holds the common-mode loop off balance and reads the integrator's leak, which
`tests/test_large_signal.py` compares with the sizer's large-signal check. The configurations in
`signoff/studies/` run long forms outside CI: `overload_cases.toml` (the overload cases) and
`well_copies.toml` (the feedback pseudo-resistor pair with its well on ideal copies of its nodes).

## Sign-off

`signoff run signoff/ina.toml` is the project's sign-off. It runs DRC, LVS, extraction, the
specification rows and the planted faults, and compares the locked specification under
`signoff/` by itself. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on `signoff/pending`, the list of what is not built or not met yet,
which CI prints after every run.

## Tools

| tool | version used | role |
|---|---|---|
| Python | 3.11 | the `stagm` package (numpy, scipy, pandas, jinja2, matplotlib, klayout; pytest) |
| ngspice | 45 | every simulation, batch mode, one thread per run |
| Magic | 8.3 | layout generation, extraction |
| netgen | 1.5 | LVS inside `signoff` |
| KLayout | 0.30 | DRC inside `signoff`, layout reading |
| signoff | 1.6 | sign-off of what the project builds |
| sky130A | under `$PDK_ROOT` | models, Magic technology and device generators |

All Python packages come from PyPI under their own names. `.ci/run` installs the Debian packages
and the virtual environment, checks that the EDA tools and `$PDK_ROOT/sky130A` are present, and runs
`make test`.

## Layout

| folder | holds |
|---|---|
| `stagm/` | the Python package: device tables and their lookup, cell descriptions, layout generators, netlist rendering, studies |
| `templates/` | Jinja2 SPICE templates of the cells and of the sweep and check decks |
| `benches/` | ngspice decks that `signoff` runs (`ac.sp`, `cm_step.sp`, `headroom.sp`, `tran.sp`, `startup.sp`, `overload.sp`) and long forms run outside `signoff/ina.toml` (`rail_hold.sp`, `overload_cases.sp`, `well_copies.sp`) |
| `tables/` | committed device and pseudo-resistor tables, generated by `make tables` |
| `design/` | cell descriptions and the sizer's design point `ina.toml` |
| `netlist/` | the amplifier's netlist, rendered from the design point |
| `signoff/` | sign-off configurations, locked limits, pending list; `studies/` holds configurations for long forms outside CI |
| `tests/` | unit tests, `cases/` (inputs written here, such as the stand-ins for the ac, pulse, start-up, overload and loop-probe checks), `faults/` (planted faults) |
| `doc/` | design review table, reference chapters (tables, sizing, ac, pulse, start-up and overload benches, loop probe) and studies |

## Cells

| cell | contents | size (`design/ina_cells.toml`) |
|---|---|---|
| `ina_quad_p` | pfet_01v8_lvt pair A, B placed ABBA over BAAB, a dummy finger at each row end, common source, n-tap guard ring on its own port | 20/8 um per device as 4 fingers of 5 um |
| `ina_mim_array` | 4 x 4 unit cap_mim_m3_1 in a common-centroid checkerboard of two capacitors, a ring of 20 dummy units tied to `dummy` | 10 x 10 um units |

| cell | ports |
|---|---|
| `ina_quad_p` | `da`, `db` (drains), `ga`, `gb` (gates), `s` (common source), `body` (guard ring and well) |
| `ina_mim_array` | `a_top`, `a_bot`, `b_top`, `b_bot`, `dummy` |
