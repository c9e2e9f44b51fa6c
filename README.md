# domgm

domgm designs the baseband op-amps of a sub-GHz mixer-first receiver
(IEEE 802.11ah, 863 to 930 MHz LO, 1, 2 and 4 MHz channels) on the IHP SG13G2
process. The receiver follows the thesis "Design and Implementation of a Low
Power Mixer-first Receiver for IEEE 802.11ah Standard" (M. Jayavel, TU Delft,
2020), moved from 40 nm to SG13G2 with its 1.2 V core devices (sg13_lv_nmos,
sg13_lv_pmos), rppd resistors and cap_cmim capacitors.

The first block is `miller_ota`, a two-stage Miller op-amp with a PMOS input
pair, an NMOS mirror load, an NMOS common-source output stage and Rz-Cc
compensation. Its sizes are chosen by `domgm size` from gm/ID tables that
domgm builds with ngspice, and kept in design/miller_ota/sizing.json, from which
the schematic and the Magic layout are drawn. The specification it is signed
off against is signoff/miller_ota.limits.toml.

The second block is `folded_ota`, a PMOS-input folded cascode with the same
ports, sized by the same tool from the same tables as the Miller op-amp's
rival. It is drawn as a schematic only and measured against the stretch rows
of signoff/folded_ota.limits.toml.

The third block is `tia_slice`, the 4-path passive mixer with one TIA built on
miller_ota on each path, simulated at schematic level in transient for its S11
and transimpedance against the stretch rows of signoff/tia_slice.limits.toml
and against domgm's own prediction (doc/tia_slice.md).

## 1 Set-up

A fresh machine with the tools of section 3 needs two commands, run from the
repository root:

```
make        # main job on the default spec specs/halow_zif4.yaml
make test   # the tests
```

`make` installs the project, its Python packages and pytest (a planted bug of
the sign-off runs a test) through pip when one of them is missing, builds the
gm/ID tables, sizes the three cells, draws the layout and signs the cells off.
`make test` installs the same when missing and runs the tests. .ci/run
checks the machine's tools and calls exactly these two commands. Only a run
of `signoff` whose last line is SIGNOFF PASS is signed off.

## 2 Commands

The commands below are run from the repository root. The `domgm` command is
installed with `python3 -m pip install -e .`, and `python3 -m domgm` runs the
same from the work tree.

