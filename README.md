# rungm

rungm sizes always-on light-sensing front ends on the SKY130 1.8 V devices.
It renders each cell's netlist and testbenches from Jinja2 templates, draws
the layout as a Magic Tcl script from the kit's device generators, and hands
the result to the `signoff` command for DRC, LVS, extraction and the benches
at every corner.

The first block is a logarithmic photoreceptor: a substrate pnp_05v5 whose
emitter is held by a differential gain stage on a pfet mirror, with the
mirrored current turned into a logarithmic voltage by a two-nfet
subthreshold stack. It is sized by hand in `sizing/receptor.toml`. The
gain stage's tail copies the stack current, so the emitter loop follows
the light from 10 fA to 100 nA, and MIM capacitance on the base and
an nfet capacitor on the mirror gate set its crossing. `doc/receptor.rst`
gives the loop analysis and the sign-off figures.

The second block is the readout OTA: a fully differential telescopic
cascode with an nfet input pair, two-pair common-mode feedback against
VCM, a constant-gm reference with its start-up circuit, and power-down
switches on every bias gate. `rungm size ota` sizes it from the device
tables and writes `sizing/ota.toml`, and `doc/ota.rst` gives the design,
the sizing and its figures. It has no layout yet, so its rows are held on
its schematic.

## 1. Commands

On a fresh machine, from the project's root:

| command     | does |
|-------------|------|
| `make`      | checks the tools and the kit, installs the Python package, builds the device tables, runs the stack check, sizes the OTA and compares its predictions with ngspice, renders every netlist, bench and layout from source, and runs `signoff run signoff/frontend.toml` |
| `make test` | the same, with the pytest suite after the device tables |

Both stop first, with one line, when a tool of section 2 is not on PATH,
PDK_ROOT is not set or the kit is missing. Both print the elapsed time of
each stage, so the last line of `make` is `stage signoff: N s`, and the
verdict of `signoff run` is the line above it. `make` exits 0 on
`SIGNOFF PASS` and `SIGNOFF OPEN`, and non-zero on `SIGNOFF FAIL` and
`SIGNOFF ERROR`. `.ci/run` calls `make test`, and after the verdict it
prints `signoff/pending` and its own total time and exit status.

The figures of the last sign-off run are kept under
`build/signoff/frontend/`: `spec/table.md` gives every row with its worst
corner and status, `spec/values.csv` every figure at every corner, and
`report.json` the whole verdict. Each bench's decks and logs lie beside
them.

The package is installed, in editable form, into a virtual environment
of the clone, `.venv`, made with `--system-site-packages` so that the
packages already on the machine are reused. The machine's own Python is
left as it was, and two clones on one machine do not repoint each
other's `rungm`. Every goal runs through `.venv`, and `make` puts
`.venv/bin` first on PATH for `signoff`, whose benches call `python3`.
Outside `make`, the command is `.venv/bin/rungm`, or `rungm` after
`. .venv/bin/activate`. `rungm --version` names the folder it runs from.
An install made from another copy of the project is made again by the
next `make`, and `make distclean` removes `.venv` with `build/`. The
tables are made again when their sweeps change and when a table file is
missing or cut (`rungm tables --status` lists such files). pip builds the
package outside `build/`.

`rungm tables`, `rungm stack --check` and `rungm verify ota` run their
ngspice processes side by side, each in its own run folder. `--workers N`
sets how many. The default is the number of cores that the process may
use (`os.sched_getaffinity`), and make passes `WORKERS=N` on, as in
`make test WORKERS=2`.

The stages can also be run one at a time, as `rungm` commands or make
targets, listed below.

