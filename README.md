# odspreadbench

odspreadbench measures how much timing margin local transistor mismatch takes in a small sky130A cell set, and which mismatch model predicts it. The cells are its own SPICE netlists, drawn from `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` and sized like their `sky130_fd_sc_hd` twins. Every number comes from its own ngspice runs. The nominal run gives the NLDM tables, and the kit's own local mismatch, sampled with seeds 1 to 200, gives early and late sigma, which are written as LVF `ocv_sigma_*` tables that OpenSTA reads. The sampling error of those 200 samples is taken out with a control variate from the lumped threshold model (method b).

Today the library holds `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__nand3_1`, `sky130_fd_sc_hd__inv_4`, `sky130_fd_sc_hd__nor2_1` and `sky130_fd_sc_hd__a21oi_1` at `tt_025C_1v80`, with sigma by kit Monte Carlo (method a) corrected by method b's control variate on the table grid, and nominal tables whose grid gains slews and loads where the bound between grid points needs them. An arc of several side states (AOI21's B1) also carries each state under its own `when`, whose delay OpenSTA selects under case analysis. The netlist of a transmission-gate `sky130_fd_sc_hd__mux2_1` is built and tested, and the Liberty form of its select pin (a timing group for each sense, as the kit writes its mux) is built, but the cell is not characterised yet. Method b's own sigma and method c's are compared with corrected method a in `reports/methods_tt_025C_1v80.md`, with method b's error split into the propagation error of its surrogate and the model error of its lumped sigma_VT. Method c, the ACM current-mismatch model, injects a current beside each device that scales the DC channel current of a static copy of it by Eq. 6 at the levels of that current (`reports/injection_tt_025C_1v80.md`), and runs as a stage of its own. The choice between the methods keeps method a, and method c's sigma lies a median 1.7 to 2.5 times above it, so no cell has a method c Liberty. The device layer fits the mismatch parameters of both other methods on single devices: A_VT of the lumped threshold model (method b), and N_oi and B_ISQ of the ACM current-mismatch model (method c), reported in `reports/device.md`, and tests both methods for the series association of devices in `reports/series.md`. Everything of the specification that is not built yet stands in `signoff/pending`, one row each.

The package follows the data from the kit to the library. `odspreadbench/device/` holds the single-device sweeps, Monte Carlo and fits and imports only the kit reader, the ngspice runner and the statistics. `odspreadbench/methods/` holds the cell methods on top of it: method b's sensitivity runs and surrogate, the control variate and method c's current injection, `odspreadbench/series/` the series study on top of both, and `odspreadbench/corners/` the choice of the low supply, which also needs the cell flow. The cell flow (method a in `flow.py`, the per-cell tables with methods a and b in `tables.py`), the Liberty writer and the checks are the modules at the top of the package.

## Use

The project runs from a clone that lies beside the shared folder (`../shared`), because `signoff run` compares its locked files with `../shared/lock`. `PDK_ROOT` must name the folder that holds `sky130A`, and ngspice 45, OpenSTA (`sta`), Yosys, `signoff`, make, git and rsync must be on the path. Then:

1. `make deps` makes `.venv` with the interpreter that `SYSTEM_PYTHON` names (`python3` by default) and installs the package there.
2. `make test` runs the unit tests.
3. `make check` rebuilds the CI sample and runs every check and `signoff run`, as CI does.

`bash .ci/run` does the same three steps on a fresh clone and then prints `signoff/pending`.

