# Device mismatch of nfet_01v8 and pfet_01v8

Written by `python -m odspreadbench device --out reports/device.md on commit 31ce45d` into `reports/device.md`.

Single nfet_01v8 and pfet_01v8 devices are swept over inversion level in the linear region and in saturation with the kit's own local mismatch switched on. Method b fits one A_VT for each device type to the threshold shifts, and method c fits N_oi for each geometry through Eq. 5a and one B_ISQ for each device type through Eq. 6 of "MOSFET Mismatch Modeling: A New Approach". The sigma of the drain current is the standard deviation of ln I_D over the instances, and the ratio std/mean is given beside it.

In this kit local mismatch is a threshold shift only, because each instance draws delvto and nothing else. B_ISQ therefore has no physical counterpart here and measures only where Eq. 6 departs from the kit's BSIM model in strong inversion. The paper's 0.35-micron values of N_oi and B_ISQ belong to another process and are not compared.

All fits are made with lmfit on the relative residual of the variance (model over measured, less one). The bootstrap refits each resample with the closed-form least-squares solution of the same objective, which is checked against lmfit on the full set. N_oi is fitted to the points whose target level is 0.1 or below, in both regions. B_ISQ is fitted to the linear-region points whose target level is 10 or above, with N_oi held at its fitted value and B_ISQ held at zero or above, and the unconstrained B_ISQ^2 is given beside it. The target level is the i_f that the gate voltage gives by Eq. 1 with the ACM parameters of the geometry in that region. The i_f and i_r in the tables are read back from each point's nominal drain current, and the N_oi and B_ISQ tables give the range of i_f at the points that were fitted. A_VT and B_ISQ of a device type are fitted at the geometries that the cells use (nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15, pfet_01v8 0.42x0.15, pfet_01v8 1x0.15). Each interval is a 95 % bootstrap interval over the instances, with N_oi fitted again on each resample; a fit that stops at B_ISQ = 0 has no Jacobian, so no interval comes from lmfit. Eq. 4a lies 4.7 % below Eq. 5a at i_f = 0.1 in saturation, so N_oi from points up to that level reads low by a few percent, and B_ISQ^2 takes up that share in strong inversion.

## ACM parameters

| geometry (W x L, um) | used by the cells | V_T0 (V) | n | I_S (A) | I_SQ (A) | N* (m^-2) | linear V_T0 (V) | linear n | linear I_S (A) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.6043 | 1.428 | 3.404e-07 | 2.723e-07 | 1.9057e+15 | 0.5909 | 1.428 | 2.179e-07 |
| nfet_01v8 2x1 | no | 0.6110 | 1.361 | 3.158e-07 | 1.579e-07 | 1.8168e+15 | 0.6122 | 1.361 | 2.352e-07 |
| nfet_01v8 0.42x0.15 | yes | 0.6859 | 1.440 | 4.574e-07 | 1.634e-07 | 1.9224e+15 | 0.7544 | 1.440 | 2.922e-07 |
| nfet_01v8 0.65x0.15 | yes | 0.6851 | 1.500 | 7.959e-07 | 1.837e-07 | 2.0029e+15 | 0.7533 | 1.500 | 4.873e-07 |
| pfet_01v8 5x4 | no | 1.1643 | 2.239 | 3.148e-07 | 2.518e-07 | 2.9312e+15 | 1.1156 | 2.239 | 1.197e-07 |
| pfet_01v8 2x1 | no | 1.1099 | 2.224 | 4.988e-07 | 2.494e-07 | 2.9120e+15 | 1.0611 | 2.224 | 1.711e-07 |
| pfet_01v8 0.42x0.15 | yes | 0.8130 | 2.820 | 8.600e-07 | 3.071e-07 | 3.6919e+15 | 0.8131 | 2.820 | 1.875e-07 |
| pfet_01v8 1x0.15 | yes | 0.6571 | 2.561 | 1.227e-06 | 1.841e-07 | 3.3529e+15 | 0.8189 | 2.561 | 3.970e-07 |

## Threshold mismatch (method b)

sigma_VT = A_VT / sqrt(W L). The kit multiplies the nfet's shift by width and length factors, so the area law fails for the small nfets and the residuals below show by how much.

| device type | fitted at | A_VT from drawn delvto (mV um) | 95 % interval | A_VT from extracted shift (mV um) | 95 % interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 11.50 | 10.49 to 12.31 | 11.61 | 10.58 to 12.43 |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 6.06 | 5.55 to 6.48 | 6.05 | 5.49 to 6.47 |

The residual is the fitted sigma_VT over the measured one, less one. Every geometry of the sweep is listed, including those that the fit did not use.

| geometry | in the fit | sigma_VT of drawn delvto (mV) | A_VT / sqrt(W L) (mV) | residual | sigma_VT of extracted shift (mV) | A_VT / sqrt(W L) (mV) | residual |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.77 | 2.57 | +235.4 % | 0.77 | 2.60 | +237.8 % |
| nfet_01v8 2x1 | no | 2.94 | 8.13 | +176.9 % | 2.93 | 8.21 | +180.6 % |
| nfet_01v8 0.42x0.15 | yes | 51.48 | 45.83 | -11.0 % | 52.23 | 46.26 | -11.4 % |
| nfet_01v8 0.65x0.15 | yes | 34.45 | 36.84 | +6.9 % | 34.71 | 37.18 | +7.1 % |
| pfet_01v8 5x4 | no | 1.35 | 1.36 | +0.4 % | 1.36 | 1.35 | -0.6 % |
| pfet_01v8 2x1 | no | 4.07 | 4.29 | +5.3 % | 4.07 | 4.27 | +5.0 % |
| pfet_01v8 0.42x0.15 | yes | 24.48 | 24.16 | -1.3 % | 23.23 | 24.09 | +3.7 % |
| pfet_01v8 1x0.15 | yes | 15.47 | 15.66 | +1.2 % | 16.35 | 15.61 | -4.5 % |

The largest residual of the nfet_01v8 fit to the drawn delvto is +235.4 % at nfet_01v8 5x4.
The largest residual of the pfet_01v8 fit to the drawn delvto is +5.3 % at pfet_01v8 2x1.

## sigma_VT against the kit expression

