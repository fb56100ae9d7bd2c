# Device mismatch of nfet_01v8 and pfet_01v8

Written for tests/test_methods_injection_report.py: a row of the per-geometry table has lost a cell.

Each geometry fitted on its own, with its own N_oi:

| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | 2 | 10.73 to 109.2 | 0.907 | 0.842 to 0.972 | 0.822 | 0.709 to 0.945 |
| pfet_01v8 1x0.15 | 2 | 9.654 to 67.06 | 0.000 | 0.000 to 0.000 | -0.664 | -0.710 to -0.618 | instances |
