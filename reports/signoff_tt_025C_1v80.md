# Sign-off figures at tt_025C_1v80

These figures come from `make check` on commit 3f91964, finished on 2026-12-20, and from `make check-seeds` on the committed library, finished on 2026-12-20. The signoff verdict of that run was: PASS. This file is written by `python -m odspreadbench report` from `build/verify/` and the signoff report.

| figure | value | bound |
| --- | --- | --- |
| kit median error of delays and slews, plain netlists (signoff reference) | 9.0 % | 25 % |
| sigma comparisons at the check points (200, in lib/odspreadbench__tt_025C_1v80.lib and build/ci/lib/odspreadbench__tt_025C_1v80.lib) that miss their bound | 0 | 0 |
| worst sigma error where the percentage bound lies above the 1 ps floor | 3.7 % | by class, below |
| worst sigma error where the 1 ps floor governs | 0.327 ps | 1 ps |
| worst sigma error as a share of its bound | 33 % | 100 % |

The gated comparison draws seeds 1 to 200, as the tables do. The score draws seeds 201 to 400, which no table saw, at the same check points of the committed library. It is not a gate, and each of its comparisons outside the class bound stands in `signoff/pending`.

| arc class | gated comparisons | gated worst share of the bound | gated bound | seeds 201 to 400: comparisons | median error | worst share of the bound | median half-width of the difference | outside the bound | bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay early | 40 | 16 % | 20 % or 1 ps | 40 | 5.4 % | 60 % | 16.2 % | 0 | 20 % or 1 ps |
| delay late | 40 | 18 % | 20 % or 1 ps | 40 | 5.4 % | 73 % | 16.9 % | 0 | 20 % or 1 ps |
| transition early | 40 | 30 % | 20 % or 1 ps | 40 | 2.2 % | 72 % | 18.0 % | 0 | 20 % or 1 ps |
| transition late | 40 | 33 % | 20 % or 1 ps | 40 | 6.6 % | 79 % | 18.8 % | 0 | 20 % or 1 ps |

| gated class | median bootstrap half-width of the reference | bound |
| --- | --- | --- |
| delay early | 11.1 % | 20 % or 1 ps |
| delay late | 10.8 % | 20 % or 1 ps |
| transition early | 13.3 % | 20 % or 1 ps |
| transition late | 12.5 % | 20 % or 1 ps |

| restored check point | slew (ns) | load (pF) | worst of its comparisons | Liberty and reference (ps) | result |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 A fall | 1 | 0.12 | delay late, 1.0 % | 36.30 and 35.95 | pass |
| sky130_fd_sc_hd__inv_1 A fall | 1.5 | 0.14 | transition early, 2.9 % | 6.05 and 5.88 | pass |
| sky130_fd_sc_hd__inv_1 A rise | 1 | 0.12 | transition early, 0.1 % | 13.57 and 13.56 | pass |
| sky130_fd_sc_hd__inv_1 A rise | 1.5 | 0.14 | delay early, 0.2 % | 18.13 and 18.10 | pass |
| sky130_fd_sc_hd__nand3_1 A fall | 1 | 0.12 | transition early, 0.1 % | 34.49 and 34.47 | pass |
| sky130_fd_sc_hd__nand3_1 A fall | 1.5 | 0.14 | transition early, 0.1 % | 35.90 and 35.87 | pass |
| sky130_fd_sc_hd__nand3_1 A rise | 1 | 0.12 | transition early, 0.2 % | 15.86 and 15.82 | pass |
| sky130_fd_sc_hd__nand3_1 A rise | 1.5 | 0.14 | delay early, 0.3 % | 21.12 and 21.06 | pass |
| sky130_fd_sc_hd__nand3_1 B fall | 1 | 0.12 | delay early, 0.1 % | 44.50 and 44.45 | pass |
| sky130_fd_sc_hd__nand3_1 B fall | 1.5 | 0.14 | transition late, 0.1 % | 46.71 and 46.76 | pass |
| sky130_fd_sc_hd__nand3_1 B rise | 1 | 0.12 | transition early, 0.2 % | 13.72 and 13.70 | pass |
| sky130_fd_sc_hd__nand3_1 B rise | 1.5 | 0.14 | delay early, 0.2 % | 18.39 and 18.35 | pass |
| sky130_fd_sc_hd__nand3_1 C fall | 1 | 0.12 | delay late, 0.1 % | 44.03 and 43.97 | pass |
| sky130_fd_sc_hd__nand3_1 C fall | 1.5 | 0.14 | delay early, 0.2 % | 59.13 and 59.02 | pass |
| sky130_fd_sc_hd__nand3_1 C rise | 1 | 0.12 | transition early, 0.1 % | 15.94 and 15.93 | pass |
| sky130_fd_sc_hd__nand3_1 C rise | 1.5 | 0.14 | transition late, 0.1 % | 16.38 and 16.36 | pass |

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

| timed path | stages | OpenSTA (ps) | ngspice (ps) | error | late sigma, OpenSTA and Monte Carlo (ps) | early sigma, OpenSTA and Monte Carlo (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| small: b rise to y fall | 5 | 273.9 | 270.5 | 1.2 % | 4.69 and 4.75 (-1.2 %) | 4.29 and 4.62 (-7.2 %) |
| small: b rise to z fall | 5 | 245.5 | 246.0 | 0.2 % | 4.15 and 4.28 (-3.1 %) | 3.76 and 4.29 (-12.5 %) |
| chain: a fall to y rise | 1 | 70.8 | 72.2 | 1.9 % | 1.09 and 0.99 (+10.2 %) | 1.00 and 0.91 (+10.8 %) |

| library build, last run | cells | workers | seconds | ngspice runs made | taken from the cache |
| --- | --- | --- | --- | --- | --- |
| build/ci/lib | 1 | 8 | 206 | 202 | 0 |

A build whose runs were taken from the cache times the reading of the cache and the writing of the library, not the simulation.