The kit expression is 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) for the nfet and 5.856 mV um / sqrt(W L) for the pfet, with W and L in um. The interval is a 95 % bootstrap interval over instances.

| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) | drawn over kit | extracted over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | 200 | 51.48 | 52.23 | 46.22 to 57.75 | 55.45 | 0.928 | 0.942 |
| nfet_01v8 0.65x0.15 | 200 | 34.45 | 34.71 | 31.22 to 37.99 | 32.19 | 1.070 | 1.078 |
| nfet_01v8 2x1 | 200 | 2.94 | 2.93 | 2.53 to 3.29 | 2.80 | 1.049 | 1.045 |
| nfet_01v8 5x4 | 200 | 0.77 | 0.77 | 0.69 to 0.85 | 0.77 | 0.998 | 1.000 |
| pfet_01v8 0.42x0.15 | 200 | 24.48 | 23.23 | 20.52 to 25.69 | 23.33 | 1.049 | 0.996 |
| pfet_01v8 1x0.15 | 200 | 15.47 | 16.35 | 14.63 to 17.99 | 15.12 | 1.023 | 1.081 |
| pfet_01v8 2x1 | 200 | 4.07 | 4.07 | 3.66 to 4.46 | 4.14 | 0.984 | 0.983 |
| pfet_01v8 5x4 | 200 | 1.35 | 1.36 | 1.24 to 1.48 | 1.31 | 1.031 | 1.038 |

## N_oi (method c)

N_oi follows from Eq. 5a, sigma^2 = N_oi / (W L N*^2). The last two columns check it against the weak-inversion relation sigma(ln I_D) = sigma_VT / (n phi_t), with sigma_VT of the drawn delvto at the same geometry.

| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) | interval from | (sigma_VT sqrt(W L) N* / (n phi_t))^2 (cm^-2) | fitted over that |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 8 | 0.0001605 to 0.1271 | 2.843e+12 | 2.274e+12 to 3.472e+12 | instances | 3.176e+12 | 0.895 |
| nfet_01v8 2x1 | 8 | 0.0001835 to 0.1395 | 4.033e+12 | 3.091e+12 to 5.146e+12 | instances | 4.658e+12 | 0.866 |
| nfet_01v8 0.42x0.15 | 8 | 0.0001384 to 0.1408 | 4.300e+13 | 3.436e+13 to 5.274e+13 | instances | 4.507e+13 | 0.954 |
| nfet_01v8 0.65x0.15 | 8 | 0.0001378 to 0.1367 | 2.945e+13 | 2.408e+13 to 3.522e+13 | instances | 3.124e+13 | 0.943 |
| pfet_01v8 5x4 | 8 | 5.426e-06 to 0.09777 | 1.273e+13 | 1.041e+13 to 1.503e+13 | instances | 9.472e+12 | 1.344 |
| pfet_01v8 2x1 | 8 | 5.324e-06 to 0.09799 | 1.129e+13 | 9.187e+12 to 1.366e+13 | instances | 8.615e+12 | 1.311 |
| pfet_01v8 0.42x0.15 | 8 | 1.464e-05 to 0.09139 | 9.834e+12 | 7.653e+12 to 1.222e+13 | instances | 9.805e+12 | 1.003 |
| pfet_01v8 1x0.15 | 8 | 5.63e-05 to 0.107 | 7.746e+12 | 6.176e+12 to 9.456e+12 | instances | 9.317e+12 | 0.831 |

## B_ISQ (method c)

| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 4 | 10.73 to 115 | 1.345 | 1.100 to 1.541 | 1.81 | 1.21 to 2.38 | instances |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 4 | 9.401 to 67.06 | 0.000 | 0.000 to 0.000 | -0.879 | -1.01 to -0.731 | instances |

Each geometry fitted on its own, with its own N_oi:

| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 2 | 10.23 to 86.63 | 0.000 | 0.000 to 0.000 | -0.157 | -0.191 to -0.125 | instances |
| nfet_01v8 2x1 | 3 | 10.72 to 810 | 0.262 | 0.229 to 0.296 | 0.0686 | 0.0526 to 0.0876 | instances |
| nfet_01v8 0.42x0.15 | 2 | 10.87 to 115 | 2.158 | 1.653 to 2.700 | 4.66 | 2.73 to 7.29 | instances |
| nfet_01v8 0.65x0.15 | 2 | 10.73 to 109.2 | 1.001 | 0.778 to 1.213 | 1.00 | 0.606 to 1.47 | instances |
| pfet_01v8 5x4 | 2 | 9.48 to 63.64 | 0.000 | 0.000 to 0.000 | -1.48 | -1.74 to -1.21 | instances |
| pfet_01v8 2x1 | 2 | 9.494 to 63.91 | 0.000 | 0.000 to 0.000 | -1.39 | -1.68 to -1.13 | instances |
| pfet_01v8 0.42x0.15 | 2 | 9.401 to 56.76 | 0.000 | 0.000 to 0.000 | -1.02 | -1.27 to -0.796 | instances |
| pfet_01v8 1x0.15 | 2 | 9.654 to 67.06 | 0.000 | 0.000 to 0.000 | -0.704 | -0.857 to -0.562 | instances |

## Eq. 6 against the kit Monte Carlo

Eq. 6 is evaluated with the N_oi of each geometry and the B_ISQ of its device type at the i_f and i_r of each point. A point whose Monte Carlo interval does not hold Eq. 6 is a miss and is listed below.

![nfet_01v8: sigma of ln I_D against inversion level](device_nfet_01v8.png)

![pfet_01v8: sigma of ln I_D against inversion level](device_pfet_01v8.png)

