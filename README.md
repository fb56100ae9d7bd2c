# odspreadbench

odspreadbench measures how much timing margin local transistor mismatch takes in a small sky130A cell set, and which mismatch model predicts it. The cells are its own SPICE netlists, drawn from `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` and sized like their `sky130_fd_sc_hd` twins. Every number comes from its own ngspice runs. The nominal run gives the NLDM tables, and the kit's own local mismatch, sampled with seeds 1 to 200, gives early and late sigma, which are written as LVF `ocv_sigma_*` tables that OpenSTA reads.

Today the library holds `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__nand3_1` at `tt_025C_1v80`, with sigma by kit Monte Carlo (method a). Everything of the specification that is not built yet stands in `signoff/pending`, one row each.

## Use

| command | what it does |
| --- | --- |
| `make lib` | installs the Python packages it needs, then characterises every cell of `cells/cells.toml` and writes `lib/odspreadbench__tt_025C_1v80.lib` and one cell-group file a cell under `lib/cells/` |
| `make test` | installs the Python packages it needs, then runs the unit tests (`pytest`) |
| `make check` | rebuilds the CI sample (inv_1) under `build/ci/lib`, runs the sigma check on it and on the committed library, maps the small designs with Yosys, holds OpenSTA's timed paths to ngspice and Monte Carlo, and runs `signoff run signoff/odspreadbench.toml` |
| `make check-sigma` | the sigma check alone, against fresh Monte Carlo at the points of `verify/points.toml` |
| `make report` | writes `reports/signoff_tt_025C_1v80.md` from the last `make check` |
| `make lock` | copies the locked sign-off limits into `signoff/` |

`WORKERS=N` sets the number of parallel ngspice runs (default: every core). Each run is one ngspice process with one thread. Results of finished runs are kept under `build/cache/`, so an interrupted build loses nothing that finished.

## Requirements

| tool | use |
| --- | --- |
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | device models, the tt Liberty header, the twins' index grids and LEF sizes |
| OpenSTA (`sta`) and Yosys | read the written Liberty through `signoff`, map the small designs and time their paths |
| `signoff` | the project's sign-off, installed on the machine; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 | numpy, scipy, pandas, matplotlib, lmfit, pytest, liberty-parser and sympy, installed from PyPI by `make deps` |

Every package that the specification names is served by PyPI and used under its own name.

## Documents

The design is described in `doc/manual.rst`, and the project's own table of review findings is `doc/design_review.rst`. Short reports, each naming the run that made it, are in `reports/`.
