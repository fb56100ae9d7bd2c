# Device mismatch of nfet_01v8 and pfet_01v8

Written by `python -m odspreadbench device --out reports/device.md on commit 23451f3` into `reports/device.md`.

Single nfet_01v8 and pfet_01v8 devices are swept over inversion level in the linear region and in saturation with the kit's own local mismatch switched on. Method b fits one A_VT for each device type to the threshold shifts, and method c fits N_oi for each geometry through Eq. 5a and one B_ISQ for each device type through Eq. 6 of "MOSFET Mismatch Modeling: A New Approach". The sigma of the drain current is the standard deviation of ln I_D over the instances, and the ratio std/mean is given beside it.

In this kit local mismatch is a threshold shift only, because each instance draws delvto and nothing else. B_ISQ therefore has no physical counterpart here and measures only where Eq. 6 departs from the kit's BSIM model in strong inversion. The paper's 0.35-micron values of N_oi and B_ISQ belong to another process and are not compared.

All fits are made with lmfit on the relative residual of the variance (model over measured, less one). The bootstrap refits each resample with the closed-form least-squares solution of the same objective, which is checked against lmfit on the full set. N_oi is fitted to the points whose target level is 0.1 or below, in both regions. B_ISQ is fitted to the linear-region points whose target level is 10 or above, with N_oi held at its fitted value and B_ISQ held at zero or above, and the unconstrained B_ISQ^2 is given beside it. The target level is the i_f that the gate voltage gives by Eq. 1 with the ACM parameters of the geometry in that region. The i_f and i_r in the tables are read back from each point's nominal drain current, and the N_oi and B_ISQ tables give the range of i_f at the points that were fitted. A_VT and B_ISQ of a device type are fitted at the geometries that the cells use (nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15, pfet_01v8 0.42x0.15, pfet_01v8 1x0.15). Each interval is a 95 % bootstrap interval over the instances, with N_oi fitted again on each resample; a fit that stops at B_ISQ = 0 has no Jacobian, so no interval comes from lmfit. Eq. 4a lies 4.7 % below Eq. 5a at i_f = 0.1 in saturation, so N_oi from points up to that level reads low by a few percent, and B_ISQ^2 takes up that share in strong inversion.

## ACM parameters

| geometry (W x L, um) | used by the cells | V_T0 (V) | n | I_S (A) | I_SQ (A) | N* (m^-2) | linear V_T0 (V) | linear n | linear I_S (A) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.5978 | 1.394 | 3.021e-07 | 2.417e-07 | 1.8605e+15 | 0.5874 | 1.400 | 2.068e-07 |
| nfet_01v8 2x1 | no | 0.6016 | 1.326 | 2.634e-07 | 1.317e-07 | 1.7699e+15 | 0.6080 | 1.333 | 2.200e-07 |
| nfet_01v8 0.42x0.15 | yes | 0.6773 | 1.400 | 3.909e-07 | 1.396e-07 | 1.8688e+15 | 0.7392 | 1.350 | 2.315e-07 |
| nfet_01v8 0.65x0.15 | yes | 0.6764 | 1.459 | 6.837e-07 | 1.578e-07 | 1.9481e+15 | 0.7383 | 1.406 | 3.911e-07 |
| pfet_01v8 5x4 | no | 1.1643 | 2.239 | 3.148e-07 | 2.518e-07 | 2.9312e+15 | 1.0296 | 1.575 | 4.425e-08 |
| pfet_01v8 2x1 | no | 1.1099 | 2.224 | 4.988e-07 | 2.494e-07 | 2.9120e+15 | 0.9536 | 1.478 | 4.641e-08 |
| pfet_01v8 0.42x0.15 | yes | 0.8132 | 2.820 | 8.610e-07 | 3.075e-07 | 3.6919e+15 | 0.7967 | 2.638 | 1.648e-07 |
| pfet_01v8 1x0.15 | yes | 0.6573 | 2.561 | 1.229e-06 | 1.843e-07 | 3.3529e+15 | 0.8051 | 2.422 | 3.527e-07 |

## Threshold mismatch (method b)

sigma_VT = A_VT / sqrt(W L). The kit multiplies the nfet's shift by width and length factors, so the area law fails for the small nfets and the residuals below show by how much.

| device type | fitted at | A_VT from drawn delvto (mV um) | 95 % interval | A_VT from extracted shift (mV um) | 95 % interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 11.50 | 10.49 to 12.31 | 11.61 | 10.58 to 12.43 |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 6.06 | 5.55 to 6.48 | 6.16 | 5.56 to 6.63 |

The residual is the fitted sigma_VT over the measured one, less one. Every geometry of the sweep is listed, including those that the fit did not use.

| geometry | in the fit | sigma_VT of drawn delvto (mV) | A_VT / sqrt(W L) (mV) | residual | sigma_VT of extracted shift (mV) | A_VT / sqrt(W L) (mV) | residual |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.77 | 2.57 | +235.4 % | 0.77 | 2.60 | +237.8 % |
| nfet_01v8 2x1 | no | 2.94 | 8.13 | +176.9 % | 2.93 | 8.21 | +180.6 % |
| nfet_01v8 0.42x0.15 | yes | 51.48 | 45.83 | -11.0 % | 52.23 | 46.26 | -11.4 % |
| nfet_01v8 0.65x0.15 | yes | 34.45 | 36.84 | +6.9 % | 34.71 | 37.18 | +7.1 % |
| pfet_01v8 5x4 | no | 1.35 | 1.36 | +0.4 % | 1.36 | 1.38 | +1.4 % |
| pfet_01v8 2x1 | no | 4.07 | 4.29 | +5.3 % | 4.07 | 4.36 | +7.1 % |
| pfet_01v8 0.42x0.15 | yes | 24.48 | 24.16 | -1.3 % | 23.22 | 24.55 | +5.7 % |
| pfet_01v8 1x0.15 | yes | 15.47 | 15.66 | +1.2 % | 17.33 | 15.91 | -8.2 % |

The largest residual of the nfet_01v8 fit to the drawn delvto is +235.4 % at nfet_01v8 5x4.
The largest residual of the pfet_01v8 fit to the drawn delvto is +5.3 % at pfet_01v8 2x1.