| geometry | region | target level | i_f | i_r | V_G (V) | V_DS (V) | Monte Carlo sigma of ln I_D (%) | 95 % interval (%) | std/mean (%) | Eq. 6 (%) | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | linear | 0.0001 | 0.0001457 | 6.691e-05 | 0.3510 | 0.02 | 147.12 | 130.15 to 162.66 | 148.70 | 136.00 | 0.924 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.001 | 0.001586 | 0.0007284 | 0.4362 | 0.02 | 144.65 | 127.88 to 160.12 | 142.26 | 135.92 | 0.940 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.01 | 0.01614 | 0.007425 | 0.5215 | 0.02 | 137.56 | 121.29 to 152.81 | 127.79 | 135.21 | 0.983 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.1 | 0.1408 | 0.06584 | 0.6075 | 0.02 | 122.66 | 107.55 to 137.20 | 105.75 | 129.51 | 1.056 | yes |
| nfet_01v8 0.42x0.15 | linear | 1 | 1.065 | 0.5465 | 0.7001 | 0.02 | 98.33 | 85.05 to 111.63 | 79.18 | 101.62 | 1.033 | yes |
| nfet_01v8 0.42x0.15 | linear | 10 | 10.87 | 7.486 | 0.8342 | 0.02 | 57.63 | 48.18 to 67.57 | 45.42 | 43.13 | 0.748 | MISS |
| nfet_01v8 0.42x0.15 | linear | 100 | 115 | 100.3 | 1.1337 | 0.02 | 15.39 | 13.15 to 17.85 | 14.34 | 14.11 | 0.916 | yes |
| nfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.42x0.15 | saturation | 0.0001 | 0.0001384 | 5.185e-35 | 0.2825 | 1.8 | 141.05 | 124.82 to 155.94 | 142.50 | 136.00 | 0.964 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.001 | 0.001373 | 5.147e-34 | 0.3677 | 1.8 | 140.16 | 123.92 to 155.07 | 140.01 | 135.96 | 0.970 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.01 | 0.01328 | 4.995e-33 | 0.4530 | 1.8 | 137.20 | 121.35 to 151.91 | 133.17 | 135.55 | 0.988 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.1 | 0.1209 | 4.667e-32 | 0.5390 | 1.8 | 129.35 | 114.01 to 143.79 | 118.07 | 132.15 | 1.022 | yes |
| nfet_01v8 0.42x0.15 | saturation | 1 | 1.035 | 4.895e-31 | 0.6316 | 1.8 | 111.64 | 97.66 to 125.30 | 93.68 | 112.73 | 1.010 | yes |
| nfet_01v8 0.42x0.15 | saturation | 10 | 10.44 | 1.933e-29 | 0.7657 | 1.8 | 74.36 | 63.50 to 85.72 | 59.47 | 65.88 | 0.886 | yes |
| nfet_01v8 0.42x0.15 | saturation | 100 | 98.23 | 5.237e-26 | 1.0652 | 1.8 | 23.53 | 20.10 to 27.25 | 21.30 | 29.88 | 1.270 | MISS |
| nfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | linear | 0.0001 | 0.0001401 | 6.435e-05 | 0.3329 | 0.02 | 93.73 | 84.30 to 102.58 | 102.18 | 86.87 | 0.927 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.001 | 0.00152 | 0.0006981 | 0.4217 | 0.02 | 92.25 | 82.97 to 100.95 | 99.18 | 86.83 | 0.941 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.01 | 0.01548 | 0.007124 | 0.5106 | 0.02 | 87.99 | 79.16 to 96.32 | 91.55 | 86.39 | 0.982 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.1 | 0.1367 | 0.06389 | 0.6002 | 0.02 | 78.47 | 70.54 to 86.14 | 77.68 | 82.85 | 1.056 | yes |
| nfet_01v8 0.65x0.15 | linear | 1 | 1.059 | 0.5427 | 0.6967 | 0.02 | 62.07 | 55.52 to 68.43 | 58.30 | 65.03 | 1.048 | yes |
| nfet_01v8 0.65x0.15 | linear | 10 | 10.73 | 7.374 | 0.8364 | 0.02 | 33.87 | 29.93 to 37.78 | 31.16 | 27.83 | 0.822 | MISS |
| nfet_01v8 0.65x0.15 | linear | 100 | 109.2 | 94.96 | 1.1485 | 0.02 | 9.03 | 8.07 to 9.98 | 8.87 | 9.58 | 1.061 | yes |
| nfet_01v8 0.65x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | saturation | 0.0001 | 0.0001378 | 5.162e-35 | 0.2648 | 1.8 | 89.94 | 80.90 to 98.43 | 97.53 | 86.87 | 0.966 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.001 | 0.001366 | 5.121e-34 | 0.3535 | 1.8 | 89.35 | 80.36 to 97.78 | 96.34 | 86.85 | 0.972 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.01 | 0.01322 | 4.969e-33 | 0.4424 | 1.8 | 87.55 | 78.71 to 95.80 | 92.92 | 86.59 | 0.989 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.1 | 0.1204 | 4.648e-32 | 0.5320 | 1.8 | 82.57 | 74.25 to 90.40 | 84.51 | 84.42 | 1.022 | yes |
| nfet_01v8 0.65x0.15 | saturation | 1 | 1.034 | 4.889e-31 | 0.6285 | 1.8 | 70.70 | 63.46 to 77.80 | 68.35 | 72.03 | 1.019 | yes |
| nfet_01v8 0.65x0.15 | saturation | 10 | 10.4 | 1.917e-29 | 0.7682 | 1.8 | 45.22 | 40.21 to 50.05 | 42.01 | 42.19 | 0.933 | yes |
| nfet_01v8 0.65x0.15 | saturation | 100 | 94.77 | 4.309e-26 | 1.0803 | 1.8 | 13.88 | 12.40 to 15.35 | 13.52 | 19.52 | 1.406 | MISS |
| nfet_01v8 0.65x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 2x1 | linear | 0.0001 | 0.0001855 | 8.517e-05 | 0.2309 | 0.02 | 8.34 | 7.20 to 9.39 | 8.32 | 7.87 | 0.944 | yes |
| nfet_01v8 2x1 | linear | 0.001 | 0.001819 | 0.0008351 | 0.3115 | 0.02 | 8.22 | 7.10 to 9.26 | 8.20 | 7.87 | 0.957 | yes |
| nfet_01v8 2x1 | linear | 0.01 | 0.01688 | 0.007768 | 0.3921 | 0.02 | 7.89 | 6.81 to 8.89 | 7.86 | 7.83 | 0.992 | yes |
| nfet_01v8 2x1 | linear | 0.1 | 0.1395 | 0.0652 | 0.4733 | 0.02 | 7.13 | 6.16 to 8.03 | 7.10 | 7.51 | 1.053 | yes |
| nfet_01v8 2x1 | linear | 1 | 1.058 | 0.5423 | 0.5609 | 0.02 | 5.71 | 4.93 to 6.43 | 5.69 | 5.92 | 1.036 | yes |
| nfet_01v8 2x1 | linear | 10 | 10.72 | 7.364 | 0.6876 | 0.02 | 3.00 | 2.59 to 3.38 | 2.99 | 2.65 | 0.886 | yes |
| nfet_01v8 2x1 | linear | 100 | 121.9 | 106.8 | 0.9707 | 0.02 | 0.86 | 0.74 to 0.97 | 0.86 | 1.20 | 1.391 | MISS |
| nfet_01v8 2x1 | linear | 1000 | 810 | 767.8 | 1.7682 | 0.02 | 0.33 | 0.28 to 0.37 | 0.33 | 0.99 | 3.021 | MISS |
| nfet_01v8 2x1 | saturation | 0.0001 | 0.0001835 | 6.875e-35 | 0.2298 | 1.8 | 8.34 | 7.20 to 9.39 | 8.32 | 7.87 | 0.944 | yes |
| nfet_01v8 2x1 | saturation | 0.001 | 0.001799 | 6.745e-34 | 0.3103 | 1.8 | 8.23 | 7.10 to 9.27 | 8.20 | 7.87 | 0.957 | yes |
| nfet_01v8 2x1 | saturation | 0.01 | 0.01672 | 6.293e-33 | 0.3909 | 1.8 | 7.91 | 6.83 to 8.91 | 7.88 | 7.84 | 0.991 | yes |
| nfet_01v8 2x1 | saturation | 0.1 | 0.1385 | 5.371e-32 | 0.4722 | 1.8 | 7.25 | 6.26 to 8.17 | 7.22 | 7.62 | 1.052 | yes |
| nfet_01v8 2x1 | saturation | 1 | 1.056 | 5.017e-31 | 0.5597 | 1.8 | 6.30 | 5.44 to 7.09 | 6.27 | 6.53 | 1.036 | yes |
| nfet_01v8 2x1 | saturation | 10 | 10.65 | 2.02e-29 | 0.6864 | 1.8 | 4.24 | 3.66 to 4.77 | 4.22 | 3.87 | 0.914 | yes |
| nfet_01v8 2x1 | saturation | 100 | 115.9 | 1.342e-25 | 0.9695 | 1.8 | 1.47 | 1.27 to 1.65 | 1.46 | 1.85 | 1.260 | MISS |
| nfet_01v8 2x1 | saturation | 1000 | 805 | 1.614e-17 | 1.7670 | 1.8 | 0.50 | 0.43 to 0.56 | 0.50 | 1.19 | 2.393 | MISS |
| nfet_01v8 5x4 | linear | 0.0001 | 0.0001605 | 7.367e-05 | 0.1910 | 0.02 | 2.09 | 1.87 to 2.33 | 2.09 | 2.00 | 0.957 | yes |
| nfet_01v8 5x4 | linear | 0.001 | 0.00158 | 0.0007256 | 0.2754 | 0.02 | 2.07 | 1.85 to 2.30 | 2.07 | 2.00 | 0.968 | yes |
| nfet_01v8 5x4 | linear | 0.01 | 0.01486 | 0.006836 | 0.3600 | 0.02 | 2.00 | 1.78 to 2.22 | 2.00 | 1.99 | 0.998 | yes |
| nfet_01v8 5x4 | linear | 0.1 | 0.1271 | 0.05935 | 0.4452 | 0.02 | 1.83 | 1.64 to 2.04 | 1.84 | 1.92 | 1.044 | yes |
| nfet_01v8 5x4 | linear | 1 | 1.035 | 0.5298 | 0.5371 | 0.02 | 1.48 | 1.33 to 1.65 | 1.49 | 1.52 | 1.022 | yes |
| nfet_01v8 5x4 | linear | 10 | 10.23 | 6.983 | 0.6700 | 0.02 | 0.70 | 0.63 to 0.78 | 0.70 | 0.71 | 1.008 | yes |
| nfet_01v8 5x4 | linear | 100 | 86.63 | 74.15 | 0.9669 | 0.02 | 0.20 | 0.18 to 0.22 | 0.20 | 0.37 | 1.867 | MISS |
| nfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 5x4 | saturation | 0.0001 | 0.0001651 | 6.187e-35 | 0.2044 | 1.8 | 2.09 | 1.87 to 2.32 | 2.09 | 2.00 | 0.958 | yes |
| nfet_01v8 5x4 | saturation | 0.001 | 0.001618 | 6.067e-34 | 0.2888 | 1.8 | 2.06 | 1.84 to 2.29 | 2.06 | 2.00 | 0.971 | yes |
| nfet_01v8 5x4 | saturation | 0.01 | 0.01504 | 5.657e-33 | 0.3734 | 1.8 | 1.98 | 1.77 to 2.21 | 1.99 | 1.99 | 1.005 | yes |
| nfet_01v8 5x4 | saturation | 0.1 | 0.1264 | 4.886e-32 | 0.4586 | 1.8 | 1.85 | 1.65 to 2.05 | 1.85 | 1.94 | 1.051 | yes |
| nfet_01v8 5x4 | saturation | 1 | 1.03 | 4.87e-31 | 0.5505 | 1.8 | 1.64 | 1.47 to 1.82 | 1.64 | 1.67 | 1.016 | yes |
| nfet_01v8 5x4 | saturation | 10 | 10.12 | 1.807e-29 | 0.6834 | 1.8 | 0.98 | 0.88 to 1.09 | 0.98 | 1.01 | 1.033 | yes |
| nfet_01v8 5x4 | saturation | 100 | 85 | 2.431e-26 | 0.9803 | 1.8 | 0.34 | 0.31 to 0.38 | 0.34 | 0.54 | 1.583 | MISS |
| nfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | linear | 0.0001 | 1.464e-05 | 6.724e-06 | 0.0230 | 0.02 | 57.56 | 50.75 to 63.75 | 66.29 | 33.84 | 0.588 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.001 | 0.0006032 | 0.000277 | 0.1899 | 0.02 | 44.54 | 39.21 to 49.30 | 46.83 | 33.83 | 0.760 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.01 | 0.009156 | 0.004209 | 0.3569 | 0.02 | 32.66 | 28.75 to 36.19 | 34.06 | 33.73 | 1.033 | yes |
| pfet_01v8 0.42x0.15 | linear | 0.1 | 0.09139 | 0.04247 | 0.5254 | 0.02 | 30.09 | 26.50 to 33.35 | 31.53 | 32.76 | 1.089 | yes |
| pfet_01v8 0.42x0.15 | linear | 1 | 0.9681 | 0.4926 | 0.7068 | 0.02 | 24.43 | 21.54 to 27.03 | 24.42 | 25.81 | 1.056 | yes |
| pfet_01v8 0.42x0.15 | linear | 10 | 9.401 | 6.344 | 0.9694 | 0.02 | 8.40 | 7.37 to 9.33 | 8.30 | 11.42 | 1.360 | MISS |
| pfet_01v8 0.42x0.15 | linear | 100 | 56.76 | 47.01 | 1.5560 | 0.02 | 2.41 | 2.12 to 2.67 | 2.41 | 4.66 | 1.934 | MISS |
| pfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | saturation | 0.0001 | 2.419e-05 | 9.066e-36 | 0.0229 | 1.8 | 51.13 | 45.16 to 56.54 | 57.92 | 33.84 | 0.662 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 0.001 | 0.0006884 | 2.58e-34 | 0.1898 | 1.8 | 38.96 | 34.28 to 43.17 | 40.45 | 33.83 | 0.868 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 0.01 | 0.008397 | 3.153e-33 | 0.3568 | 1.8 | 30.98 | 27.27 to 34.36 | 32.43 | 33.77 | 1.090 | yes |
| pfet_01v8 0.42x0.15 | saturation | 0.1 | 0.08297 | 3.173e-32 | 0.5252 | 1.8 | 30.74 | 27.05 to 34.06 | 32.52 | 33.17 | 1.079 | yes |
| pfet_01v8 0.42x0.15 | saturation | 1 | 0.954 | 4.438e-31 | 0.7067 | 1.8 | 27.32 | 24.09 to 30.25 | 27.65 | 28.36 | 1.038 | yes |
| pfet_01v8 0.42x0.15 | saturation | 10 | 9.364 | 1.53e-29 | 0.9693 | 1.8 | 12.15 | 10.69 to 13.49 | 12.06 | 16.91 | 1.391 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 100 | 60.99 | 4.979e-27 | 1.5559 | 1.8 | 4.32 | 3.81 to 4.79 | 4.32 | 8.80 | 2.036 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | linear | 0.0001 | 5.63e-05 | 2.585e-05 | 0.1014 | 0.02 | 34.85 | 31.20 to 38.35 | 34.21 | 21.43 | 0.615 | MISS |
| pfet_01v8 1x0.15 | linear | 0.001 | 0.001251 | 0.0005746 | 0.2529 | 0.02 | 25.20 | 22.50 to 27.79 | 24.58 | 21.42 | 0.850 | MISS |
| pfet_01v8 1x0.15 | linear | 0.01 | 0.01282 | 0.005897 | 0.4046 | 0.02 | 20.22 | 18.10 to 22.24 | 19.91 | 21.33 | 1.055 | yes |
| pfet_01v8 1x0.15 | linear | 0.1 | 0.107 | 0.04982 | 0.5576 | 0.02 | 19.36 | 17.35 to 21.30 | 19.12 | 20.64 | 1.066 | yes |
| pfet_01v8 1x0.15 | linear | 1 | 0.9916 | 0.5056 | 0.7223 | 0.02 | 16.34 | 14.60 to 18.04 | 15.99 | 16.26 | 0.995 | yes |
| pfet_01v8 1x0.15 | linear | 10 | 9.654 | 6.538 | 0.9608 | 0.02 | 6.02 | 5.36 to 6.67 | 5.95 | 7.14 | 1.186 | MISS |
| pfet_01v8 1x0.15 | linear | 100 | 67.06 | 56.3 | 1.4936 | 0.02 | 1.65 | 1.47 to 1.81 | 1.64 | 2.71 | 1.647 | MISS |
| pfet_01v8 1x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | saturation | 0.0001 | 7.079e-05 | 2.653e-35 | -0.0604 | 1.8 | 29.79 | 26.65 to 32.77 | 29.15 | 21.43 | 0.720 | MISS |
| pfet_01v8 1x0.15 | saturation | 0.001 | 0.001043 | 3.91e-34 | 0.0911 | 1.8 | 21.80 | 19.50 to 24.01 | 21.37 | 21.43 | 0.983 | yes |
| pfet_01v8 1x0.15 | saturation | 0.01 | 0.009347 | 3.511e-33 | 0.2428 | 1.8 | 19.56 | 17.54 to 21.54 | 19.34 | 21.38 | 1.093 | yes |
| pfet_01v8 1x0.15 | saturation | 0.1 | 0.08393 | 3.211e-32 | 0.3958 | 1.8 | 20.85 | 18.71 to 22.96 | 20.68 | 21.00 | 1.007 | yes |
| pfet_01v8 1x0.15 | saturation | 1 | 0.9591 | 4.467e-31 | 0.5605 | 1.8 | 18.84 | 16.83 to 20.77 | 18.42 | 17.95 | 0.953 | yes |
| pfet_01v8 1x0.15 | saturation | 10 | 9.482 | 1.571e-29 | 0.7990 | 1.8 | 8.30 | 7.41 to 9.18 | 8.18 | 10.67 | 1.285 | MISS |
| pfet_01v8 1x0.15 | saturation | 100 | 69.48 | 9.022e-27 | 1.3318 | 1.8 | 2.65 | 2.37 to 2.91 | 2.64 | 5.30 | 2.005 | MISS |
| pfet_01v8 1x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | linear | 0.0001 | 5.324e-06 | 2.444e-06 | 0.4379 | 0.02 | 12.53 | 11.25 to 13.73 | 12.53 | 8.16 | 0.651 | MISS |
| pfet_01v8 2x1 | linear | 0.001 | 0.0002813 | 0.0001292 | 0.5695 | 0.02 | 11.68 | 10.49 to 12.81 | 11.67 | 8.16 | 0.698 | MISS |
| pfet_01v8 2x1 | linear | 0.01 | 0.008042 | 0.003696 | 0.7013 | 0.02 | 8.79 | 7.89 to 9.63 | 8.77 | 8.14 | 0.925 | yes |
| pfet_01v8 2x1 | linear | 0.1 | 0.09799 | 0.04557 | 0.8341 | 0.02 | 6.84 | 6.14 to 7.50 | 6.83 | 7.88 | 1.152 | MISS |
| pfet_01v8 2x1 | linear | 1 | 0.9816 | 0.5 | 0.9772 | 0.02 | 5.51 | 4.94 to 6.03 | 5.50 | 6.20 | 1.126 | MISS |
| pfet_01v8 2x1 | linear | 10 | 9.494 | 6.415 | 1.1843 | 0.02 | 2.15 | 1.93 to 2.36 | 2.15 | 2.74 | 1.274 | MISS |
| pfet_01v8 2x1 | linear | 100 | 63.91 | 53.45 | 1.6470 | 0.02 | 0.67 | 0.60 to 0.73 | 0.67 | 1.06 | 1.585 | MISS |
| pfet_01v8 2x1 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | saturation | 0.0001 | 8.416e-06 | 3.153e-36 | 0.4868 | 1.8 | 12.42 | 11.15 to 13.61 | 12.41 | 8.16 | 0.657 | MISS |
| pfet_01v8 2x1 | saturation | 0.001 | 0.0003835 | 1.437e-34 | 0.6184 | 1.8 | 10.80 | 9.70 to 11.83 | 10.78 | 8.16 | 0.755 | MISS |
| pfet_01v8 2x1 | saturation | 0.01 | 0.007713 | 2.896e-33 | 0.7501 | 1.8 | 7.87 | 7.07 to 8.63 | 7.86 | 8.14 | 1.034 | yes |
| pfet_01v8 2x1 | saturation | 0.1 | 0.08359 | 3.198e-32 | 0.8830 | 1.8 | 7.10 | 6.37 to 7.78 | 7.09 | 8.00 | 1.127 | MISS |
| pfet_01v8 2x1 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0261 | 1.8 | 6.31 | 5.67 to 6.91 | 6.30 | 6.83 | 1.082 | yes |
| pfet_01v8 2x1 | saturation | 10 | 9.418 | 1.549e-29 | 1.2332 | 1.8 | 3.01 | 2.70 to 3.30 | 3.01 | 4.07 | 1.350 | MISS |
| pfet_01v8 2x1 | saturation | 100 | 67.6 | 7.936e-27 | 1.6959 | 1.8 | 1.16 | 1.04 to 1.27 | 1.16 | 2.04 | 1.755 | MISS |
| pfet_01v8 2x1 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | linear | 0.0001 | 5.426e-06 | 2.491e-06 | 0.4883 | 0.02 | 4.12 | 3.75 to 4.49 | 4.13 | 2.72 | 0.660 | MISS |
| pfet_01v8 5x4 | linear | 0.001 | 0.0002811 | 0.0001291 | 0.6208 | 0.02 | 3.87 | 3.51 to 4.22 | 3.88 | 2.72 | 0.704 | MISS |
| pfet_01v8 5x4 | linear | 0.01 | 0.00801 | 0.003682 | 0.7534 | 0.02 | 2.93 | 2.66 to 3.20 | 2.93 | 2.71 | 0.926 | yes |
| pfet_01v8 5x4 | linear | 0.1 | 0.09777 | 0.04547 | 0.8872 | 0.02 | 2.28 | 2.07 to 2.49 | 2.29 | 2.63 | 1.152 | MISS |
| pfet_01v8 5x4 | linear | 1 | 0.9808 | 0.4996 | 1.0312 | 0.02 | 1.85 | 1.68 to 2.01 | 1.85 | 2.07 | 1.121 | MISS |
| pfet_01v8 5x4 | linear | 10 | 9.48 | 6.404 | 1.2397 | 0.02 | 0.73 | 0.66 to 0.80 | 0.73 | 0.91 | 1.253 | MISS |
| pfet_01v8 5x4 | linear | 100 | 63.64 | 53.21 | 1.7054 | 0.02 | 0.23 | 0.21 to 0.25 | 0.23 | 0.35 | 1.529 | MISS |
| pfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | saturation | 0.0001 | 8.464e-06 | 3.172e-36 | 0.5370 | 1.8 | 4.10 | 3.72 to 4.47 | 4.11 | 2.72 | 0.664 | MISS |
| pfet_01v8 5x4 | saturation | 0.001 | 0.0003812 | 1.429e-34 | 0.6695 | 1.8 | 3.59 | 3.26 to 3.91 | 3.59 | 2.72 | 0.759 | MISS |
| pfet_01v8 5x4 | saturation | 0.01 | 0.007701 | 2.891e-33 | 0.8021 | 1.8 | 2.63 | 2.39 to 2.87 | 2.63 | 2.72 | 1.034 | yes |
| pfet_01v8 5x4 | saturation | 0.1 | 0.0836 | 3.198e-32 | 0.9358 | 1.8 | 2.37 | 2.15 to 2.58 | 2.37 | 2.67 | 1.127 | MISS |
| pfet_01v8 5x4 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0799 | 1.8 | 2.11 | 1.92 to 2.30 | 2.11 | 2.28 | 1.081 | yes |
| pfet_01v8 5x4 | saturation | 10 | 9.417 | 1.549e-29 | 1.2884 | 1.8 | 1.01 | 0.92 to 1.11 | 1.02 | 1.36 | 1.338 | MISS |
| pfet_01v8 5x4 | saturation | 100 | 67.92 | 8.114e-27 | 1.7541 | 1.8 | 0.40 | 0.36 to 0.43 | 0.40 | 0.68 | 1.719 | MISS |
| pfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |

The largest departure of Eq. 6 from the Monte Carlo, by device type and region:

| device type | region | geometry | target level | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | nfet_01v8 2x1 | 1000 | 3.021 | no |
| nfet_01v8 | saturation | nfet_01v8 2x1 | 1000 | 2.393 | no |
| pfet_01v8 | linear | pfet_01v8 0.42x0.15 | 100 | 1.934 | no |
| pfet_01v8 | saturation | pfet_01v8 0.42x0.15 | 100 | 2.036 | no |

## Unreachable levels

- nfet_01v8 0.42x0.15, linear, target level 1000: level not reachable
- nfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable
- nfet_01v8 0.65x0.15, linear, target level 1000: level not reachable
- nfet_01v8 0.65x0.15, saturation, target level 1000: level not reachable
- nfet_01v8 5x4, linear, target level 1000: level not reachable
- nfet_01v8 5x4, saturation, target level 1000: level not reachable
- pfet_01v8 0.42x0.15, linear, target level 1000: level not reachable
- pfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable
- pfet_01v8 1x0.15, linear, target level 1000: level not reachable
- pfet_01v8 1x0.15, saturation, target level 1000: level not reachable
- pfet_01v8 2x1, linear, target level 1000: level not reachable
- pfet_01v8 2x1, saturation, target level 1000: level not reachable
- pfet_01v8 5x4, linear, target level 1000: level not reachable
- pfet_01v8 5x4, saturation, target level 1000: level not reachable