| Command | What it does |
|---|---|
| `make` | installs the Python packages and pytest when one is missing, builds the tables, sizes both op-amps and the mixer and TIA slice, netlists their schematics, draws the layout of miller_ota, runs the DC-gain prediction check, runs `signoff run` on signoff/miller_ota.toml, signoff/folded_ota.toml and signoff/tia_slice.toml, then `make slicecheck`, `make docscheck`, `make vacheck` and `make nwellcheck` on those runs |
| `make test` | builds the tables and sizes (both reused when up to date), runs the pytest suite, `make mutants` and the layout check, and prints signoff/pending |
| `make mutants` | applies each planted bug of tests/mutants to a copy of the project and runs the tests its patch names, which must fail there; fails when one passes, when a patch does not apply, or when those tests fail on the product itself; about 25 cpu-seconds |
| `domgm spec specs/halow_zif4.yaml` | checks a receiver spec, prints its baseband numbers and the derived op-amp specification, and writes build/spec/halow_zif4.json; the binding rows come from signoff/miller_ota.limits.toml of the work tree, or from the file given with `--limits` |
| `domgm tables` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner of cornerMOSlv, or reuses them from `${XDG_CACHE_HOME:-~/.cache}/domgm` |
| `domgm size specs/halow_zif4.yaml [--cell folded_ota]` | sizes miller_ota (or folded_ota) from the tables over every corner and writes build/size/CELL/sizing.json with its schematic and symbol; the sizing also carries the spec's TIA network (R_src, C_BB, R_series, R_F, C_F, the next stage and the channel edge), from which the tia bench is rendered, and names the spec by its path from the work tree however it was typed; exits non-zero, after writing them, when the chosen design breaks a rule |
| `domgm report CELL` | writes doc/results_CELL.md from the last sign-off run in build/signoff/CELL: each row at each corner with its limit and its predicted, schematic and extracted figures, the margin and the prediction error |
| `domgm datasheet CELL` | writes doc/datasheet_CELL.md and its PNG plots from the same run: circuit, ports, conditions, figures over corners and Monte Carlo, loop gain, noise density, step response and the offset histogram |
| `make docs` | runs the schematic benches of miller_ota (`make schematicsim`), then the report and datasheet of both cells into doc/ |
| `make docscheck` | rebuilds the four documents into build/docs and fails when a figure differs from the committed copy by more than 1 %, or 0.1 dB for a figure in dB |
| `python3 -m domgm.behaviour write --run build/signoff/miller_ota` | writes va/miller_ota.va, the behavioural Verilog-A model, with its parameters fitted at tt to the extracted netlist of that run. The model has no slew limit, so large steps settle faster than on the cell; use the cell itself where slewing matters. |
| `make vacheck` | compiles va/miller_ota.va with OpenVAF and holds the model's DC gain, UGB, phase margin and noise at 1 MHz to the extracted netlist's at tt (1 dB, 10 %, 5 degrees, 10 %) |
| `make nwellcheck` | stands in for the n-well capacitance that the extraction leaves out: measures the input pair's n-well in the miller_ota GDS (layout/measure_well.py), then runs the ac, cmrr and slew benches on the schematic at every corner and bias point without and with the kit's n-well diode ddnwpsub on TAIL, and fails when a figure with the well misses its limit, unless its row is listed in signoff/pending as domgm:miss:nwell.ROW |
| `python3 -m domgm.render SIZING OUT_DIR` | renders the schematic, symbol and benches of the cell that SIZING names (miller_ota, folded_ota or tia_slice) from templates/ into OUT_DIR; `make render` does so for design/CELL/ of every cell |
| `python3 -m domgm.switch specs/halow_zif4.yaml --out build/switch` | reads r_on W and the drain capacitance of the mixer switch from the gm/ID tables at the slice's corners, sizes the switch to the spec's r_on at typical, and writes switch_table.csv and switch.json |
| `python3 -m domgm.slice size specs/halow_zif4.yaml --switch build/switch/switch.json --opamp design/miller_ota/sizing.json --out FILE` | writes the slice's sizing.json: the switch, R_series, R_F, C_BB and C_F as kit devices, the bench settings, and the predicted S11 and transimpedance at every corner |
| `make crossings` | outside CI: runs the ac, op, noise and slew benches of miller_ota (extracted and schematic) and folded_ota (schematic) at the 65 crossings of domgm.crossings through `signoff sim`, and writes doc/crossings_CELL.csv and doc/crossings_CELL.md; about an hour on 8 cores when last run (commit 9ca569a, before the bias points and the windowed slew bench); its committed documents are those of that run |
| `make slicecheck` | holds the slice's predicted S11 at tt to the simulated one of the last sign-off run within 2 dB; a miss listed in signoff/pending as domgm:miss:slice_s11 is printed and passes |
| `python3 -m domgm.slicefft FILE --lo F --rf F --window T` | the slice bench's post script: S11 and transimpedance from the FFT of the RF port's voltage and current and of OUT0 - OUT180 |

Other targets are `make tables`, `make size`, `make gaincheck`, `make netlist`,
`make layout`, `make layoutcheck` (guard ring and shields of the miller_ota GDS, by layout/check_layout.py against layout/miller_ota.rules.toml), `make layoutplot` (the floorplan picture of the miller_ota design note), `make views`,
`make schematic` and `make spec`. The committed
design/CELL/sizing.json of each cell is the output of `make size`, copied from
build/size/CELL/, and signoff holds the two equal. `python3 -m
domgm.gmid.plot` redraws the plots of the gm/ID tables note. The sizing also
measures, and caches beside the tables, the rppd and cap_cmim values at every
corner (`python3 -m domgm.passives`), the capacitance change with finger count
and the Pelgrom coefficients of both devices.

