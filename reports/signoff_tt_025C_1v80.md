# Sign-off figures at tt_025C_1v80

These figures come from `make check` on commit bc9db31 with uncommitted changes, run on 2026-12-20. The signoff verdict of that run was: PASS. This file is written by `python -m odspreadbench report` from `build/verify/sigma.json` and the signoff report.

| figure | value | bound |
| --- | --- | --- |
| kit median error of delays and slews, plain netlists (signoff reference) | 10.1 % | 25 % |
| sigma comparisons at the check points (80, in lib/odspreadbench__tt_025C_1v80.lib and build/ci/lib/odspreadbench__tt_025C_1v80.lib) that miss their bound | 0 | 0 |
| worst sigma error where the percentage governs (reference of 10 ps or more) | 11.1 % | by class, below |
| worst sigma error where the 1 ps floor governs | 0.339 ps | 1 ps |
| worst sigma error as a share of its bound | 55 % | 100 % |

| arc class | comparisons | median bootstrap half-width of the reference | bound |
| --- | --- | --- | --- |
| delay early | 16 | 18.3 % | 20 % or 1 ps |
| delay late | 16 | 16.1 % | 20 % or 1 ps |
| transition early | 16 | 18.5 % | 20 % or 1 ps |
| transition late | 16 | 16.2 % | 20 % or 1 ps |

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
| small: b rise to y fall | 5 | 273.9 | 270.5 | 1.2 % | 5.36 and 5.00 (+7.3 %) | 3.63 and 4.37 (-17.0 %) |
| small: b rise to z fall | 5 | 245.5 | 246.0 | 0.2 % | 4.55 and 4.25 (+6.9 %) | 3.38 and 4.32 (-21.9 %) |
| chain: a fall to y rise | 1 | 70.8 | 72.2 | 1.9 % | 0.94 and 0.84 (+10.8 %) | 1.16 and 1.05 (+10.1 %) |

| library build, last run | cells | workers | seconds |
| --- | --- | --- | --- |
| build/ci/lib | 1 | not recorded | 8 |
| build/try | 1 | not recorded | 186 |
| lib | 2 | not recorded | 981 |