| command | make target | does |
|---------|-------------|------|
| `rungm netlist` | `netlist` | renders the cell netlists and benches into `build/` |
| `rungm layout` | `layout` | renders the layout scripts and runs Magic |
| `rungm tables` | `tables` | device tables of nfet_01v8, pfet_01v8 and pnp_05v5 at tt, ss, ff and ff 85 C into `build/tables` |
| `rungm tables --plot` | `plots` | the same, and gm/ID and stack plots into `build/plots` |
| `rungm tables --status` | | lists missing or cut tables, builds nothing |
| `rungm stack` | | the feedback-stack model from the tables at every corner |
| `rungm stack --check` | `check-stack` | the model against ngspice at 10 pA, 1 nA and 100 nA, failing past 2% of V2 |
| `rungm size ota` | `size` | sizes the OTA from the tables, writes `sizing/ota.toml` and the predictions at every corner into `build/sizing/ota.json` |
| `rungm verify ota` | `verify` | the OTA's predictions against its schematic benches at every corner, as set out below |

`netlist` and `layout` stop with one line on a sizing file that holds an
unknown key or device, a size or bias that is not a positive number, or a
pnp other than the kit's pnp_05v5 W0p68L0p68 and W3p40L3p40. `netlist`
also stops on an OTA sizing whose matched halves differ.
`--corner` limits `tables` and `stack` to one corner and can be repeated.
`rungm verify ota` compares each figure of `build/sizing/ota.json` with
an own ngspice run of the schematic at the same corner, as listed below.
It prints one line a figure and corner, and `verify ota: PASS` only when
all of them agree.

| figure | simulated by | agrees when |
|--------|--------------|-------------|
| DC gain | openloop bench, `gain_db` | the ratio of the linear gains lies within 0.8 to 1.2 |
| unity-gain frequency | openloop bench, `ugbw_mhz` | the ratio lies within 0.8 to 1.2 |
| active current | supply bench, `i_active_ua` | the ratio lies within 0.8 to 1.2 |
| gm of one input device | swing bench, operating point | the ratio lies within 0.8 to 1.2 |
| output swing per side | swing bench, a slow ramp of the differential input | the prediction lies from 10% below to 30% above the simulation |

The predicted swing is the cascodes' saturation edge, and the simulated
one the output at which the incremental gain has fallen by 6 dB, the
lesser of the two sides. The gain falls before the edge, so the band
is not centred.

`.venv/bin/python -m rungm.benchmark` times the tables as `rungm tables` runs them
against one ngspice process a sweep. It is not part of `make test`.

## 2. Tools

The project needs these tools of the machine image on PATH, and the kit in
`$PDK_ROOT/sky130A`. PDK_ROOT comes from the environment, and `make` stops
when it is not set:

| tool      | used for |
|-----------|----------|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches on the extracted netlists at every corner, and the planted faults |
| ngspice   | every bench and own simulation, one thread a run |
| Magic     | layout from `magic::gencell`, GDS |
| netgen, KLayout | used by `signoff` for LVS and DRC |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and the block is not signed off. These
are the last line that `signoff run` prints, which `make` follows with its
own timing line.

The lock check of `signoff run` compares the locked specification and
pending rows with the shared lock in `../shared/lock`, beside the
project's folder. In a clone without that folder beside it the check
reports that nothing was compared, and it is then not applicable.

The Python package imports numpy, scipy, pandas, matplotlib and jinja2,
and its tests use pytest. The virtual environment takes them from the
machine's Python where it has them, and pip installs any that it lacks
from PyPI, so none needs a stand-in.

## 3. Layout of the repository

| folder       | holds |
|--------------|-------|
| `rungm/`     | the Python package and the `rungm` command |
| `sizing/`    | sizing read by the templates: the receptor's by hand, the OTA's generated by `rungm size ota` |
| `templates/` | Jinja2 templates of cells, benches and layout scripts |
| `signoff/`   | sign-off configuration, the locked specification and the pending list |
| `tests/`     | pytest, with own inputs in `cases/` (each generated case beside its generator) and fault patches in `faults/` |
| `doc/`       | the design review table, the receptor's and the OTA's design notes, and the device tables and stack model |

Everything under `build/` is generated and never committed.