## sigma_VT against the kit expression

The kit expression is 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) for the nfet and 5.856 mV um / sqrt(W L) for the pfet, with W and L in um. The interval is a 95 % bootstrap interval over instances.

| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) | drawn over kit | extracted over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | 200 | 51.48 | 52.23 | 46.22 to 57.75 | 55.45 | 0.928 | 0.942 |
| nfet_01v8 0.65x0.15 | 200 | 34.45 | 34.71 | 31.22 to 37.99 | 32.19 | 1.070 | 1.078 |
| nfet_01v8 2x1 | 200 | 2.94 | 2.93 | 2.52 to 3.29 | 2.80 | 1.049 | 1.045 |
| nfet_01v8 5x4 | 200 | 0.77 | 0.77 | 0.69 to 0.85 | 0.77 | 0.998 | 1.000 |
| pfet_01v8 0.42x0.15 | 200 | 24.48 | 23.22 | 20.51 to 25.68 | 23.33 | 1.049 | 0.995 |
| pfet_01v8 1x0.15 | 200 | 15.47 | 17.33 | 15.50 to 19.06 | 15.12 | 1.023 | 1.146 |
| pfet_01v8 2x1 | 200 | 4.07 | 4.07 | 3.65 to 4.46 | 4.14 | 0.984 | 0.983 |
| pfet_01v8 5x4 | 200 | 1.35 | 1.36 | 1.24 to 1.48 | 1.31 | 1.031 | 1.038 |

## N_oi (method c)

N_oi follows from Eq. 5a, sigma^2 = N_oi / (W L N*^2). The last two columns check it against the weak-inversion relation sigma(ln I_D) = sigma_VT / (n phi_t), with sigma_VT of the drawn delvto at the same geometry.

| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) | interval from | (sigma_VT sqrt(W L) N* / (n phi_t))^2 (cm^-2) | fitted over that |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 8 | 0.0001901 to 0.1324 | 2.713e+12 | 2.170e+12 to 3.313e+12 | instances | 3.176e+12 | 0.854 |
| nfet_01v8 2x1 | 8 | 0.0002202 to 0.1444 | 3.845e+12 | 2.946e+12 to 4.905e+12 | instances | 4.658e+12 | 0.825 |
| nfet_01v8 0.42x0.15 | 8 | 0.0001739 to 0.1546 | 4.088e+13 | 3.271e+13 to 5.012e+13 | instances | 4.507e+13 | 0.907 |
| nfet_01v8 0.65x0.15 | 8 | 0.0001726 to 0.1512 | 2.800e+13 | 2.290e+13 to 3.348e+13 | instances | 3.124e+13 | 0.896 |
| pfet_01v8 5x4 | 8 | 8.464e-06 to 0.1965 | 1.275e+13 | 1.042e+13 to 1.505e+13 | instances | 9.472e+12 | 1.346 |
| pfet_01v8 2x1 | 8 | 8.416e-06 to 0.214 | 1.150e+13 | 9.361e+12 to 1.392e+13 | instances | 8.615e+12 | 1.335 |
| pfet_01v8 0.42x0.15 | 8 | 2.427e-05 to 0.1071 | 9.772e+12 | 7.605e+12 to 1.214e+13 | instances | 9.805e+12 | 0.997 |
| pfet_01v8 1x0.15 | 8 | 7.101e-05 to 0.1213 | 7.707e+12 | 6.145e+12 to 9.408e+12 | instances | 9.317e+12 | 0.827 |

## B_ISQ (method c)

| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 4 | 11.07 to 146.6 | 2.480 | 2.169 to 2.735 | 6.15 | 4.70 to 7.48 | instances |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 4 | 9.609 to 74.09 | 0.000 | 0.000 to 0.000 | -0.688 | -0.788 to -0.571 | instances |

Each geometry fitted on its own, with its own N_oi:

| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 3 | 10.32 to 539.4 | 0.000 | 0.000 to 0.000 | -0.0202 | -0.0247 to -0.0162 | instances |
| nfet_01v8 2x1 | 3 | 10.82 to 892 | 0.302 | 0.264 to 0.341 | 0.0910 | 0.0697 to 0.116 | instances |
| nfet_01v8 0.42x0.15 | 2 | 11.23 to 146.6 | 3.405 | 2.810 to 4.069 | 11.6 | 7.90 to 16.6 | instances |
| nfet_01v8 0.65x0.15 | 2 | 11.07 to 136.3 | 2.160 | 1.887 to 2.425 | 4.67 | 3.56 to 5.88 | instances |
| pfet_01v8 5x4 | 2 | 11.35 to 154.6 | 1.378 | 1.246 to 1.498 | 1.90 | 1.55 to 2.24 | instances |
| pfet_01v8 2x1 | 2 | 11.95 to 218.6 | 1.576 | 1.422 to 1.733 | 2.48 | 2.02 to 3.00 | instances |
| pfet_01v8 0.42x0.15 | 2 | 9.609 to 63.41 | 0.000 | 0.000 to 0.000 | -0.811 | -1.01 to -0.633 | instances |
| pfet_01v8 1x0.15 | 2 | 9.845 to 74.09 | 0.000 | 0.000 to 0.000 | -0.538 | -0.653 to -0.431 | instances |

## Eq. 6 against the kit Monte Carlo

Eq. 6 is evaluated with the N_oi of each geometry and the B_ISQ of its device type at the i_f and i_r of each point. A point whose Monte Carlo interval does not hold Eq. 6 is a miss and is listed below.

![nfet_01v8: sigma of ln I_D against inversion level](device_nfet_01v8.png)

![pfet_01v8: sigma of ln I_D against inversion level](device_pfet_01v8.png)