## Misses

- nfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 43.13 %, the Monte Carlo 57.63 % (48.18 to 67.57 %), a ratio of 0.748
- nfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 29.88 %, the Monte Carlo 23.53 % (20.10 to 27.25 %), a ratio of 1.270
- nfet_01v8 0.65x0.15, linear, target level 10: Eq. 6 gives 27.83 %, the Monte Carlo 33.87 % (29.93 to 37.78 %), a ratio of 0.822
- nfet_01v8 0.65x0.15, saturation, target level 100: Eq. 6 gives 19.52 %, the Monte Carlo 13.88 % (12.40 to 15.35 %), a ratio of 1.406
- nfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.20 %, the Monte Carlo 0.86 % (0.74 to 0.97 %), a ratio of 1.391
- nfet_01v8 2x1, linear, target level 1000: Eq. 6 gives 0.99 %, the Monte Carlo 0.33 % (0.28 to 0.37 %), a ratio of 3.021
- nfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 1.85 %, the Monte Carlo 1.47 % (1.27 to 1.65 %), a ratio of 1.260
- nfet_01v8 2x1, saturation, target level 1000: Eq. 6 gives 1.19 %, the Monte Carlo 0.50 % (0.43 to 0.56 %), a ratio of 2.393
- nfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.37 %, the Monte Carlo 0.20 % (0.18 to 0.22 %), a ratio of 1.867
- nfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.54 %, the Monte Carlo 0.34 % (0.31 to 0.38 %), a ratio of 1.583
- pfet_01v8 0.42x0.15, linear, target level 0.0001: Eq. 6 gives 33.84 %, the Monte Carlo 57.56 % (50.75 to 63.75 %), a ratio of 0.588
- pfet_01v8 0.42x0.15, linear, target level 0.001: Eq. 6 gives 33.83 %, the Monte Carlo 44.54 % (39.21 to 49.30 %), a ratio of 0.760
- pfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 11.42 %, the Monte Carlo 8.40 % (7.37 to 9.33 %), a ratio of 1.360
- pfet_01v8 0.42x0.15, linear, target level 100: Eq. 6 gives 4.66 %, the Monte Carlo 2.41 % (2.12 to 2.67 %), a ratio of 1.934
- pfet_01v8 0.42x0.15, saturation, target level 0.0001: Eq. 6 gives 33.84 %, the Monte Carlo 51.13 % (45.16 to 56.54 %), a ratio of 0.662
- pfet_01v8 0.42x0.15, saturation, target level 0.001: Eq. 6 gives 33.83 %, the Monte Carlo 38.96 % (34.28 to 43.17 %), a ratio of 0.868
- pfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 16.91 %, the Monte Carlo 12.15 % (10.69 to 13.49 %), a ratio of 1.391
- pfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 8.80 %, the Monte Carlo 4.32 % (3.81 to 4.79 %), a ratio of 2.036
- pfet_01v8 1x0.15, linear, target level 0.0001: Eq. 6 gives 21.43 %, the Monte Carlo 34.85 % (31.20 to 38.35 %), a ratio of 0.615
- pfet_01v8 1x0.15, linear, target level 0.001: Eq. 6 gives 21.42 %, the Monte Carlo 25.20 % (22.50 to 27.79 %), a ratio of 0.850
- pfet_01v8 1x0.15, linear, target level 10: Eq. 6 gives 7.14 %, the Monte Carlo 6.02 % (5.36 to 6.67 %), a ratio of 1.186
- pfet_01v8 1x0.15, linear, target level 100: Eq. 6 gives 2.71 %, the Monte Carlo 1.65 % (1.47 to 1.81 %), a ratio of 1.647
- pfet_01v8 1x0.15, saturation, target level 0.0001: Eq. 6 gives 21.43 %, the Monte Carlo 29.79 % (26.65 to 32.77 %), a ratio of 0.720
- pfet_01v8 1x0.15, saturation, target level 10: Eq. 6 gives 10.67 %, the Monte Carlo 8.30 % (7.41 to 9.18 %), a ratio of 1.285
- pfet_01v8 1x0.15, saturation, target level 100: Eq. 6 gives 5.30 %, the Monte Carlo 2.65 % (2.37 to 2.91 %), a ratio of 2.005
- pfet_01v8 2x1, linear, target level 0.0001: Eq. 6 gives 8.16 %, the Monte Carlo 12.53 % (11.25 to 13.73 %), a ratio of 0.651
- pfet_01v8 2x1, linear, target level 0.001: Eq. 6 gives 8.16 %, the Monte Carlo 11.68 % (10.49 to 12.81 %), a ratio of 0.698
- pfet_01v8 2x1, linear, target level 0.1: Eq. 6 gives 7.88 %, the Monte Carlo 6.84 % (6.14 to 7.50 %), a ratio of 1.152
- pfet_01v8 2x1, linear, target level 1: Eq. 6 gives 6.20 %, the Monte Carlo 5.51 % (4.94 to 6.03 %), a ratio of 1.126
- pfet_01v8 2x1, linear, target level 10: Eq. 6 gives 2.74 %, the Monte Carlo 2.15 % (1.93 to 2.36 %), a ratio of 1.274
- pfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.06 %, the Monte Carlo 0.67 % (0.60 to 0.73 %), a ratio of 1.585
- pfet_01v8 2x1, saturation, target level 0.0001: Eq. 6 gives 8.16 %, the Monte Carlo 12.42 % (11.15 to 13.61 %), a ratio of 0.657
- pfet_01v8 2x1, saturation, target level 0.001: Eq. 6 gives 8.16 %, the Monte Carlo 10.80 % (9.70 to 11.83 %), a ratio of 0.755
- pfet_01v8 2x1, saturation, target level 0.1: Eq. 6 gives 8.00 %, the Monte Carlo 7.10 % (6.37 to 7.78 %), a ratio of 1.127
- pfet_01v8 2x1, saturation, target level 10: Eq. 6 gives 4.07 %, the Monte Carlo 3.01 % (2.70 to 3.30 %), a ratio of 1.350
- pfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 2.04 %, the Monte Carlo 1.16 % (1.04 to 1.27 %), a ratio of 1.755
- pfet_01v8 5x4, linear, target level 0.0001: Eq. 6 gives 2.72 %, the Monte Carlo 4.12 % (3.75 to 4.49 %), a ratio of 0.660
- pfet_01v8 5x4, linear, target level 0.001: Eq. 6 gives 2.72 %, the Monte Carlo 3.87 % (3.51 to 4.22 %), a ratio of 0.704
- pfet_01v8 5x4, linear, target level 0.1: Eq. 6 gives 2.63 %, the Monte Carlo 2.28 % (2.07 to 2.49 %), a ratio of 1.152
- pfet_01v8 5x4, linear, target level 1: Eq. 6 gives 2.07 %, the Monte Carlo 1.85 % (1.68 to 2.01 %), a ratio of 1.121
- pfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.91 %, the Monte Carlo 0.73 % (0.66 to 0.80 %), a ratio of 1.253
- pfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.35 %, the Monte Carlo 0.23 % (0.21 to 0.25 %), a ratio of 1.529
- pfet_01v8 5x4, saturation, target level 0.0001: Eq. 6 gives 2.72 %, the Monte Carlo 4.10 % (3.72 to 4.47 %), a ratio of 0.664
- pfet_01v8 5x4, saturation, target level 0.001: Eq. 6 gives 2.72 %, the Monte Carlo 3.59 % (3.26 to 3.91 %), a ratio of 0.759
- pfet_01v8 5x4, saturation, target level 0.1: Eq. 6 gives 2.67 %, the Monte Carlo 2.37 % (2.15 to 2.58 %), a ratio of 1.127
- pfet_01v8 5x4, saturation, target level 10: Eq. 6 gives 1.36 %, the Monte Carlo 1.01 % (0.92 to 1.11 %), a ratio of 1.338
- pfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.68 %, the Monte Carlo 0.40 % (0.36 to 0.43 %), a ratio of 1.719