| command | what it does |
| --- | --- |
| `make deps` | makes the virtual environment `.venv` inside the project and installs the package and its Python dependencies there from PyPI; every other target depends on it and runs that environment's Python |
| `make test` | the unit tests (`pytest`) |
| `make device` | single-device sweeps, ACM parameters, Monte Carlo and fits of A_VT, N_oi and B_ISQ, the series-consistency test and the choice of the low supply, written to `reports/device.md`, `reports/series.md`, `cells/corners.toml` and `cells/mismatch.toml` (the parameters that the cell methods read); nothing is renamed into place unless every step passed, and a low supply other than the one in `cells/corners.toml` stops the run unless `python -m odspreadbench device --replace-supply` is run |
| `make lib` | characterises every cell of `cells/cells.toml`, overwrites the committed `lib/odspreadbench__tt_025C_1v80.lib` and `lib/cells/`, then runs `make check-seeds` |
| `make method-c` | method c (the ACM current-mismatch model injected beside each device) on the table grid of every cell, written to `build/cells/<corner>/<cell>/sigma_c.csv` after a `make lib` |
| `make methods` | writes `reports/methods_tt_025C_1v80.md` and its histogram, methods b and c against corrected method a with method b's propagation and model errors apart, and the choice of method against seeds 201 to 400, from whatever the last `make lib`, `make method-c`, `make check-sigma` and `make check-seeds` left under `build/cells` and `build/verify` (the CI sample's inv_1 included) |
| `python -m odspreadbench propagation --point CELL,RELATED,EDGE,SLEW,LOAD` | the quadratic surrogate against cubic and pair-term variants at one point, on the draws of a Monte Carlo of that point, written to `reports/propagation_tt_025C_1v80.md` |
| `python -m odspreadbench injection` | method c's inversion levels and s against BSIM's current over the inverter's ranges at both supplies, written to `reports/injection_tt_025C_1v80.md` |
| `make check-seeds` | the score of the committed library against a Monte Carlo with seeds 201 to 400 at the check points; every comparison outside its class bound must stand in `signoff/pending` |
| `make check` | runs the device stage's CI subset, rebuilds the CI sample (inv_1) under `build/ci/lib`, runs the sigma check on it and on the committed library, holds the committed library's nominal tables between their grid points to ngspice, maps the small designs with Yosys, holds OpenSTA's timed paths to ngspice and Monte Carlo, and runs `signoff run signoff/odspreadbench.toml` |
| `make check-between` | every nominal table of every timing group of the committed library at the geometric and the arithmetic middle of every table cell and of each of its sides and at the rows of `verify/between.toml`, against direct ngspice runs of the netlist, with the bound 5 % or 2 ps, whichever is larger |
| `make check-sigma` | the sigma check alone, against fresh Monte Carlo at the points of `verify/points.toml`, on the committed library and on the CI sample |
| `make report` | writes `reports/signoff_tt_025C_1v80.md` from the last `make check` and `make check-seeds`, and refuses a check that failed or that was run on another library than the committed one |
| `make lock` | copies the locked sign-off limits into `signoff/` |
| `bash .ci/run` | what CI runs on a fresh clone: checks that the tools are on PATH, then `make deps`, `make test` and `make check`, prints `signoff/pending` and fails when an accuracy check stands on it |

`WORKERS=N` sets the number of parallel ngspice runs (default: every core). Make passes it on as `ODS_WORKERS`, which a direct `python -m odspreadbench` run reads and which must be a whole number of 1 or more. Each run is one ngspice process with one thread. A cold build of both cells (`python -m odspreadbench lib`, the simulation part of `make lib`) took 1066 s on 7 workers, on the working tree that became commit a1b2d79, and `make check-seeds` adds about 3 minutes. Method b adds 590 transient runs to inv_1 and 4,406 to NAND3, against 22,000 and 66,000 of method a. `make lib` on eb4e457 took 1234 s on 8 workers with the inv_1 runs taken from the cache of a CI sample build. `make device` on e6e5b53 took 268 s on 8 workers, with the device stage's Monte Carlo decks taken from the cache of an earlier attempt that stopped after them. A clean-clone `.ci/run` of commit 26e5d39 (five cells, the check between grid points at the middles of every table cell and of its sides included) with an empty HOME took 1403 s on 8 workers, of which `make test` took 233 s and signoff's planted faults 295 s. A two-worker `.ci/run` has not been timed since the CI sample gained method b. `make lib` on c5625c1 took 215 s for the library with every ngspice run taken from the cache, and `make check-seeds` after it about 4 minutes. The sign-off report gives the time of the last CI sample build. The CI sample holds inv_1 alone. NOR2's build took 1086 s on 8 workers (about 8,700 core-seconds, `python -m odspreadbench lib` on the working tree of commit 91e96fe with the cell listed), which is about 72 minutes on two workers by itself, so it cannot join the sample within CI's 60 minutes. AOI21's build took 3842 s on 8 workers (`python -m odspreadbench lib --cells sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__mux2_1` on commit 07dbb78, stopped after AOI21, with low-priority runs beside it for part of the time), with 7,352 runs of method b against 110,000 of method a. `make lib` of the five cells on commit 114805f then took 672 s on 8 workers with every run from the cache. `make lib` on commit 0a8dd90, whose nominal tables first grew their grid, took 3885 s on 8 workers with inv_1's runs and most of NAND3's Monte Carlo taken from the cache of an earlier attempt, and `make lib` on commit 2e08a7e, which grows the grid to 0.9 of the bound, took 260 s with every Monte Carlo and method b run from that cache. `make lib` on commit a7c9db6, whose growth also judges the middles of every table cell's sides, took 3554 s on 7 workers from an empty cache, and `make check-seeds` after it put 0 of 520 comparisons outside their class bound, the worst at 98 %. `make check` on the commit of that library (9b63a6b) passed the check between grid points with 35,524 comparisons (12 of them listed rows), the worst at 87 % of the bound at the geometric middles of the table cells, at 83 % at their arithmetic middles and at 76 % at the middles of their sides, and took 648 s on 8 workers. The mux, with six side states of twelve devices, needs about 1.5 times AOI21's build and was not run to the end.