| geometry | region | target level | i_f | i_r | V_G (V) | V_DS (V) | Monte Carlo sigma of ln I_D (%) | 95 % interval (%) | std/mean (%) | Eq. 6 (%) | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | linear | 0.0001 | 0.0002443 | 0.0001122 | 0.3611 | 0.02 | 146.98 | 130.01 to 162.53 | 148.23 | 136.66 | 0.930 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.001 | 0.002283 | 0.001048 | 0.4409 | 0.02 | 144.41 | 127.67 to 159.86 | 141.70 | 136.56 | 0.946 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.01 | 0.02005 | 0.00923 | 0.5209 | 0.02 | 137.64 | 121.35 to 152.89 | 127.92 | 135.69 | 0.986 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.1 | 0.1546 | 0.07242 | 0.6015 | 0.02 | 123.97 | 108.73 to 138.57 | 107.42 | 129.59 | 1.045 | yes |
| nfet_01v8 0.42x0.15 | linear | 1 | 1.081 | 0.5551 | 0.6883 | 0.02 | 101.79 | 88.33 to 115.37 | 82.56 | 101.94 | 1.001 | yes |
| nfet_01v8 0.42x0.15 | linear | 10 | 11.23 | 7.763 | 0.8140 | 0.02 | 63.41 | 53.30 to 73.99 | 49.72 | 43.41 | 0.685 | MISS |
| nfet_01v8 0.42x0.15 | linear | 100 | 146.6 | 129.8 | 1.0947 | 0.02 | 17.49 | 14.82 to 20.42 | 16.06 | 15.21 | 0.870 | yes |
| nfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.42x0.15 | saturation | 0.0001 | 0.0001739 | 6.516e-35 | 0.2851 | 1.8 | 141.04 | 124.80 to 155.93 | 142.45 | 136.66 | 0.969 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.001 | 0.001618 | 6.066e-34 | 0.3680 | 1.8 | 140.15 | 123.91 to 155.07 | 140.00 | 136.62 | 0.975 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.01 | 0.01471 | 5.531e-33 | 0.4509 | 1.8 | 137.32 | 121.44 to 152.03 | 133.42 | 136.17 | 0.992 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.1 | 0.1265 | 4.889e-32 | 0.5345 | 1.8 | 129.94 | 114.54 to 144.41 | 119.09 | 132.64 | 1.021 | yes |
| nfet_01v8 0.42x0.15 | saturation | 1 | 1.041 | 4.932e-31 | 0.6245 | 1.8 | 113.35 | 99.22 to 127.09 | 95.66 | 113.28 | 0.999 | yes |
| nfet_01v8 0.42x0.15 | saturation | 10 | 10.54 | 1.975e-29 | 0.7549 | 1.8 | 77.38 | 66.18 to 89.05 | 61.86 | 66.40 | 0.858 | yes |
| nfet_01v8 0.42x0.15 | saturation | 100 | 106.4 | 8.163e-26 | 1.0461 | 1.8 | 25.01 | 21.32 to 29.04 | 22.48 | 30.24 | 1.209 | MISS |
| nfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | linear | 0.0001 | 0.0002382 | 0.0001094 | 0.3444 | 0.02 | 93.63 | 84.20 to 102.46 | 101.95 | 87.35 | 0.933 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.001 | 0.002216 | 0.001018 | 0.4276 | 0.02 | 92.08 | 82.81 to 100.77 | 98.85 | 87.29 | 0.948 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.01 | 0.01946 | 0.008956 | 0.5109 | 0.02 | 87.97 | 79.13 to 96.30 | 91.51 | 86.75 | 0.986 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.1 | 0.1512 | 0.07078 | 0.5948 | 0.02 | 79.21 | 71.20 to 86.93 | 78.65 | 82.93 | 1.047 | yes |
| nfet_01v8 0.65x0.15 | linear | 1 | 1.075 | 0.5518 | 0.6853 | 0.02 | 64.29 | 57.51 to 70.83 | 60.72 | 65.31 | 1.016 | yes |
| nfet_01v8 0.65x0.15 | linear | 10 | 11.07 | 7.641 | 0.8162 | 0.02 | 37.58 | 33.26 to 41.85 | 34.45 | 28.30 | 0.753 | MISS |
| nfet_01v8 0.65x0.15 | linear | 100 | 136.3 | 120.2 | 1.1086 | 0.02 | 10.16 | 9.06 to 11.26 | 9.94 | 11.03 | 1.086 | yes |
| nfet_01v8 0.65x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | saturation | 0.0001 | 0.0001726 | 6.469e-35 | 0.2676 | 1.8 | 89.93 | 80.89 to 98.42 | 97.50 | 87.35 | 0.971 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.001 | 0.001607 | 6.025e-34 | 0.3540 | 1.8 | 89.35 | 80.35 to 97.78 | 96.33 | 87.32 | 0.977 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.01 | 0.01462 | 5.498e-33 | 0.4404 | 1.8 | 87.61 | 78.77 to 95.88 | 93.04 | 87.04 | 0.993 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.1 | 0.126 | 4.869e-32 | 0.5275 | 1.8 | 82.94 | 74.59 to 90.78 | 85.09 | 84.80 | 1.022 | yes |
| nfet_01v8 0.65x0.15 | saturation | 1 | 1.04 | 4.926e-31 | 0.6214 | 1.8 | 71.83 | 64.47 to 78.99 | 69.72 | 72.46 | 1.009 | yes |
| nfet_01v8 0.65x0.15 | saturation | 10 | 10.51 | 1.96e-29 | 0.7573 | 1.8 | 47.18 | 42.00 to 52.21 | 43.85 | 42.69 | 0.905 | yes |
| nfet_01v8 0.65x0.15 | saturation | 100 | 102.4 | 6.586e-26 | 1.0608 | 1.8 | 14.71 | 13.13 to 16.28 | 14.29 | 20.15 | 1.370 | MISS |
| nfet_01v8 0.65x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 2x1 | linear | 0.0001 | 0.0002202 | 0.0001011 | 0.2346 | 0.02 | 8.34 | 7.20 to 9.39 | 8.31 | 8.03 | 0.963 | yes |
| nfet_01v8 2x1 | linear | 0.001 | 0.002057 | 0.0009448 | 0.3135 | 0.02 | 8.22 | 7.09 to 9.26 | 8.19 | 8.02 | 0.976 | yes |
| nfet_01v8 2x1 | linear | 0.01 | 0.01822 | 0.008385 | 0.3924 | 0.02 | 7.89 | 6.81 to 8.88 | 7.86 | 7.98 | 1.011 | yes |
| nfet_01v8 2x1 | linear | 0.1 | 0.1444 | 0.06754 | 0.4720 | 0.02 | 7.15 | 6.17 to 8.05 | 7.12 | 7.65 | 1.071 | yes |
| nfet_01v8 2x1 | linear | 1 | 1.064 | 0.5455 | 0.5577 | 0.02 | 5.78 | 4.99 to 6.50 | 5.75 | 6.11 | 1.057 | yes |
| nfet_01v8 2x1 | linear | 10 | 10.82 | 7.444 | 0.6818 | 0.02 | 3.10 | 2.68 to 3.49 | 3.09 | 3.03 | 0.977 | yes |
| nfet_01v8 2x1 | linear | 100 | 129.5 | 113.8 | 0.9590 | 0.02 | 0.89 | 0.77 to 1.00 | 0.89 | 1.89 | 2.126 | MISS |
| nfet_01v8 2x1 | linear | 1000 | 892 | 847.6 | 1.7400 | 0.02 | 0.33 | 0.29 to 0.37 | 0.33 | 1.77 | 5.330 | MISS |
| nfet_01v8 2x1 | saturation | 0.0001 | 0.0002229 | 8.351e-35 | 0.2302 | 1.8 | 8.34 | 7.20 to 9.39 | 8.32 | 8.03 | 0.962 | yes |
| nfet_01v8 2x1 | saturation | 0.001 | 0.002061 | 7.727e-34 | 0.3087 | 1.8 | 8.23 | 7.10 to 9.27 | 8.21 | 8.02 | 0.975 | yes |
| nfet_01v8 2x1 | saturation | 0.01 | 0.01814 | 6.828e-33 | 0.3872 | 1.8 | 7.93 | 6.85 to 8.93 | 7.91 | 7.99 | 1.008 | yes |
| nfet_01v8 2x1 | saturation | 0.1 | 0.1438 | 5.581e-32 | 0.4664 | 1.8 | 7.31 | 6.31 to 8.23 | 7.28 | 7.77 | 1.064 | yes |
| nfet_01v8 2x1 | saturation | 1 | 1.063 | 5.056e-31 | 0.5517 | 1.8 | 6.39 | 5.52 to 7.20 | 6.37 | 6.70 | 1.048 | yes |
| nfet_01v8 2x1 | saturation | 10 | 10.8 | 2.082e-29 | 0.6751 | 1.8 | 4.44 | 3.83 to 5.00 | 4.42 | 4.14 | 0.931 | yes |
| nfet_01v8 2x1 | saturation | 100 | 126.6 | 2.285e-25 | 0.9509 | 1.8 | 1.54 | 1.33 to 1.74 | 1.54 | 2.33 | 1.511 | MISS |
| nfet_01v8 2x1 | saturation | 1000 | 917 | 1.163e-16 | 1.7278 | 1.8 | 0.51 | 0.44 to 0.58 | 0.51 | 1.88 | 3.673 | MISS |
| nfet_01v8 5x4 | linear | 0.0001 | 0.0001901 | 8.727e-05 | 0.1953 | 0.02 | 2.09 | 1.87 to 2.32 | 2.09 | 2.06 | 0.983 | yes |
| nfet_01v8 5x4 | linear | 0.001 | 0.001788 | 0.0008213 | 0.2781 | 0.02 | 2.06 | 1.85 to 2.30 | 2.07 | 2.05 | 0.995 | yes |
| nfet_01v8 5x4 | linear | 0.01 | 0.01608 | 0.007398 | 0.3610 | 0.02 | 1.99 | 1.78 to 2.22 | 2.00 | 2.04 | 1.025 | yes |
| nfet_01v8 5x4 | linear | 0.1 | 0.132 | 0.06166 | 0.4446 | 0.02 | 1.84 | 1.64 to 2.04 | 1.84 | 1.97 | 1.073 | yes |
| nfet_01v8 5x4 | linear | 1 | 1.042 | 0.5332 | 0.5346 | 0.02 | 1.50 | 1.34 to 1.67 | 1.50 | 1.59 | 1.059 | yes |
| nfet_01v8 5x4 | linear | 10 | 10.32 | 7.054 | 0.6650 | 0.02 | 0.73 | 0.65 to 0.81 | 0.73 | 0.85 | 1.166 | MISS |
| nfet_01v8 5x4 | linear | 100 | 90.72 | 77.91 | 0.9561 | 0.02 | 0.20 | 0.18 to 0.23 | 0.20 | 0.59 | 2.904 | MISS |
| nfet_01v8 5x4 | linear | 1000 | 539.4 | 505.3 | 1.7764 | 0.02 | 0.08 | 0.07 to 0.09 | 0.08 | 0.56 | 6.944 | MISS |
| nfet_01v8 5x4 | saturation | 0.0001 | 0.0002019 | 7.566e-35 | 0.2074 | 1.8 | 2.09 | 1.87 to 2.32 | 2.09 | 2.06 | 0.984 | yes |
| nfet_01v8 5x4 | saturation | 0.001 | 0.001873 | 7.022e-34 | 0.2898 | 1.8 | 2.06 | 1.84 to 2.29 | 2.06 | 2.05 | 0.998 | yes |
| nfet_01v8 5x4 | saturation | 0.01 | 0.01651 | 6.213e-33 | 0.3723 | 1.8 | 1.98 | 1.78 to 2.21 | 1.99 | 2.05 | 1.032 | yes |
| nfet_01v8 5x4 | saturation | 0.1 | 0.1324 | 5.126e-32 | 0.4556 | 1.8 | 1.85 | 1.66 to 2.06 | 1.86 | 2.00 | 1.077 | yes |
| nfet_01v8 5x4 | saturation | 1 | 1.038 | 4.916e-31 | 0.5452 | 1.8 | 1.66 | 1.48 to 1.84 | 1.66 | 1.73 | 1.044 | yes |
| nfet_01v8 5x4 | saturation | 10 | 10.23 | 1.851e-29 | 0.6750 | 1.8 | 1.02 | 0.91 to 1.13 | 1.02 | 1.11 | 1.089 | yes |
| nfet_01v8 5x4 | saturation | 100 | 89.6 | 3.195e-26 | 0.9649 | 1.8 | 0.36 | 0.32 to 0.39 | 0.36 | 0.71 | 2.000 | MISS |
| nfet_01v8 5x4 | saturation | 1000 | 640.8 | 6.742e-19 | 1.7816 | 1.8 | 0.14 | 0.13 to 0.16 | 0.14 | 0.59 | 4.138 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.0001 | 3.847e-05 | 1.766e-05 | 0.0575 | 0.02 | 55.91 | 49.33 to 61.87 | 63.20 | 33.73 | 0.603 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.001 | 0.001069 | 0.000491 | 0.2136 | 0.02 | 42.19 | 37.13 to 46.73 | 44.06 | 33.72 | 0.799 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.01 | 0.01252 | 0.00576 | 0.3699 | 0.02 | 32.25 | 28.40 to 35.74 | 33.66 | 33.58 | 1.041 | yes |
| pfet_01v8 0.42x0.15 | linear | 0.1 | 0.1071 | 0.04987 | 0.5275 | 0.02 | 30.07 | 26.49 to 33.33 | 31.50 | 32.49 | 1.080 | yes |
| pfet_01v8 0.42x0.15 | linear | 1 | 0.9923 | 0.5059 | 0.6972 | 0.02 | 25.05 | 22.09 to 27.71 | 25.13 | 25.59 | 1.021 | yes |
| pfet_01v8 0.42x0.15 | linear | 10 | 9.609 | 6.504 | 0.9428 | 0.02 | 9.35 | 8.21 to 10.39 | 9.23 | 11.27 | 1.205 | MISS |
| pfet_01v8 0.42x0.15 | linear | 100 | 63.41 | 53 | 1.4916 | 0.02 | 2.56 | 2.25 to 2.84 | 2.55 | 4.39 | 1.716 | MISS |
| pfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | saturation | 0.0001 | 2.427e-05 | 9.095e-36 | 0.0231 | 1.8 | 51.13 | 45.16 to 56.54 | 57.92 | 33.73 | 0.660 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 0.001 | 0.0006899 | 2.586e-34 | 0.1900 | 1.8 | 38.95 | 34.26 to 43.15 | 40.43 | 33.73 | 0.866 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 0.01 | 0.008411 | 3.158e-33 | 0.3570 | 1.8 | 30.97 | 27.27 to 34.36 | 32.43 | 33.66 | 1.087 | yes |
| pfet_01v8 0.42x0.15 | saturation | 0.1 | 0.0831 | 3.179e-32 | 0.5254 | 1.8 | 30.74 | 27.05 to 34.06 | 32.52 | 33.06 | 1.076 | yes |
| pfet_01v8 0.42x0.15 | saturation | 1 | 0.9552 | 4.445e-31 | 0.7069 | 1.8 | 27.31 | 24.08 to 30.24 | 27.64 | 28.26 | 1.035 | yes |
| pfet_01v8 0.42x0.15 | saturation | 10 | 9.364 | 1.53e-29 | 0.9694 | 1.8 | 12.15 | 10.69 to 13.48 | 12.05 | 16.86 | 1.388 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 100 | 60.95 | 4.962e-27 | 1.5561 | 1.8 | 4.32 | 3.81 to 4.79 | 4.32 | 8.78 | 2.030 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | linear | 0.0001 | 0.0001133 | 5.203e-05 | 0.1265 | 0.02 | 33.46 | 29.93 to 36.82 | 32.75 | 21.38 | 0.639 | MISS |
| pfet_01v8 1x0.15 | linear | 0.001 | 0.001877 | 0.0008619 | 0.2698 | 0.02 | 24.28 | 21.67 to 26.76 | 23.71 | 21.36 | 0.880 | MISS |
| pfet_01v8 1x0.15 | linear | 0.01 | 0.01632 | 0.00751 | 0.4133 | 0.02 | 20.11 | 18.01 to 22.12 | 19.81 | 21.25 | 1.057 | yes |
| pfet_01v8 1x0.15 | linear | 0.1 | 0.1213 | 0.05658 | 0.5580 | 0.02 | 19.36 | 17.35 to 21.30 | 19.11 | 20.49 | 1.059 | yes |
| pfet_01v8 1x0.15 | linear | 1 | 1.012 | 0.5169 | 0.7138 | 0.02 | 16.70 | 14.92 to 18.41 | 16.35 | 16.15 | 0.967 | yes |
| pfet_01v8 1x0.15 | linear | 10 | 9.845 | 6.686 | 0.9394 | 0.02 | 6.62 | 5.89 to 7.32 | 6.53 | 7.06 | 1.067 | yes |
| pfet_01v8 1x0.15 | linear | 100 | 74.09 | 62.69 | 1.4432 | 0.02 | 1.74 | 1.55 to 1.92 | 1.73 | 2.57 | 1.477 | MISS |
| pfet_01v8 1x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | saturation | 0.0001 | 7.101e-05 | 2.661e-35 | -0.0602 | 1.8 | 29.78 | 26.64 to 32.76 | 29.14 | 21.38 | 0.718 | MISS |
| pfet_01v8 1x0.15 | saturation | 0.001 | 0.001045 | 3.918e-34 | 0.0913 | 1.8 | 21.79 | 19.49 to 24.00 | 21.37 | 21.37 | 0.981 | yes |
| pfet_01v8 1x0.15 | saturation | 0.01 | 0.009363 | 3.517e-33 | 0.2430 | 1.8 | 19.56 | 17.54 to 21.54 | 19.34 | 21.33 | 1.090 | yes |
| pfet_01v8 1x0.15 | saturation | 0.1 | 0.08409 | 3.217e-32 | 0.3960 | 1.8 | 20.85 | 18.71 to 22.96 | 20.68 | 20.95 | 1.005 | yes |
| pfet_01v8 1x0.15 | saturation | 1 | 0.9606 | 4.475e-31 | 0.5608 | 1.8 | 18.83 | 16.82 to 20.76 | 18.41 | 17.90 | 0.950 | yes |
| pfet_01v8 1x0.15 | saturation | 10 | 9.483 | 1.572e-29 | 0.7992 | 1.8 | 8.30 | 7.40 to 9.17 | 8.18 | 10.64 | 1.283 | MISS |
| pfet_01v8 1x0.15 | saturation | 100 | 69.42 | 8.986e-27 | 1.3320 | 1.8 | 2.65 | 2.37 to 2.91 | 2.63 | 5.29 | 2.001 | MISS |
| pfet_01v8 1x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | linear | 0.0001 | 0.0004329 | 0.0001988 | 0.5396 | 0.02 | 12.05 | 10.82 to 13.21 | 12.04 | 8.23 | 0.683 | MISS |
| pfet_01v8 2x1 | linear | 0.001 | 0.005043 | 0.002317 | 0.6270 | 0.02 | 10.60 | 9.52 to 11.62 | 10.58 | 8.22 | 0.775 | MISS |
| pfet_01v8 2x1 | linear | 0.01 | 0.03945 | 0.01821 | 0.7145 | 0.02 | 8.49 | 7.62 to 9.30 | 8.47 | 8.12 | 0.956 | yes |
| pfet_01v8 2x1 | linear | 0.1 | 0.214 | 0.1009 | 0.8028 | 0.02 | 7.10 | 6.38 to 7.78 | 7.09 | 7.66 | 1.078 | yes |
| pfet_01v8 2x1 | linear | 1 | 1.128 | 0.5817 | 0.8979 | 0.02 | 6.43 | 5.77 to 7.05 | 6.42 | 6.07 | 0.944 | yes |
| pfet_01v8 2x1 | linear | 10 | 11.95 | 8.331 | 1.0354 | 0.02 | 4.41 | 3.95 to 4.83 | 4.40 | 2.48 | 0.563 | MISS |
| pfet_01v8 2x1 | linear | 100 | 218.6 | 197.7 | 1.3428 | 0.02 | 1.22 | 1.10 to 1.34 | 1.22 | 0.57 | 0.466 | MISS |
| pfet_01v8 2x1 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | saturation | 0.0001 | 8.416e-06 | 3.153e-36 | 0.4868 | 1.8 | 12.42 | 11.15 to 13.61 | 12.41 | 8.24 | 0.663 | MISS |
| pfet_01v8 2x1 | saturation | 0.001 | 0.0003835 | 1.437e-34 | 0.6184 | 1.8 | 10.80 | 9.70 to 11.83 | 10.78 | 8.24 | 0.762 | MISS |
| pfet_01v8 2x1 | saturation | 0.01 | 0.007713 | 2.896e-33 | 0.7501 | 1.8 | 7.87 | 7.07 to 8.63 | 7.86 | 8.22 | 1.044 | yes |
| pfet_01v8 2x1 | saturation | 0.1 | 0.08359 | 3.198e-32 | 0.8830 | 1.8 | 7.10 | 6.37 to 7.78 | 7.09 | 8.07 | 1.137 | MISS |
| pfet_01v8 2x1 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0261 | 1.8 | 6.31 | 5.67 to 6.91 | 6.30 | 6.90 | 1.092 | yes |
| pfet_01v8 2x1 | saturation | 10 | 9.418 | 1.549e-29 | 1.2332 | 1.8 | 3.01 | 2.70 to 3.30 | 3.01 | 4.11 | 1.363 | MISS |
| pfet_01v8 2x1 | saturation | 100 | 67.6 | 7.936e-27 | 1.6959 | 1.8 | 1.16 | 1.04 to 1.27 | 1.16 | 2.06 | 1.771 | MISS |
| pfet_01v8 2x1 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | linear | 0.0001 | 0.0002973 | 0.0001365 | 0.5884 | 0.02 | 3.99 | 3.63 to 4.35 | 4.00 | 2.72 | 0.682 | MISS |
| pfet_01v8 5x4 | linear | 0.001 | 0.003967 | 0.001822 | 0.6816 | 0.02 | 3.50 | 3.18 to 3.82 | 3.51 | 2.72 | 0.777 | MISS |
| pfet_01v8 5x4 | linear | 0.01 | 0.03402 | 0.01569 | 0.7749 | 0.02 | 2.77 | 2.52 to 3.02 | 2.78 | 2.69 | 0.970 | yes |
| pfet_01v8 5x4 | linear | 0.1 | 0.1965 | 0.09253 | 0.8689 | 0.02 | 2.33 | 2.12 to 2.54 | 2.33 | 2.55 | 1.093 | MISS |
| pfet_01v8 5x4 | linear | 1 | 1.107 | 0.5699 | 0.9703 | 0.02 | 2.10 | 1.91 to 2.29 | 2.10 | 2.02 | 0.960 | yes |
| pfet_01v8 5x4 | linear | 10 | 11.35 | 7.859 | 1.1169 | 0.02 | 1.31 | 1.19 to 1.42 | 1.31 | 0.84 | 0.644 | MISS |
| pfet_01v8 5x4 | linear | 100 | 154.6 | 137.3 | 1.4446 | 0.02 | 0.37 | 0.34 to 0.41 | 0.37 | 0.22 | 0.602 | MISS |
| pfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | saturation | 0.0001 | 8.464e-06 | 3.172e-36 | 0.5370 | 1.8 | 4.10 | 3.72 to 4.47 | 4.11 | 2.72 | 0.665 | MISS |
| pfet_01v8 5x4 | saturation | 0.001 | 0.0003812 | 1.429e-34 | 0.6695 | 1.8 | 3.59 | 3.26 to 3.91 | 3.59 | 2.72 | 0.759 | MISS |
| pfet_01v8 5x4 | saturation | 0.01 | 0.007701 | 2.891e-33 | 0.8021 | 1.8 | 2.63 | 2.39 to 2.87 | 2.63 | 2.72 | 1.034 | yes |
| pfet_01v8 5x4 | saturation | 0.1 | 0.0836 | 3.198e-32 | 0.9358 | 1.8 | 2.37 | 2.15 to 2.58 | 2.37 | 2.67 | 1.128 | MISS |
| pfet_01v8 5x4 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0799 | 1.8 | 2.11 | 1.92 to 2.30 | 2.11 | 2.28 | 1.082 | yes |
| pfet_01v8 5x4 | saturation | 10 | 9.417 | 1.549e-29 | 1.2884 | 1.8 | 1.01 | 0.92 to 1.11 | 1.02 | 1.36 | 1.339 | MISS |
| pfet_01v8 5x4 | saturation | 100 | 67.92 | 8.114e-27 | 1.7541 | 1.8 | 0.40 | 0.36 to 0.43 | 0.40 | 0.68 | 1.720 | MISS |
| pfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |

The largest departure of Eq. 6 from the Monte Carlo, by device type and region:

| device type | region | geometry | target level | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | nfet_01v8 5x4 | 1000 | 6.944 | no |
| nfet_01v8 | saturation | nfet_01v8 5x4 | 1000 | 4.138 | no |
| pfet_01v8 | linear | pfet_01v8 2x1 | 100 | 0.466 | no |
| pfet_01v8 | saturation | pfet_01v8 0.42x0.15 | 100 | 2.030 | no |

## Unreachable levels

- nfet_01v8 0.42x0.15, linear, target level 1000: level not reachable
- nfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable
- nfet_01v8 0.65x0.15, linear, target level 1000: level not reachable
- nfet_01v8 0.65x0.15, saturation, target level 1000: level not reachable
- pfet_01v8 0.42x0.15, linear, target level 1000: level not reachable
- pfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable
- pfet_01v8 1x0.15, linear, target level 1000: level not reachable
- pfet_01v8 1x0.15, saturation, target level 1000: level not reachable
- pfet_01v8 2x1, linear, target level 1000: level not reachable
- pfet_01v8 2x1, saturation, target level 1000: level not reachable
- pfet_01v8 5x4, linear, target level 1000: level not reachable
- pfet_01v8 5x4, saturation, target level 1000: level not reachable

