# Sign-off figures at tt_025C_1v80

These figures come from `make check` on commit 09f5739, run on 2026-12-20. The signoff verdict of that run was: PASS. This file is written by `python -m odspreadbench report` from `build/verify/sigma.json` and the signoff report.

| figure | value | bound |
| --- | --- | --- |
| kit median error of delays and slews, plain netlists (signoff reference) | 9.0 % | 25 % |
| sigma comparisons at the check points (120, in lib/odspreadbench__tt_025C_1v80.lib and build/ci/lib/odspreadbench__tt_025C_1v80.lib) that miss their bound | 0 | 0 |
| worst sigma error where the percentage governs (reference of 10 ps or more) | 3.7 % | by class, below |
| worst sigma error where the 1 ps floor governs | 0.327 ps | 1 ps |
| worst sigma error as a share of its bound | 33 % | 100 % |

| arc class | comparisons | median bootstrap half-width of the reference | bound |
| --- | --- | --- | --- |
| delay early | 24 | 11.1 % | 20 % or 1 ps |
| delay late | 24 | 10.7 % | 20 % or 1 ps |
| transition early | 24 | 13.1 % | 20 % or 1 ps |
| transition late | 24 | 12.5 % | 20 % or 1 ps |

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

| library build, last run | cells | workers | seconds |
| --- | --- | --- | --- |
| build/ci/lib | 1 | 8 | 11 |
| lib | 2 | 8 | 1584 |
