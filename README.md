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
fresh machine. `make study-rfb` reruns the pseudo-resistor leakage study outside CI and rewrites
`doc/rfb_leakage.csv`.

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
| `stagm/` | the Python package: cell descriptions, layout generators, netlist rendering, studies |
| `templates/` | Jinja2 SPICE templates |
| `design/` | cell descriptions and, later, the sizer's design points |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | unit tests, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | design review table and studies |

## Cells

| cell | contents | size (`design/ina_cells.toml`) |
|---|---|---|
| `ina_quad_p` | pfet_01v8_lvt pair A, B placed ABBA over BAAB, a dummy finger at each row end, common source, n-tap guard ring on its own port | 20/8 um per device as 4 fingers of 5 um |
| `ina_mim_array` | 4 x 4 unit cap_mim_m3_1 in a common-centroid checkerboard of two capacitors, a ring of 20 dummy units tied to `dummy` | 10 x 10 um units |

| cell | ports |
|---|---|
| `ina_quad_p` | `da`, `db` (drains), `ga`, `gb` (gates), `s` (common source), `body` (guard ring and well) |
| `ina_mim_array` | `a_top`, `a_bot`, `b_top`, `b_bot`, `dummy` |