## Misses

- nfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 43.41 %, the Monte Carlo 63.41 % (53.30 to 73.99 %), a ratio of 0.685
- nfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 30.24 %, the Monte Carlo 25.01 % (21.32 to 29.04 %), a ratio of 1.209
- nfet_01v8 0.65x0.15, linear, target level 10: Eq. 6 gives 28.30 %, the Monte Carlo 37.58 % (33.26 to 41.85 %), a ratio of 0.753
- nfet_01v8 0.65x0.15, saturation, target level 100: Eq. 6 gives 20.15 %, the Monte Carlo 14.71 % (13.13 to 16.28 %), a ratio of 1.370
- nfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.89 %, the Monte Carlo 0.89 % (0.77 to 1.00 %), a ratio of 2.126
- nfet_01v8 2x1, linear, target level 1000: Eq. 6 gives 1.77 %, the Monte Carlo 0.33 % (0.29 to 0.37 %), a ratio of 5.330
- nfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 2.33 %, the Monte Carlo 1.54 % (1.33 to 1.74 %), a ratio of 1.511
- nfet_01v8 2x1, saturation, target level 1000: Eq. 6 gives 1.88 %, the Monte Carlo 0.51 % (0.44 to 0.58 %), a ratio of 3.673
- nfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.85 %, the Monte Carlo 0.73 % (0.65 to 0.81 %), a ratio of 1.166
- nfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.59 %, the Monte Carlo 0.20 % (0.18 to 0.23 %), a ratio of 2.904
- nfet_01v8 5x4, linear, target level 1000: Eq. 6 gives 0.56 %, the Monte Carlo 0.08 % (0.07 to 0.09 %), a ratio of 6.944
- nfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.71 %, the Monte Carlo 0.36 % (0.32 to 0.39 %), a ratio of 2.000
- nfet_01v8 5x4, saturation, target level 1000: Eq. 6 gives 0.59 %, the Monte Carlo 0.14 % (0.13 to 0.16 %), a ratio of 4.138
- pfet_01v8 0.42x0.15, linear, target level 0.0001: Eq. 6 gives 33.73 %, the Monte Carlo 55.91 % (49.33 to 61.87 %), a ratio of 0.603
- pfet_01v8 0.42x0.15, linear, target level 0.001: Eq. 6 gives 33.72 %, the Monte Carlo 42.19 % (37.13 to 46.73 %), a ratio of 0.799
- pfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 11.27 %, the Monte Carlo 9.35 % (8.21 to 10.39 %), a ratio of 1.205
- pfet_01v8 0.42x0.15, linear, target level 100: Eq. 6 gives 4.39 %, the Monte Carlo 2.56 % (2.25 to 2.84 %), a ratio of 1.716
- pfet_01v8 0.42x0.15, saturation, target level 0.0001: Eq. 6 gives 33.73 %, the Monte Carlo 51.13 % (45.16 to 56.54 %), a ratio of 0.660
- pfet_01v8 0.42x0.15, saturation, target level 0.001: Eq. 6 gives 33.73 %, the Monte Carlo 38.95 % (34.26 to 43.15 %), a ratio of 0.866
- pfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 16.86 %, the Monte Carlo 12.15 % (10.69 to 13.48 %), a ratio of 1.388
- pfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 8.78 %, the Monte Carlo 4.32 % (3.81 to 4.79 %), a ratio of 2.030
- pfet_01v8 1x0.15, linear, target level 0.0001: Eq. 6 gives 21.38 %, the Monte Carlo 33.46 % (29.93 to 36.82 %), a ratio of 0.639
- pfet_01v8 1x0.15, linear, target level 0.001: Eq. 6 gives 21.36 %, the Monte Carlo 24.28 % (21.67 to 26.76 %), a ratio of 0.880
- pfet_01v8 1x0.15, linear, target level 100: Eq. 6 gives 2.57 %, the Monte Carlo 1.74 % (1.55 to 1.92 %), a ratio of 1.477
- pfet_01v8 1x0.15, saturation, target level 0.0001: Eq. 6 gives 21.38 %, the Monte Carlo 29.78 % (26.64 to 32.76 %), a ratio of 0.718
- pfet_01v8 1x0.15, saturation, target level 10: Eq. 6 gives 10.64 %, the Monte Carlo 8.30 % (7.40 to 9.17 %), a ratio of 1.283
- pfet_01v8 1x0.15, saturation, target level 100: Eq. 6 gives 5.29 %, the Monte Carlo 2.65 % (2.37 to 2.91 %), a ratio of 2.001
- pfet_01v8 2x1, linear, target level 0.0001: Eq. 6 gives 8.23 %, the Monte Carlo 12.05 % (10.82 to 13.21 %), a ratio of 0.683
- pfet_01v8 2x1, linear, target level 0.001: Eq. 6 gives 8.22 %, the Monte Carlo 10.60 % (9.52 to 11.62 %), a ratio of 0.775
- pfet_01v8 2x1, linear, target level 10: Eq. 6 gives 2.48 %, the Monte Carlo 4.41 % (3.95 to 4.83 %), a ratio of 0.563
- pfet_01v8 2x1, linear, target level 100: Eq. 6 gives 0.57 %, the Monte Carlo 1.22 % (1.10 to 1.34 %), a ratio of 0.466
- pfet_01v8 2x1, saturation, target level 0.0001: Eq. 6 gives 8.24 %, the Monte Carlo 12.42 % (11.15 to 13.61 %), a ratio of 0.663
- pfet_01v8 2x1, saturation, target level 0.001: Eq. 6 gives 8.24 %, the Monte Carlo 10.80 % (9.70 to 11.83 %), a ratio of 0.762
- pfet_01v8 2x1, saturation, target level 0.1: Eq. 6 gives 8.07 %, the Monte Carlo 7.10 % (6.37 to 7.78 %), a ratio of 1.137
- pfet_01v8 2x1, saturation, target level 10: Eq. 6 gives 4.11 %, the Monte Carlo 3.01 % (2.70 to 3.30 %), a ratio of 1.363
- pfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 2.06 %, the Monte Carlo 1.16 % (1.04 to 1.27 %), a ratio of 1.771
- pfet_01v8 5x4, linear, target level 0.0001: Eq. 6 gives 2.72 %, the Monte Carlo 3.99 % (3.63 to 4.35 %), a ratio of 0.682
- pfet_01v8 5x4, linear, target level 0.001: Eq. 6 gives 2.72 %, the Monte Carlo 3.50 % (3.18 to 3.82 %), a ratio of 0.777
- pfet_01v8 5x4, linear, target level 0.1: Eq. 6 gives 2.55 %, the Monte Carlo 2.33 % (2.12 to 2.54 %), a ratio of 1.093
- pfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.84 %, the Monte Carlo 1.31 % (1.19 to 1.42 %), a ratio of 0.644
- pfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.22 %, the Monte Carlo 0.37 % (0.34 to 0.41 %), a ratio of 0.602
- pfet_01v8 5x4, saturation, target level 0.0001: Eq. 6 gives 2.72 %, the Monte Carlo 4.10 % (3.72 to 4.47 %), a ratio of 0.665
- pfet_01v8 5x4, saturation, target level 0.001: Eq. 6 gives 2.72 %, the Monte Carlo 3.59 % (3.26 to 3.91 %), a ratio of 0.759
- pfet_01v8 5x4, saturation, target level 0.1: Eq. 6 gives 2.67 %, the Monte Carlo 2.37 % (2.15 to 2.58 %), a ratio of 1.128
- pfet_01v8 5x4, saturation, target level 10: Eq. 6 gives 1.36 %, the Monte Carlo 1.01 % (0.92 to 1.11 %), a ratio of 1.339
- pfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.68 %, the Monte Carlo 0.40 % (0.36 to 0.43 %), a ratio of 1.720

