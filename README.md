# ixtrap

ixtrap measures the low-voltage MOS devices of the IHP SG13G2 kit in ngspice the way a transistor-array chip measures silicon. It extracts threshold voltages, builds device tables, draws time-zero and defect-centric time-dependent threshold shifts, and composes standard-cell timing paths exported by OpenSTA into decks where every transistor can carry its own shift. It carries the shifts through those paths near threshold into delay quantiles and histograms. Every number comes from the project's own ngspice runs on the kit's netlists and models. The variability parameters are inputs, assumed and not measured on this kit.

The device step, the sampler, the matched-pair study, the path step at zero shift, the shifted-cell check, the Monte Carlo over every sample, supply and condition, the delay-versus-shift fit with its quantiles and histograms, the fresh Liberty views of the six path cells and sg13g2_inv_1, the derate step (the per-arc Monte Carlo of each cell and an SDC file per supply and condition) and the statistical step (a per-arc Monte Carlo over a sub-grid of every table, statistical tables in the Liberty Variation Format and OpenSTA's POCV arrivals) are built. At CI's condition, 10 years under nominal at V_th,sup, the per-cell derates miss their path bounds, so no SDC file of it ships. The statistical tables interpolated from the sub-grid miss their own interpolation check on every cell at V_th,sup, so no statistical file ships. CI runs neither step. The aged statistical Liberty, the aged constraints and the SDC files per design are not built yet. signoff/pending lists each of these.

## Setting up

On a fresh machine, two commands cover everything:

| Command | What it does |
|---|---|
| `make run` | sets up a virtual environment in .venv and runs the flow on configs/example.toml, writing build/: the device step, the sampler, the matched pairs, the paths, the full Monte Carlo study (reports/montecarlo.md gives its time), its fit and quantiles, the Liberty files at three supplies, the derate step on every supply and condition of the Monte Carlo, which exits with 1 while it withholds files (today every one), and the statistical step, which exits with 1 while it leaves cells out (today every one) |
| `make test` | sets up the same environment, runs the tests with pytest, writes the CI profile's Liberty files (`make liberty-ci`), then `signoff run` on every configuration in signoff/; a test that needs the kit, ngspice, OpenSTA or Yosys fails when it is missing, and none skips |

.ci/run installs the system packages, runs `make test` with an empty HOME and prints signoff/pending.

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice 45 (with OSDI) | every simulation, one thread per run |
| ihp-sg13g2 0.3.0 under $PDK_ROOT | models (cornerMOSlv.lib), the .spiceinit, the cell netlist, and the typical Liberty file (V_nom from its header, and OpenSTA's timing of the paths) |
| OpenSTA 3.1.0 (`sta`) | the path export (reports, delay calculation and write_path_spice), reading and timing with every written Liberty file, the derated arrivals with each SDC file and the fresh Liberty file that it pairs with, and the POCV arrivals (skew_normal mode) with each statistical Liberty file |
| Yosys 0.69 (with its yosys-abc) | mapping the free logic of designs/logic.v with every written Liberty file |
| signoff | the project's sign-off, configured in signoff/*.toml |
| Python 3.11 or later | the package, with numpy, scipy, pandas, lmfit, spicelib, matplotlib, pytest, dask[distributed] (the Monte Carlo's cluster executor) and liberty-parser (the reader of written Liberty files, which the statistical step takes its nominal tables from) from PyPI |

Every package that the specification names is served by PyPI here, so none is replaced.

`signoff` judges what the project has built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands on signoff/pending with its reason, which is not a sign-off. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

## Commands

| Command | Output |
|---|---|
| `.venv/bin/python -m ixtrap devices --config configs/example.toml` | device curves, thresholds and tables per corner in build/devices |
| `.venv/bin/python -m ixtrap sampler --config configs/example.toml` | the sampler's law at every supply and condition, and seeded shifts of the array devices, in build/sampler (reads build/devices/tt/vth.csv) |
| `.venv/bin/python -m ixtrap pairs --config configs/example.toml` | the matched-pair study on the virtual array, with the kit's mismatch population, in build/pairs (reads build/devices/tt/vth.csv) |
| `.venv/bin/python -m ixtrap paths --config configs/example.toml` | OpenSTA's export of designs/paths.v, composed path decks at zero shift at V_nom and V_th,sup, and every stage alone, in build/paths (reads build/devices/tt/vth.csv) |
| `.venv/bin/python -m ixtrap run --config configs/example.toml` | every built step, each printing the decks done, the failures and the time left as it runs |
| `.venv/bin/python -m ixtrap bench devices --corner tt --out DIR` | the figures of the device rows of signoff/devices.toml at one corner |
| `.venv/bin/python -m ixtrap bench sampler --config tests/cases/variability.toml --out DIR` | the figures of the sampler rows of signoff/devices.toml |
| `.venv/bin/python -m ixtrap bench pairs --corner tt --out DIR` | the figures of the matched-pair rows of signoff/devices.toml, on configs/ci.toml |
| `.venv/bin/python -m ixtrap bench paths --corner tt --out DIR` | the figures of the zero-shift rows of signoff/paths.toml |
| `.venv/bin/python -m ixtrap bench shifted-cells --corner tt --out DIR` | the figure of the shifted-cell row of signoff/paths.toml |
| `.venv/bin/python -m ixtrap montecarlo --config configs/example.toml` | the Monte Carlo step alone, after the device step, writing build/montecarlo |
| `.venv/bin/python -m ixtrap quantiles --config configs/example.toml` | the fit, quantiles and histograms of build/montecarlo, writing build/quantiles |
| `.venv/bin/python -m ixtrap derates --config configs/example.toml` | the per-arc Monte Carlo of the seven cells at every supply and condition of `[derates]`, and an SDC file of cell-delay derates for each one that every cell and path allows, judged by OpenSTA against the path quantiles, in build/derates (reads build/montecarlo, build/quantiles and build/liberty); files that miss are withheld, with their derates under build/derates/provisional |
| `.venv/bin/python -m ixtrap statistical --config configs/example.toml` | the per-arc Monte Carlo of the seven cells over a sub-grid of every table at every supply and condition of `[statistical]`, the statistical tables with their checks, a statistical Liberty file per supply and condition with the cells that hold, and OpenSTA's POCV arrivals against the path quantiles, in build/statistical (reads build/montecarlo, build/quantiles and build/liberty); a provisional file of every cell is written under build/statistical/provisional when the interpolation check alone leaves cells out |
| `.venv/bin/python -m ixtrap liberty --config configs/example.toml` | the seven cells characterised at every supply of `[liberty]`, one Liberty file each in build/liberty, each read by OpenSTA and used by Yosys to map designs/logic.v |
| `.venv/bin/python -m ixtrap bench liberty --corner tt --vdd V --out DIR` | the figures of the project's rows in signoff/cells.toml on the CI profile's file at supply V |
| `.venv/bin/python -m ixtrap bench montecarlo --corner tt --out DIR` | the whole Monte Carlo of the CI profile of configs/ci.toml with its fit and quantiles, and the figures of their rows in signoff/paths.toml; with `--derates` or `--statistical`, then that step on the Liberty files under `--liberty` (build/liberty/ci by default), and its figures |
| `.venv/bin/python scripts/make_fit_fixture.py --montecarlo DIR --commit C`, `scripts/make_derate_fixture.py --bench DIR --commit C` and `scripts/make_statistical_fixture.py --bench DIR --commit C` | the committed fixtures tests/cases/fit_ci, tests/cases/derates_ci and tests/cases/statistical_ci from a Monte Carlo bench run of commit C, which the faults fit_spread_doubled, derate_early_late_swapped and lvf_standard_error run on |
| `.venv/bin/python scripts/interpolation_study.py --cell NAME` | every grid point of one cell's tables simulated for the same samples, and the sub-grid's interpolation compared with them, for sub-grids of 3 to 6 points a side |
| `.venv/bin/python scripts/time_group.py --kind reset --supply 0.456 --out DIR` | one timing group of the Liberty step (combinational, clock or reset) on the CI profile's grid, with its processor time; `--tree` runs another checkout's ixtrap, for paired runs of two commits |
| `.venv/bin/python scripts/time_constraints.py --supply 0.456 1.2 --out DIR` | the flip-flop's constraint searches at the CI profile's supplies, with every value and their processor time; `--reference` compares the values with an earlier run's |
| `make benchmark` | run times and figures of the device step, the sampler, the matched-pair study, the path step, the Monte Carlo deck, the quantile step, the Liberty step, the derate step and the statistical step, written to reports/devices.md, reports/sampler.md, reports/pairs.md, reports/paths.md, reports/montecarlo.md, reports/quantiles.md, reports/liberty.md, reports/derates.md (with a sample SDC file of the full study, reports/derates_sample.sdc) and reports/statistical.md (with a sample statistical file, reports/statistical_sample.lib) |

## Layout

| Path | Holds |
|---|---|
| ixtrap/ | the package |
| decks/ | SPICE deck templates |
| designs/ | the path design and its SDC, and the free-logic design that Yosys maps with each Liberty file |
| tcl/ | the OpenSTA scripts |
| configs/ | example.toml (the full study) and ci.toml (the CI profile) |
| signoff/ | signoff configurations and the pending list |
| tests/ | pytest tests, test cases, fixtures and the fault patches |
| doc/ | the user guide and the design review table |
| reports/ | short committed reports |
| scripts/ | the benchmark scripts |

The user guide is doc/user_guide.rst.