## Low supply

The low supply is the highest multiple of 10 mV at which both devices of sky130_fd_sc_hd__inv_1, nfet_01v8 0.65/0.15 and pfet_01v8 1/0.15, stay below inversion level 10 with the gate-source voltage at the supply and the source at 0 V. The fitted level is i_f from Eq. 1 of "MOSFET Mismatch Modeling: A New Approach" with each device's saturation-region V_T0, n and I_S, because the inverter's devices switch with the drain far from the source. The direct level is the drain current of a nominal ngspice run of the device alone at 25 C, with the gate at the supply, over the fitted I_S, once with the drain at the supply as in the inverter and once at 1.8 V, the drain of the sweep that the parameters were fitted to. In saturation i_r is negligible (at most 5.4e-12 by the fit at these biases), so I_D / I_S is i_f.

Written by `python -m odspreadbench supply --report reports/device.md on commit 31ce45d` into `build/device/supply.json` and `cells/corners.toml` in 0 s, with 0 ngspice runs and 4 taken from the cache.

The fit gives 0.76 V and the direct runs with the drain at the supply confirm it. The fitted level of nfet_01v8 0.65/0.15 reaches 10 at 0.77 V.

| device | fitted at 0.76 V | direct at 0.76 V, drain at 0.76 V | direct at 0.76 V, drain at 1.8 V | fitted at 0.77 V | direct at 0.77 V, drain at 0.77 V | direct at 0.77 V, drain at 1.8 V |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | 9.04 | 5.14 | 9.35 | 10.21 | 5.96 | 10.63 |
| pfet_01v8 1/0.15 | 7.49 | 2.40 | 7.26 | 8.09 | 2.71 | 7.80 |