## Low supply

The low supply is the highest multiple of 10 mV at which both devices of sky130_fd_sc_hd__inv_1, nfet_01v8 0.65/0.15 and pfet_01v8 1/0.15, stay below inversion level 10 with the gate-source voltage at the supply and the source at 0 V. The fitted level is i_f from Eq. 1 of "MOSFET Mismatch Modeling: A New Approach" with each device's saturation-region V_T0, n and I_S, because the inverter's devices switch with the drain far from the source. The direct level is the drain current of a nominal ngspice run of the device alone at 25 C, with the gate at the supply, over the fitted I_S, once with the drain at the supply as in the inverter and once at 1.8 V, the drain of the sweep that the parameters were fitted to. In saturation i_r is negligible (at most 8.1e-12 by the fit at these biases), so I_D / I_S is i_f.

Written by `python -m odspreadbench supply --report reports/device.md on commit 23451f3` into `build/device/supply.json` and `cells/corners.toml` in 0 s, with 0 ngspice runs and 4 taken from the cache.

The fit gives 0.75 V and the direct runs with the drain at the supply confirm it. The fitted level of nfet_01v8 0.65/0.15 reaches 10 at 0.76 V.

| device | fitted at 0.75 V | direct at 0.75 V, drain at 0.75 V | direct at 0.75 V, drain at 1.8 V | fitted at 0.76 V | direct at 0.76 V, drain at 0.76 V | direct at 0.76 V, drain at 1.8 V |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | 9.13 | 5.13 | 9.52 | 10.34 | 5.98 | 10.89 |
| pfet_01v8 1/0.15 | 6.92 | 2.11 | 6.74 | 7.48 | 2.40 | 7.25 |