## Listed misses

Tests that fail stay in the suite as strict expected failures, each with its measured figure, so that `make test` passes while they miss and fails when one starts to pass unnoticed. They are:

| test | what misses |
| --- | --- |
| `tests/test_methods_control.py::test_close_quadratic_narrows_the_interval_and_holds_the_true_value[0.002]` | with a cubic term of 0.002 in the log that the quadratic surrogate lacks, the corrected late sigma misses the true value |
| `tests/test_methods_control.py::test_draw_check_on_inv_1_and_nand3` | the pfet 1/0.15 geometry has 1,200 distinct draws of 1,600, because inv_1 and NAND3 share draws, which is too few for a 2 % standard error |
| `tests/test_methods_current.py::test_method_c_where_the_series_pfet_settles` | method c's wide deck of NOR2's pfet next to the output at z = -2 at 1.5 ns and 0.5 fF stops with a time step too small after the input ramp, where the pfet's drain potential and channel current both vanish |
| `tests/test_methods_injection.py::test_zero_z_leaves_the_drain_current_of_the_plain_device[pfet]` | at the off point the pfet at z = 0 and the plain pfet in the same deck carry 2.2596180482e-10 and 2.2596180396e-10 A, 3.8e-9 apart against a bound of 1e-9, since the moved instances' static copies joined the deck |

## Results and logs

Everything a run writes goes under `build/`, which is not committed. Per-cell results are in `build/cells/<corner>/<cell>/`, the checks' figures in `build/verify/`, signoff's report and tool logs in `build/signoff/`, and parsed results of finished ngspice runs in `build/cache/`, so an interrupted build loses nothing that finished. Each worker runs its decks in `build/runs/worker-<pid>/`, and a failed run leaves its deck and log in `build/runs/failed/`, whose path the error message prints.

## Requirements

| tool | use |
| --- | --- |
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | device models, the tt Liberty header, the twins' index grids and LEF sizes |
| OpenSTA (`sta`) and Yosys | read the written Liberty through `signoff`, map the small designs and time their paths |
| `signoff` | the project's sign-off, installed on the machine; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 | with `venv`; `make deps` installs numpy, scipy, pandas, matplotlib, lmfit, pytest, liberty-parser and sympy from PyPI |

Every package that the specification names is served by PyPI under its own name and is used: lmfit and matplotlib by the device layer, sympy by its tests.

Every target writes under `build/`, which must be writable. `signoff run`, the last step of `make check`, includes the lock check, which compares the project's copies of the locked files with `../shared/lock`, and `make lock` copies them from there. These two, and `.ci/run` through `make check`, need the shared folder `../shared` beside the checkout. No other target reads it.

## Documents

The design is described in `doc/manual.rst`, and the project's own table of review findings is `doc/design_review.rst`. Short reports, each naming the run that made it, are in `reports/`.
