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
the light from the dark to 100 nA, and MIM capacitance on the base and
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
verdict of `signoff run` is the line above it. `.ci/run` calls
`make test` and prints `signoff/pending`.

The package is installed in editable form, so the `rungm` command runs
the code of this tree, and `rungm --version` names the folder it runs
from. An install made from another copy of the project is made again by
the next `make`. The tables are made again when their sweeps change and
when a table file is missing or cut (`rungm tables --status` lists such
files). pip builds the package outside `build/`.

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
| `rungm verify ota` | `verify` | the OTA's predicted gain, unity-gain frequency and active current against its schematic benches at every corner, failing past 20% |

`netlist` and `layout` stop with one line on a sizing file that holds an
unknown key or device, a size or bias that is not a positive number, or a
pnp other than the kit's pnp_05v5 W0p68L0p68 and W3p40L3p40. `netlist`
also stops on an OTA sizing whose matched halves differ.
`--corner` limits `tables` and `stack` to one corner and can be repeated.
`python3 -m rungm.benchmark` times the tables as `rungm tables` runs them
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
and its tests use pytest. All of them are installed from PyPI, so none
needs a stand-in.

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