At 0.76 V the direct level with the drain at the supply is 0.57 and 0.32 of the fitted one for the nfet and the pfet, and with the drain at 1.8 V it is 1.03 and 0.97 of it. The fitted saturation parameters carry the effect of a 1.8 V drain on the current of these short devices, so at the supply that the rule picks from the fit the inverter's devices sit at lower levels than the fitted ones.

The low corner is tt_025C_0v76. Its slew axis is the 1.8 V twin slew axis scaled by the ratio of sky130_fd_sc_hd__inv_1's nominal delays at 0.76 V and at 1.8 V, each the mean of the rise and fall delays from the arc deck at slew 0.122474 ns and load 0.00952062 pF, the middle point of the twin grid. The ratio is 1.594 ns over 0.09455 ns, or 16.86. The load axis is each cell's twin load axis, unchanged.

| output edge | delay at 1.8 V (ns) | delay at 0.76 V (ns) |
| --- | --- | --- |
| rise | 0.1087 | 1.914 |
| fall | 0.08037 | 1.274 |

| slew at 1.8 V (ns) | slew at 0.76 V (ns) |
| --- | --- |
| 0.01 | 0.168595 |
| 0.0230506 | 0.388621 |
| 0.0531329 | 0.895794 |
| 0.122474 | 2.06485 |
| 0.282311 | 4.75962 |
| 0.650743 | 10.9712 |
| 1.5 | 25.2892 |

The cells of tt_025C_0v76 are built in release 2.