At 0.75 V the direct level with the drain at the supply is 0.56 and 0.31 of the fitted one for the nfet and the pfet, and with the drain at 1.8 V it is 1.04 and 0.97 of it. The fitted saturation parameters carry the effect of a 1.8 V drain on the current of these short devices, so at the supply that the rule picks from the fit the inverter's devices sit at lower levels than the fitted ones.

The low corner is tt_025C_0v75. Its slew axis is the 1.8 V twin slew axis scaled by the ratio of sky130_fd_sc_hd__inv_1's nominal delays at 0.75 V and at 1.8 V, each the mean of the rise and fall delays from the arc deck at slew 0.122474 ns and load 0.00952062 pF, the middle point of the twin grid. The ratio is 1.801 ns over 0.09455 ns, or 19.05. The load axis is each cell's twin load axis, unchanged.

| output edge | delay at 1.8 V (ns) | delay at 0.75 V (ns) |
| --- | --- | --- |
| rise | 0.1087 | 2.144 |
| fall | 0.08037 | 1.457 |

| slew at 1.8 V (ns) | slew at 0.75 V (ns) |
| --- | --- |
| 0.01 | 0.190463 |
| 0.0230506 | 0.439028 |
| 0.0531329 | 1.01198 |
| 0.122474 | 2.33267 |
| 0.282311 | 5.37697 |
| 0.650743 | 12.3942 |
| 1.5 | 28.5694 |

The cells of tt_025C_0v75 are built in release 2.
