# Vaspread

Vaspread characterises how much each combinational arc of the IHP SG13G2 standard cells spreads
under local mismatch, with our own ngspice runs on the kit's transistor netlists, and writes it as
Liberty with LVF sigma tables (`ocv_sigma_*`, early from the fastest side-input state, late from
the slowest). The kit ships nominal tables only, so on-chip variation in OpenSTA otherwise rests
on flat derates.

## Set-up

```
make lib
make test
```

`make lib` creates the Python environment and characterises the default cell set
(sg13g2_nand4_1, sg13g2_a221oi_1 and the mapping cells sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_buf_8) into `build/lib/vaspread_typ_1p20V_25C.lib`.
`make test` runs the unit tests, our own gates and then `signoff run signoff/vaspread.toml` on the
CI library and `signoff run signoff/release.toml` on the committed release views.

`make release` characterises the release set of `cells/catalog.toml` at release settings (400 table
samples a state and point, the independent run at every arc and state), runs our gates on it, copies
the Liberty, the models, the datasheets and the reduced results into `release/` with a generated
`release/README.md`, and runs `signoff run signoff/release.toml` on them. It runs outside CI (449
ngspice CPU minutes from an empty deck cache, 85 minutes on seven workers, method note, Release run),
and it refuses a tree with uncommitted changes, because the release names the revision it is made
from. CI (`vaspread.checks.release` in `make gates`) writes the Liberty and the models again from
`release/reduced` and fails, naming `make release`, when one differs. It also times the committed
Liberty in OpenSTA at external loads against direct ngspice runs (`vaspread.checks.external`) and
runs the release path case into 50 fF and 5 fF.

`make bench` runs the frozen reference deck `decks/reference.sp` and writes the host's speed
factor against the reference figure of `spec/checks.toml` [bench] to `build/bench.json`. It
refuses a deck whose SHA-256 differs from the one recorded there.

`.ci/run` fails when it takes more than 60 minutes from its first line to its end. After
`make test` it runs `make bench` and prints the run's CPU time and its two-core projection at the
reference speed, for reading only. A failed bench fails the run.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI models) | every measurement |
| OpenSTA (`sta`) | reads our Liberty, times the path gates (`write_path_spice`), `report_dcalc` gate |
| Yosys with ABC | maps the small design onto our Liberty; reads it through `signoff` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | simulates the models and the SDF-annotated mapped design at min, typ and max |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with `venv` | the characteriser; `make lib` installs its packages |
| `pdftoppm` and `pdftotext` (poppler-utils) | the tests render the datasheet pages; `.ci/run` installs them |

`signoff run` prints one of SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR as its last line. Only
SIGNOFF PASS is signed off. `make test` fails on FAIL, ERROR and PARTIAL; on OPEN, where every
failing item stands in `signoff/pending`, it passes and prints that the library is not signed off.

## Stages

Each stage reads the previous stage's files under `build/`, so any stage can be repeated alone
with `.venv/bin/python -m vaspread STAGE --cells CELL ... --jobs N`.

| stage | module | writes |
|---|---|---|
| prepare | `vaspread/stages/prepare.py` | `build/kit/header.json`, `build/netlists/CELL.spice`, `build/cells/CELL.json` |
| maxload | `vaspread/stages/maxload.py` | `build/maxload/CELL.json` (the cell's measured `max_capacitance`) |
| nominal | `vaspread/stages/nominal.py` | `build/nominal/CELL.json` (grid, refinement, unseen points) |
| capacitance | `vaspread/stages/capacitance.py` | `build/capacitance/CELL.json` |
| sample | `vaspread/stages/sample.py` | `build/samples/CELL.tables.json` (100 samples, 400 with `--release`, run seed 1) |
| lvf | `vaspread/stages/lvf.py` | `build/lvf/CELL.json` (LVF axes), more points in `build/samples/CELL.tables.json` |
| independent | `vaspread/stages/independent.py` | `build/samples/CELL.independent.json` (200 samples at the fixed sigma points, and with `--release` at the design point of every arc and state, run seed 2) |
| globalset | `vaspread/stages/globalset.py` | `build/globalset/CELL.json` (100 samples of `mos_tt_stat` at the design point, run seed 5, reported only) |
| reduce | `vaspread/stages/reduce.py` | `build/reduced/CELL.json`, `build/figures/CELL.json` |
| kfactor | `vaspread/stages/kfactor.py` | `build/kfactor/CELL.json` (the paper's delay equation fitted for Df and Ds of every arc and edge) |
| write | `vaspread/stages/write.py` | `build/lib/vaspread_typ_1p20V_25C.lib` |
| verilog | `vaspread/stages/verilog.py` | `build/verilog/CELL.v` (function and `specify` triples at the design point) |
| datasheet | `vaspread/stages/datasheet.py` | `build/datasheet/CELL.pdf` |

A stage imports `vaspread/shared.py` (run context, point keys, results under `build/`, errors)
and the layers below it, never another stage. Below the stages, `vaspread/runs.py` turns points
into decks, runs them and retries failures, `vaspread/montecarlo.py` sets the Monte Carlo windows
and writes the sample files, and `vaspread/simulate.py` is the only code that starts ngspice.
Gate figures are computed in `vaspread/checks/` from the stage results. The reduce stage takes the
unseen-point figures from there, so that an arc that misses is left out of the Liberty.

Results of ngspice decks are cached in `build/cache/` under a hash of the deck and of every kit
file that can change it, so an interrupted run resumes. Every deck that ngspice runs adds its CPU
seconds to `build/ngspice_cpu.jsonl`, and the report's section "Run time" sums them per run.

## Layout

| path | contents |
|---|---|
| `vaspread/stages/` | one module per stage of the flow |
| `vaspread/` | the layers below the stages: `shared`, `runs`, `montecarlo`, `simulate`, `decks`, `tristate` (the three-state benches), `kit`, `logic`, `grid`, `stats`, `liberty` and `libertycheck`, `interpolate`, `mismatch`, and the `bench`, `budget` and `report` commands |
| `vaspread/checks/` | our own gates, each a command |
| `decks/` | Jinja2 SPICE deck templates and the bench's frozen reference deck |
| `sta/` | Tcl for OpenSTA |
| `cells/` | cell catalog and the fixed list of sigma points |
| `spec/vaspread.toml` | bounds, grid, samples and seeds (locked) |
| `signoff/` | signoff configuration, locked limits, `pending` |
| `tests/` | unit tests; `cases/` our inputs (among them the hand-written decks of `cases/benches/` that the benches of sg13g2_xnor2_1 and sg13g2_ebufn_4 are compared with), `fixtures/` files from elsewhere, `faults/` planted faults |
| `doc/` | method note and design review table |
| `lib/` | committed Liberty sample of the CI cells |
| `release/` | committed views of the release set, written by `make release` |