## 3 Tools

The project needs the tools below on the PATH. They come with the machine
image; `make` installs the Python packages.

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | device points, benches |
| xschem | schematic and netlist |
| Magic, KLayout | layout, GDS fix-up |
| `signoff` | DRC, LVS, extraction and the specification over corners and mismatch |
| OpenVAF | compiles the behavioural Verilog-A model |
| Python 3.11 with numpy, scipy, pandas, PyYAML, jinja2, matplotlib; pytest for the tests | domgm and its tests |

`signoff` is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints at the end of every run.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| domgm/ | the Python package |
| design/miller_ota/, design/folded_ota/, design/tia_slice/ | sizing.json, and the schematic, symbol and ngspice benches rendered from it |
| templates/ | jinja2 templates of the schematic, symbol and benches |
| layout/ | Magic script of miller_ota and its procedure library (lib/), its guard-ring and shield rules, KLayout fix-up, layout check and floorplan picture |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | sizing notes of both op-amps, the slice note, gm/ID tables, review table, and the generated results tables and datasheets |
| va/ | behavioural Verilog-A model of miller_ota, generated |
| mk/ | make fragments of the documents and the behavioural model |
| specs/ | receiver specs (YAML) |
| lef/ | committed LEF of miller_ota |
| tests/ | pytest; cases/ own inputs, fixtures/ files from elsewhere, faults/ planted bugs of signoff, mutants/ planted bugs of the code with the tests that must catch them |

## 5 CI time

.ci/run must stay within 100 cpu-minutes (user plus system) on an idle
machine, so that a machine of two cores ends within 60 minutes. The table
below gives each stage's cpu time, measured once on this machine (8 cores)
for commit 117d150, the tables and sizing in a fresh clone with an empty
cache, and the sign-off parts by `signoff run ... --only spec`.

| Stage | cpu-minutes |
|---|---|
| Python packages through pip, when missing | 0.6 |
| gm/ID tables, empty cache (`make tables`) | 14.5 |
| sizing of the three cells (`make size`) | 24.3 |
| netlists, layout and views | 0.1 |
| DC-gain check (`make gaincheck`) | 0.3 |
| sign-off of miller_ota, specification rows over 7 corners, 3 bias points and 200 offset samples | 19.2 |
| sign-off of miller_ota, faults, DRC, LVS and extraction | 9.5 |
| sign-off of folded_ota, schematic only | 2.3 |
| sign-off of tia_slice, one 3 us transient at tt | 6.1 |
| `make slicecheck`, `make vacheck`, `make nwellcheck` | 0.9 |
| `make docscheck` with its schematic run | 1.0 |
| pytest | 3.0 |
| `make mutants` and `make layoutcheck` | 0.3 |
| total | 82.1 |

The extracted netlist of miller_ota has about 5000 nodes, and its runs
cost the most. Every bench but the noise bench uses ngspice's KLU solver,
which gives the same figures within 0.06 % at less than half the cost (the
ac bench 7.8 s against 17.2 s at tt). The slew bench runs each edge for 70 ns
at 0.2 ns steps from its own operating point, and costs 9.8 s a corner after
extraction, where the peak-slope bench of 1 us at 50 ps steps took 404 s.
The faults' part is the difference of the whole run (28.7 cpu-minutes) and
its specification part. Run alone with `--only faults`, it takes 23.9,
because it first runs the product's rows that the faults are judged against.

Limited to two cores (`taskset -c 6,7`), with an empty HOME and the
packages already installed, .ci/run of commit 86f1626 took 44 minutes 9
seconds of wall time and 75.7 cpu-minutes (72.9 user, 2.8 system), and
exited 0.
