# Sign-off figures at tt_025C_1v80

These figures come from `make check` on commit 9b63a6b, finished on 2026-12-22, and from `make check-seeds` on the committed library, finished on 2026-12-22. The signoff verdict of that run was: PASS. This file is written by `python -m odspreadbench report` from `build/verify/` and the signoff report.

| figure | value | bound |
| --- | --- | --- |
| kit median error of delays and slews, plain netlists (signoff reference) | 11.5 % | 25 % |
| sigma comparisons at the check points (560, in lib/odspreadbench__tt_025C_1v80.lib and build/ci/lib/odspreadbench__tt_025C_1v80.lib) that miss their bound | 0 | 0 |
| worst sigma error where the percentage bound lies above the 1 ps floor | 5.0 % | by class, below |
| worst sigma error where the 1 ps floor governs | 0.857 ps | 1 ps |
| worst sigma error as a share of its bound | 86 % | 100 % |
| nominal table comparisons between grid points (35524, of which 12 listed rows) that miss 5 % or 2 ps | 0 | 0 |
| worst nominal table error between grid points as a share of its bound | 87 % | 100 % |
| the same at the arithmetic middles of the table cells, which the grid's growth never ran | 83 % | 100 % |
| the same at the geometric and arithmetic middles of the table cells' sides | 76 % | 100 % |

The sigma tables of the library are by method a with method b's control variate (kit Monte Carlo, seeds 1 to 200, less method b's surrogate at the same draws, plus the surrogate's value under the kit's own sigma of each instance), as its opening comments say. The gated comparison draws seeds 1 to 200, as the tables do. The score draws seeds 201 to 400, which no table saw, at the same check points of the committed library. It is not a gate, and each of its comparisons outside the class bound stands in `signoff/pending`. Both references carry method b's control variate: the sample estimate, less method b's surrogate estimated over the same draws, plus the surrogate's value under the kit's own sigma of each instance. The error against the plain sample estimate, which holds no surrogate, is given beside it.

| arc class | gated comparisons | gated worst share of the bound | gated bound | seeds 201 to 400: comparisons | median error against the corrected reference | median error against the plain reference | worst share of the bound | median half-width of the difference | outside the bound | bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay early | 130 | 50 % | 10 % or 1 ps | 130 | 0.2 % | 3.6 % | 48 % | 0.2 % | 0 | 10 % or 1 ps |
| delay late | 130 | 44 % | 10 % or 1 ps | 130 | 0.2 % | 5.2 % | 43 % | 0.2 % | 0 | 10 % or 1 ps |
| transition early | 130 | 84 % | 10 % or 1 ps | 130 | 0.6 % | 3.5 % | 98 % | 0.6 % | 0 | 10 % or 1 ps |
| transition late | 130 | 86 % | 10 % or 1 ps | 130 | 0.5 % | 5.7 % | 84 % | 0.6 % | 0 | 10 % or 1 ps |

| gated class | median bootstrap half-width of the plain reference | median bootstrap half-width of the corrected reference | bound |
| --- | --- | --- | --- |
| delay early | 10.6 % | 0.1 % | 10 % or 1 ps |
| delay late | 10.8 % | 0.1 % | 10 % or 1 ps |
| transition early | 11.1 % | 0.4 % | 10 % or 1 ps |
| transition late | 11.1 % | 0.4 % | 10 % or 1 ps |

| restored check point | slew (ns) | load (pF) | worst of its comparisons | Liberty and reference (ps) | result |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 A fall | 1 | 0.12 | transition early, 1.0 % | 9.99 and 9.89 | pass |
| sky130_fd_sc_hd__inv_1 A fall | 1.5 | 0.14 | transition early, 3.1 % | 6.61 and 6.41 | pass |
| sky130_fd_sc_hd__inv_1 A rise | 1 | 0.12 | transition early, 0.1 % | 14.68 and 14.67 | pass |
| sky130_fd_sc_hd__inv_1 A rise | 1.5 | 0.14 | delay early, 0.2 % | 19.48 and 19.45 | pass |
| sky130_fd_sc_hd__nand3_1 A fall | 1 | 0.12 | transition early, 0.2 % | 34.33 and 34.27 | pass |
| sky130_fd_sc_hd__nand3_1 A fall | 1.5 | 0.14 | transition late, 0.1 % | 39.19 and 39.15 | pass |
| sky130_fd_sc_hd__nand3_1 A rise | 1 | 0.12 | transition late, 0.3 % | 15.55 and 15.51 | pass |
| sky130_fd_sc_hd__nand3_1 A rise | 1.5 | 0.14 | delay early, 0.2 % | 19.68 and 19.64 | pass |
| sky130_fd_sc_hd__nand3_1 B fall | 1 | 0.12 | transition late, 0.2 % | 38.84 and 38.90 | pass |
| sky130_fd_sc_hd__nand3_1 B fall | 1.5 | 0.14 | transition late, 0.2 % | 43.18 and 43.26 | pass |
| sky130_fd_sc_hd__nand3_1 B rise | 1 | 0.12 | transition early, 0.2 % | 14.83 and 14.80 | pass |
| sky130_fd_sc_hd__nand3_1 B rise | 1.5 | 0.14 | delay early, 0.2 % | 19.81 and 19.77 | pass |
| sky130_fd_sc_hd__nand3_1 C fall | 1 | 0.12 | delay early, 0.1 % | 44.53 and 44.48 | pass |
| sky130_fd_sc_hd__nand3_1 C fall | 1.5 | 0.14 | delay early, 0.2 % | 58.34 and 58.23 | pass |
| sky130_fd_sc_hd__nand3_1 C rise | 1 | 0.12 | transition early, 0.1 % | 14.97 and 14.96 | pass |
| sky130_fd_sc_hd__nand3_1 C rise | 1.5 | 0.14 | transition early, 0.3 % | 15.35 and 15.31 | pass |

| signoff check | result |
| --- | --- |
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | n/a |
| rebuilt | pass |
| goals | n/a |
| faults | pass |

| timed path | stages | OpenSTA, side inputs held (ps) | OpenSTA, not held (ps) | ngspice (ps) | error | late sigma, OpenSTA and Monte Carlo (ps) | early sigma, OpenSTA and Monte Carlo (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| small: b rise to y fall | 3 | 171.1 | 171.1 | 173.2 | 1.2 % | 3.93 and 4.40 (-10.7 %) | 3.79 and 4.18 (-9.3 %) |
| small: c fall to z rise | 3 | 182.8 | 182.8 | 179.9 | 1.6 % | 2.30 and 2.30 (-0.2 %) | 2.13 and 2.25 (-5.1 %) |
| aoi: c rise to y rise | 2 | 142.3 | 142.3 | 140.7 | 1.1 % | 2.90 and 3.11 (-6.8 %) | 2.85 and 3.03 (-6.0 %) |
| aoi: a rise to z rise | 2 | 155.8 | 170.2 | 153.3 | 1.6 % | 3.21 and 3.34 (-4.1 %) | 3.13 and 3.22 (-2.8 %) |
| chain: a fall to y rise | 1 | 72.2 | 72.2 | 72.2 | 0.0 % | 1.11 and 0.99 (+11.9 %) | 1.08 and 0.91 (+19.1 %) |

| library build, last run | cells | workers | seconds | ngspice runs made | taken from the cache |
| --- | --- | --- | --- | --- | --- |
| build/ci/lib | 1 | 8 | 16 | 0 | 337 |
| lib | 5 | 7 | 3554 | 1358 | 435 |

A build whose runs were taken from the cache times the reading of the cache and the writing of the library, not the simulation.
