# Device mismatch of nfet_01v8 and pfet_01v8

Written by `python -m odspreadbench device --out reports/device.md on commit dc2b14d` into `reports/device.md`.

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
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 6.06 | 5.55 to 6.48 | 5.60 | 5.12 to 5.97 |

The residual is the fitted sigma_VT over the measured one, less one. Every geometry of the sweep is listed, including those that the fit did not use.

| geometry | in the fit | sigma_VT of drawn delvto (mV) | A_VT / sqrt(W L) (mV) | residual | sigma_VT of extracted shift (mV) | A_VT / sqrt(W L) (mV) | residual |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.77 | 2.57 | +235.4 % | 0.77 | 2.60 | +237.7 % |
| nfet_01v8 2x1 | no | 2.94 | 8.13 | +176.9 % | 2.93 | 8.21 | +180.6 % |
| nfet_01v8 0.42x0.15 | yes | 51.48 | 45.83 | -11.0 % | 52.23 | 46.25 | -11.5 % |
| nfet_01v8 0.65x0.15 | yes | 34.45 | 36.84 | +6.9 % | 34.70 | 37.18 | +7.1 % |
| pfet_01v8 5x4 | no | 1.35 | 1.36 | +0.4 % | 1.36 | 1.25 | -7.8 % |
| pfet_01v8 2x1 | no | 4.07 | 4.29 | +5.3 % | 4.07 | 3.96 | -2.6 % |
| pfet_01v8 0.42x0.15 | yes | 24.48 | 24.16 | -1.3 % | 22.89 | 22.32 | -2.5 % |
| pfet_01v8 1x0.15 | yes | 15.47 | 15.66 | +1.2 % | 14.15 | 14.46 | +2.2 % |

The largest residual of the nfet_01v8 fit to the drawn delvto is +235.4 % at nfet_01v8 5x4.
The largest residual of the pfet_01v8 fit to the drawn delvto is +5.3 % at pfet_01v8 2x1.

## sigma_VT against the kit expression

The kit expression is 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) for the nfet and 5.856 mV um / sqrt(W L) for the pfet, with W and L in um. The interval is a 95 % bootstrap interval over instances.

| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) | drawn over kit | extracted over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | 200 | 51.48 | 52.23 | 46.18 to 57.79 | 55.45 | 0.928 | 0.942 |
| nfet_01v8 0.65x0.15 | 200 | 34.45 | 34.70 | 31.21 to 37.98 | 32.19 | 1.070 | 1.078 |
| nfet_01v8 2x1 | 200 | 2.94 | 2.93 | 2.52 to 3.29 | 2.80 | 1.049 | 1.045 |
| nfet_01v8 5x4 | 200 | 0.77 | 0.77 | 0.69 to 0.85 | 0.77 | 0.998 | 1.000 |
| pfet_01v8 0.42x0.15 | 200 | 24.48 | 22.89 | 20.13 to 25.36 | 23.33 | 1.049 | 0.981 |
| pfet_01v8 1x0.15 | 200 | 15.47 | 14.15 | 12.66 to 15.58 | 15.12 | 1.023 | 0.936 |
| pfet_01v8 2x1 | 200 | 4.07 | 4.07 | 3.65 to 4.46 | 4.14 | 0.984 | 0.982 |
| pfet_01v8 5x4 | 200 | 1.35 | 1.36 | 1.23 to 1.48 | 1.31 | 1.031 | 1.038 |

## N_oi (method c)

N_oi follows from Eq. 5a, sigma^2 = N_oi / (W L N*^2). The last two columns check it against the weak-inversion relation sigma(ln I_D) = sigma_VT / (n phi_t), with sigma_VT of the drawn delvto at the same geometry.

| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) | interval from | (sigma_VT sqrt(W L) N* / (n phi_t))^2 (cm^-2) | fitted over that |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 6 | 0.001788 to 0.1324 | 2.633e+12 | 2.106e+12 to 3.216e+12 | instances | 3.176e+12 | 0.829 |
| nfet_01v8 2x1 | 6 | 0.002057 to 0.1444 | 3.718e+12 | 2.849e+12 to 4.744e+12 | instances | 4.658e+12 | 0.798 |
| nfet_01v8 0.42x0.15 | 6 | 0.001618 to 0.1546 | 3.970e+13 | 3.171e+13 to 4.875e+13 | instances | 4.507e+13 | 0.881 |
| nfet_01v8 0.65x0.15 | 6 | 0.001607 to 0.1512 | 2.721e+13 | 2.224e+13 to 3.255e+13 | instances | 3.124e+13 | 0.871 |
| pfet_01v8 5x4 | 6 | 0.0003812 to 0.1965 | 1.176e+13 | 9.614e+12 to 1.388e+13 | instances | 9.472e+12 | 1.242 |
| pfet_01v8 2x1 | 6 | 0.0003835 to 0.214 | 1.061e+13 | 8.637e+12 to 1.284e+13 | instances | 8.615e+12 | 1.232 |
| pfet_01v8 0.42x0.15 | 6 | 0.0006899 to 0.1071 | 9.066e+12 | 7.058e+12 to 1.127e+13 | instances | 9.805e+12 | 0.925 |
| pfet_01v8 1x0.15 | 6 | 0.001045 to 0.1213 | 7.152e+12 | 5.702e+12 to 8.731e+12 | instances | 9.317e+12 | 0.768 |

## B_ISQ (method c)

| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 4 | 11.07 to 146.6 | 2.518 | 2.206 to 2.774 | 6.34 | 4.86 to 7.70 | instances |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 4 | 9.609 to 74.09 | 0.000 | 0.000 to 0.000 | -0.605 | -0.693 to -0.502 | instances |

Each geometry fitted on its own, with its own N_oi:

| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 3 | 10.32 to 539.4 | 0.000 | 0.000 to 0.000 | -0.0153 | -0.0187 to -0.0122 | instances |
| nfet_01v8 2x1 | 3 | 10.82 to 892 | 0.310 | 0.272 to 0.350 | 0.0963 | 0.0738 to 0.123 | instances |
| nfet_01v8 0.42x0.15 | 2 | 11.23 to 146.6 | 3.443 | 2.853 to 4.102 | 11.9 | 8.14 to 16.8 | instances |
| nfet_01v8 0.65x0.15 | 2 | 11.07 to 136.3 | 2.200 | 1.924 to 2.466 | 4.84 | 3.70 to 6.08 | instances |
| pfet_01v8 5x4 | 2 | 11.35 to 154.6 | 1.409 | 1.274 to 1.531 | 1.98 | 1.62 to 2.34 | instances |
| pfet_01v8 2x1 | 2 | 11.95 to 218.6 | 1.594 | 1.437 to 1.752 | 2.54 | 2.07 to 3.07 | instances |
| pfet_01v8 0.42x0.15 | 2 | 9.609 to 63.41 | 0.000 | 0.000 to 0.000 | -0.721 | -0.895 to -0.563 | instances |
| pfet_01v8 1x0.15 | 2 | 9.845 to 74.09 | 0.000 | 0.000 to 0.000 | -0.465 | -0.563 to -0.372 | instances |

## Eq. 6 against the kit Monte Carlo

Eq. 6 is evaluated with the N_oi of each geometry and the B_ISQ of its device type at the i_f and i_r of each point. A point whose Monte Carlo interval does not hold Eq. 6 is a miss and is listed below.

![nfet_01v8: sigma of ln I_D against inversion level](device_nfet_01v8.png)

![pfet_01v8: sigma of ln I_D against inversion level](device_pfet_01v8.png)

| geometry | region | target level | i_f | i_r | V_G (V) | V_DS (V) | Monte Carlo sigma of ln I_D (%) | 95 % interval (%) | std/mean (%) | Eq. 6 (%) | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | linear | 0.001 | 0.002283 | 0.001048 | 0.4409 | 0.02 | 144.41 | 127.67 to 159.86 | 141.70 | 134.59 | 0.932 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.01 | 0.02005 | 0.00923 | 0.5209 | 0.02 | 137.64 | 121.35 to 152.89 | 127.92 | 133.73 | 0.972 | yes |
| nfet_01v8 0.42x0.15 | linear | 0.1 | 0.1546 | 0.07242 | 0.6015 | 0.02 | 123.97 | 108.73 to 138.57 | 107.42 | 127.72 | 1.030 | yes |
| nfet_01v8 0.42x0.15 | linear | 1 | 1.081 | 0.5551 | 0.6883 | 0.02 | 101.79 | 88.33 to 115.37 | 82.56 | 100.48 | 0.987 | yes |
| nfet_01v8 0.42x0.15 | linear | 10 | 11.23 | 7.763 | 0.8140 | 0.02 | 63.41 | 53.30 to 73.99 | 49.72 | 42.85 | 0.676 | MISS |
| nfet_01v8 0.42x0.15 | linear | 100 | 146.6 | 129.8 | 1.0947 | 0.02 | 17.49 | 14.82 to 20.42 | 16.06 | 15.18 | 0.868 | yes |
| nfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.42x0.15 | saturation | 0.001 | 0.001618 | 6.066e-34 | 0.3680 | 1.8 | 140.15 | 123.91 to 155.07 | 140.00 | 134.65 | 0.961 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.01 | 0.01471 | 5.531e-33 | 0.4509 | 1.8 | 137.32 | 121.44 to 152.03 | 133.42 | 134.22 | 0.977 | yes |
| nfet_01v8 0.42x0.15 | saturation | 0.1 | 0.1265 | 4.889e-32 | 0.5345 | 1.8 | 129.94 | 114.54 to 144.41 | 119.09 | 130.74 | 1.006 | yes |
| nfet_01v8 0.42x0.15 | saturation | 1 | 1.041 | 4.932e-31 | 0.6245 | 1.8 | 113.35 | 99.22 to 127.09 | 95.66 | 111.66 | 0.985 | yes |
| nfet_01v8 0.42x0.15 | saturation | 10 | 10.54 | 1.975e-29 | 0.7549 | 1.8 | 77.38 | 66.18 to 89.05 | 61.86 | 65.48 | 0.846 | MISS |
| nfet_01v8 0.42x0.15 | saturation | 100 | 106.4 | 8.163e-26 | 1.0461 | 1.8 | 25.01 | 21.32 to 29.04 | 22.48 | 29.90 | 1.195 | MISS |
| nfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | linear | 0.001 | 0.002216 | 0.001018 | 0.4276 | 0.02 | 92.08 | 82.81 to 100.77 | 98.85 | 86.06 | 0.935 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.01 | 0.01946 | 0.008956 | 0.5109 | 0.02 | 87.97 | 79.13 to 96.30 | 91.51 | 85.53 | 0.972 | yes |
| nfet_01v8 0.65x0.15 | linear | 0.1 | 0.1512 | 0.07078 | 0.5948 | 0.02 | 79.21 | 71.20 to 86.93 | 78.65 | 81.77 | 1.032 | yes |
| nfet_01v8 0.65x0.15 | linear | 1 | 1.075 | 0.5518 | 0.6853 | 0.02 | 64.29 | 57.51 to 70.83 | 60.72 | 64.41 | 1.002 | yes |
| nfet_01v8 0.65x0.15 | linear | 10 | 11.07 | 7.641 | 0.8162 | 0.02 | 37.58 | 33.26 to 41.85 | 34.45 | 27.96 | 0.744 | MISS |
| nfet_01v8 0.65x0.15 | linear | 100 | 136.3 | 120.2 | 1.1086 | 0.02 | 10.16 | 9.06 to 11.26 | 9.94 | 11.05 | 1.088 | yes |
| nfet_01v8 0.65x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | saturation | 0.001 | 0.001607 | 6.025e-34 | 0.3540 | 1.8 | 89.35 | 80.35 to 97.78 | 96.33 | 86.10 | 0.964 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.01 | 0.01462 | 5.498e-33 | 0.4404 | 1.8 | 87.61 | 78.77 to 95.88 | 93.04 | 85.82 | 0.980 | yes |
| nfet_01v8 0.65x0.15 | saturation | 0.1 | 0.126 | 4.869e-32 | 0.5275 | 1.8 | 82.94 | 74.59 to 90.78 | 85.09 | 83.61 | 1.008 | yes |
| nfet_01v8 0.65x0.15 | saturation | 1 | 1.04 | 4.926e-31 | 0.6214 | 1.8 | 71.83 | 64.47 to 78.99 | 69.72 | 71.46 | 0.995 | yes |
| nfet_01v8 0.65x0.15 | saturation | 10 | 10.51 | 1.96e-29 | 0.7573 | 1.8 | 47.18 | 42.00 to 52.21 | 43.85 | 42.13 | 0.893 | yes |
| nfet_01v8 0.65x0.15 | saturation | 100 | 102.4 | 6.586e-26 | 1.0608 | 1.8 | 14.71 | 13.13 to 16.28 | 14.29 | 19.95 | 1.357 | MISS |
| nfet_01v8 0.65x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 2x1 | linear | 0.001 | 0.002057 | 0.0009448 | 0.3135 | 0.02 | 8.22 | 7.09 to 9.26 | 8.19 | 7.90 | 0.961 | yes |
| nfet_01v8 2x1 | linear | 0.01 | 0.01822 | 0.008385 | 0.3924 | 0.02 | 7.89 | 6.81 to 8.88 | 7.86 | 7.86 | 0.996 | yes |
| nfet_01v8 2x1 | linear | 0.1 | 0.1444 | 0.06754 | 0.4720 | 0.02 | 7.15 | 6.17 to 8.05 | 7.12 | 7.54 | 1.055 | yes |
| nfet_01v8 2x1 | linear | 1 | 1.064 | 0.5455 | 0.5577 | 0.02 | 5.78 | 4.99 to 6.50 | 5.75 | 6.02 | 1.043 | yes |
| nfet_01v8 2x1 | linear | 10 | 10.82 | 7.444 | 0.6818 | 0.02 | 3.10 | 2.68 to 3.49 | 3.09 | 3.01 | 0.972 | yes |
| nfet_01v8 2x1 | linear | 100 | 129.5 | 113.8 | 0.9590 | 0.02 | 0.89 | 0.77 to 1.00 | 0.89 | 1.91 | 2.150 | MISS |
| nfet_01v8 2x1 | linear | 1000 | 892 | 847.6 | 1.7400 | 0.02 | 0.33 | 0.29 to 0.37 | 0.33 | 1.80 | 5.408 | MISS |
| nfet_01v8 2x1 | saturation | 0.001 | 0.002061 | 7.727e-34 | 0.3087 | 1.8 | 8.23 | 7.10 to 9.27 | 8.21 | 7.90 | 0.960 | yes |
| nfet_01v8 2x1 | saturation | 0.01 | 0.01814 | 6.828e-33 | 0.3872 | 1.8 | 7.93 | 6.85 to 8.93 | 7.91 | 7.87 | 0.993 | yes |
| nfet_01v8 2x1 | saturation | 0.1 | 0.1438 | 5.581e-32 | 0.4664 | 1.8 | 7.31 | 6.31 to 8.23 | 7.28 | 7.66 | 1.048 | yes |
| nfet_01v8 2x1 | saturation | 1 | 1.063 | 5.056e-31 | 0.5517 | 1.8 | 6.39 | 5.52 to 7.20 | 6.37 | 6.60 | 1.033 | yes |
| nfet_01v8 2x1 | saturation | 10 | 10.8 | 2.082e-29 | 0.6751 | 1.8 | 4.44 | 3.83 to 5.00 | 4.42 | 4.09 | 0.921 | yes |
| nfet_01v8 2x1 | saturation | 100 | 126.6 | 2.285e-25 | 0.9509 | 1.8 | 1.54 | 1.33 to 1.74 | 1.54 | 2.33 | 1.513 | MISS |
| nfet_01v8 2x1 | saturation | 1000 | 917 | 1.163e-16 | 1.7278 | 1.8 | 0.51 | 0.44 to 0.58 | 0.51 | 1.90 | 3.714 | MISS |
| nfet_01v8 5x4 | linear | 0.001 | 0.001788 | 0.0008213 | 0.2781 | 0.02 | 2.06 | 1.85 to 2.30 | 2.07 | 2.03 | 0.983 | yes |
| nfet_01v8 5x4 | linear | 0.01 | 0.01608 | 0.007398 | 0.3610 | 0.02 | 1.99 | 1.78 to 2.22 | 2.00 | 2.02 | 1.013 | yes |
| nfet_01v8 5x4 | linear | 0.1 | 0.132 | 0.06166 | 0.4446 | 0.02 | 1.84 | 1.64 to 2.04 | 1.84 | 1.95 | 1.060 | yes |
| nfet_01v8 5x4 | linear | 1 | 1.042 | 0.5332 | 0.5346 | 0.02 | 1.50 | 1.34 to 1.67 | 1.50 | 1.57 | 1.047 | yes |
| nfet_01v8 5x4 | linear | 10 | 10.32 | 7.054 | 0.6650 | 0.02 | 0.73 | 0.65 to 0.81 | 0.73 | 0.84 | 1.164 | MISS |
| nfet_01v8 5x4 | linear | 100 | 90.72 | 77.91 | 0.9561 | 0.02 | 0.20 | 0.18 to 0.23 | 0.20 | 0.60 | 2.938 | MISS |
| nfet_01v8 5x4 | linear | 1000 | 539.4 | 505.3 | 1.7764 | 0.02 | 0.08 | 0.07 to 0.09 | 0.08 | 0.57 | 7.046 | MISS |
| nfet_01v8 5x4 | saturation | 0.001 | 0.001873 | 7.022e-34 | 0.2898 | 1.8 | 2.06 | 1.84 to 2.29 | 2.06 | 2.03 | 0.985 | yes |
| nfet_01v8 5x4 | saturation | 0.01 | 0.01651 | 6.213e-33 | 0.3723 | 1.8 | 1.98 | 1.78 to 2.21 | 1.99 | 2.02 | 1.019 | yes |
| nfet_01v8 5x4 | saturation | 0.1 | 0.1324 | 5.126e-32 | 0.4556 | 1.8 | 1.85 | 1.66 to 2.06 | 1.86 | 1.97 | 1.064 | yes |
| nfet_01v8 5x4 | saturation | 1 | 1.038 | 4.916e-31 | 0.5452 | 1.8 | 1.66 | 1.48 to 1.84 | 1.66 | 1.71 | 1.032 | yes |
| nfet_01v8 5x4 | saturation | 10 | 10.23 | 1.851e-29 | 0.6750 | 1.8 | 1.02 | 0.91 to 1.13 | 1.02 | 1.10 | 1.081 | yes |
| nfet_01v8 5x4 | saturation | 100 | 89.6 | 3.195e-26 | 0.9649 | 1.8 | 0.36 | 0.32 to 0.39 | 0.36 | 0.71 | 2.008 | MISS |
| nfet_01v8 5x4 | saturation | 1000 | 640.8 | 6.742e-19 | 1.7816 | 1.8 | 0.14 | 0.13 to 0.16 | 0.14 | 0.60 | 4.187 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.001 | 0.001069 | 0.000491 | 0.2136 | 0.02 | 42.19 | 37.13 to 46.73 | 44.06 | 32.48 | 0.770 | MISS |
| pfet_01v8 0.42x0.15 | linear | 0.01 | 0.01252 | 0.00576 | 0.3699 | 0.02 | 32.25 | 28.40 to 35.74 | 33.66 | 32.35 | 1.003 | yes |
| pfet_01v8 0.42x0.15 | linear | 0.1 | 0.1071 | 0.04987 | 0.5275 | 0.02 | 30.07 | 26.49 to 33.33 | 31.50 | 31.29 | 1.041 | yes |
| pfet_01v8 0.42x0.15 | linear | 1 | 0.9923 | 0.5059 | 0.6972 | 0.02 | 25.05 | 22.09 to 27.71 | 25.13 | 24.65 | 0.984 | yes |
| pfet_01v8 0.42x0.15 | linear | 10 | 9.609 | 6.504 | 0.9428 | 0.02 | 9.35 | 8.21 to 10.39 | 9.23 | 10.85 | 1.160 | MISS |
| pfet_01v8 0.42x0.15 | linear | 100 | 63.41 | 53 | 1.4916 | 0.02 | 2.56 | 2.25 to 2.84 | 2.55 | 4.23 | 1.652 | MISS |
| pfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | saturation | 0.001 | 0.0006899 | 2.586e-34 | 0.1900 | 1.8 | 38.95 | 34.26 to 43.15 | 40.43 | 32.49 | 0.834 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 0.01 | 0.008411 | 3.158e-33 | 0.3570 | 1.8 | 30.97 | 27.27 to 34.36 | 32.43 | 32.43 | 1.047 | yes |
| pfet_01v8 0.42x0.15 | saturation | 0.1 | 0.0831 | 3.179e-32 | 0.5254 | 1.8 | 30.74 | 27.05 to 34.06 | 32.52 | 31.85 | 1.036 | yes |
| pfet_01v8 0.42x0.15 | saturation | 1 | 0.9552 | 4.445e-31 | 0.7069 | 1.8 | 27.31 | 24.08 to 30.24 | 27.64 | 27.22 | 0.997 | yes |
| pfet_01v8 0.42x0.15 | saturation | 10 | 9.364 | 1.53e-29 | 0.9694 | 1.8 | 12.15 | 10.69 to 13.48 | 12.05 | 16.24 | 1.337 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 100 | 60.95 | 4.962e-27 | 1.5561 | 1.8 | 4.32 | 3.81 to 4.79 | 4.32 | 8.45 | 1.956 | MISS |
| pfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | linear | 0.001 | 0.001877 | 0.0008619 | 0.2698 | 0.02 | 24.28 | 21.67 to 26.76 | 23.71 | 20.58 | 0.848 | MISS |
| pfet_01v8 1x0.15 | linear | 0.01 | 0.01632 | 0.00751 | 0.4133 | 0.02 | 20.11 | 18.01 to 22.12 | 19.81 | 20.47 | 1.018 | yes |
| pfet_01v8 1x0.15 | linear | 0.1 | 0.1213 | 0.05658 | 0.5580 | 0.02 | 19.36 | 17.35 to 21.30 | 19.11 | 19.74 | 1.020 | yes |
| pfet_01v8 1x0.15 | linear | 1 | 1.012 | 0.5169 | 0.7138 | 0.02 | 16.70 | 14.92 to 18.41 | 16.35 | 15.56 | 0.932 | yes |
| pfet_01v8 1x0.15 | linear | 10 | 9.845 | 6.686 | 0.9394 | 0.02 | 6.62 | 5.89 to 7.32 | 6.53 | 6.80 | 1.027 | yes |
| pfet_01v8 1x0.15 | linear | 100 | 74.09 | 62.69 | 1.4432 | 0.02 | 1.74 | 1.55 to 1.92 | 1.73 | 2.48 | 1.423 | MISS |
| pfet_01v8 1x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | saturation | 0.001 | 0.001045 | 3.918e-34 | 0.0913 | 1.8 | 21.79 | 19.49 to 24.00 | 21.37 | 20.59 | 0.945 | yes |
| pfet_01v8 1x0.15 | saturation | 0.01 | 0.009363 | 3.517e-33 | 0.2430 | 1.8 | 19.56 | 17.54 to 21.54 | 19.34 | 20.55 | 1.050 | yes |
| pfet_01v8 1x0.15 | saturation | 0.1 | 0.08409 | 3.217e-32 | 0.3960 | 1.8 | 20.85 | 18.71 to 22.96 | 20.68 | 20.18 | 0.968 | yes |
| pfet_01v8 1x0.15 | saturation | 1 | 0.9606 | 4.475e-31 | 0.5608 | 1.8 | 18.83 | 16.82 to 20.76 | 18.41 | 17.24 | 0.916 | yes |
| pfet_01v8 1x0.15 | saturation | 10 | 9.483 | 1.572e-29 | 0.7992 | 1.8 | 8.30 | 7.40 to 9.17 | 8.18 | 10.25 | 1.236 | MISS |
| pfet_01v8 1x0.15 | saturation | 100 | 69.42 | 8.986e-27 | 1.3320 | 1.8 | 2.65 | 2.37 to 2.91 | 2.63 | 5.10 | 1.927 | MISS |
| pfet_01v8 1x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | linear | 0.001 | 0.005043 | 0.002317 | 0.6270 | 0.02 | 10.60 | 9.52 to 11.62 | 10.58 | 7.90 | 0.745 | MISS |
| pfet_01v8 2x1 | linear | 0.01 | 0.03945 | 0.01821 | 0.7145 | 0.02 | 8.49 | 7.62 to 9.30 | 8.47 | 7.80 | 0.919 | yes |
| pfet_01v8 2x1 | linear | 0.1 | 0.214 | 0.1009 | 0.8028 | 0.02 | 7.10 | 6.38 to 7.78 | 7.09 | 7.36 | 1.036 | yes |
| pfet_01v8 2x1 | linear | 1 | 1.128 | 0.5817 | 0.8979 | 0.02 | 6.43 | 5.77 to 7.05 | 6.42 | 5.83 | 0.906 | yes |
| pfet_01v8 2x1 | linear | 10 | 11.95 | 8.331 | 1.0354 | 0.02 | 4.41 | 3.95 to 4.83 | 4.40 | 2.38 | 0.540 | MISS |
| pfet_01v8 2x1 | linear | 100 | 218.6 | 197.7 | 1.3428 | 0.02 | 1.22 | 1.10 to 1.34 | 1.22 | 0.55 | 0.448 | MISS |
| pfet_01v8 2x1 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | saturation | 0.001 | 0.0003835 | 1.437e-34 | 0.6184 | 1.8 | 10.80 | 9.70 to 11.83 | 10.78 | 7.91 | 0.732 | MISS |
| pfet_01v8 2x1 | saturation | 0.01 | 0.007713 | 2.896e-33 | 0.7501 | 1.8 | 7.87 | 7.07 to 8.63 | 7.86 | 7.90 | 1.003 | yes |
| pfet_01v8 2x1 | saturation | 0.1 | 0.08359 | 3.198e-32 | 0.8830 | 1.8 | 7.10 | 6.37 to 7.78 | 7.09 | 7.75 | 1.092 | yes |
| pfet_01v8 2x1 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0261 | 1.8 | 6.31 | 5.67 to 6.91 | 6.30 | 6.63 | 1.049 | yes |
| pfet_01v8 2x1 | saturation | 10 | 9.418 | 1.549e-29 | 1.2332 | 1.8 | 3.01 | 2.70 to 3.30 | 3.01 | 3.95 | 1.309 | MISS |
| pfet_01v8 2x1 | saturation | 100 | 67.6 | 7.936e-27 | 1.6959 | 1.8 | 1.16 | 1.04 to 1.27 | 1.16 | 1.98 | 1.702 | MISS |
| pfet_01v8 2x1 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | linear | 0.001 | 0.003967 | 0.001822 | 0.6816 | 0.02 | 3.50 | 3.18 to 3.82 | 3.51 | 2.61 | 0.747 | MISS |
| pfet_01v8 5x4 | linear | 0.01 | 0.03402 | 0.01569 | 0.7749 | 0.02 | 2.77 | 2.52 to 3.02 | 2.78 | 2.58 | 0.932 | yes |
| pfet_01v8 5x4 | linear | 0.1 | 0.1965 | 0.09253 | 0.8689 | 0.02 | 2.33 | 2.12 to 2.54 | 2.33 | 2.45 | 1.050 | yes |
| pfet_01v8 5x4 | linear | 1 | 1.107 | 0.5699 | 0.9703 | 0.02 | 2.10 | 1.91 to 2.29 | 2.10 | 1.94 | 0.922 | yes |
| pfet_01v8 5x4 | linear | 10 | 11.35 | 7.859 | 1.1169 | 0.02 | 1.31 | 1.19 to 1.42 | 1.31 | 0.81 | 0.618 | MISS |
| pfet_01v8 5x4 | linear | 100 | 154.6 | 137.3 | 1.4446 | 0.02 | 0.37 | 0.34 to 0.41 | 0.37 | 0.22 | 0.578 | MISS |
| pfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | saturation | 0.001 | 0.0003812 | 1.429e-34 | 0.6695 | 1.8 | 3.59 | 3.26 to 3.91 | 3.59 | 2.62 | 0.729 | MISS |
| pfet_01v8 5x4 | saturation | 0.01 | 0.007701 | 2.891e-33 | 0.8021 | 1.8 | 2.63 | 2.39 to 2.87 | 2.63 | 2.61 | 0.994 | yes |
| pfet_01v8 5x4 | saturation | 0.1 | 0.0836 | 3.198e-32 | 0.9358 | 1.8 | 2.37 | 2.15 to 2.58 | 2.37 | 2.56 | 1.084 | yes |
| pfet_01v8 5x4 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0799 | 1.8 | 2.11 | 1.92 to 2.30 | 2.11 | 2.19 | 1.039 | yes |
| pfet_01v8 5x4 | saturation | 10 | 9.417 | 1.549e-29 | 1.2884 | 1.8 | 1.01 | 0.92 to 1.11 | 1.02 | 1.31 | 1.286 | MISS |
| pfet_01v8 5x4 | saturation | 100 | 67.92 | 8.114e-27 | 1.7541 | 1.8 | 0.40 | 0.36 to 0.43 | 0.40 | 0.65 | 1.652 | MISS |
| pfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |

The largest departure of Eq. 6 from the Monte Carlo, by device type and region:

| device type | region | geometry | target level | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | nfet_01v8 5x4 | 1000 | 7.046 | no |
| nfet_01v8 | saturation | nfet_01v8 5x4 | 1000 | 4.187 | no |
| pfet_01v8 | linear | pfet_01v8 2x1 | 100 | 0.448 | no |
| pfet_01v8 | saturation | pfet_01v8 0.42x0.15 | 100 | 1.956 | no |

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

- nfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 42.85 %, the Monte Carlo 63.41 % (53.30 to 73.99 %), a ratio of 0.676
- nfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 65.48 %, the Monte Carlo 77.38 % (66.18 to 89.05 %), a ratio of 0.846
- nfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 29.90 %, the Monte Carlo 25.01 % (21.32 to 29.04 %), a ratio of 1.195
- nfet_01v8 0.65x0.15, linear, target level 10: Eq. 6 gives 27.96 %, the Monte Carlo 37.58 % (33.26 to 41.85 %), a ratio of 0.744
- nfet_01v8 0.65x0.15, saturation, target level 100: Eq. 6 gives 19.95 %, the Monte Carlo 14.71 % (13.13 to 16.28 %), a ratio of 1.357
- nfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.91 %, the Monte Carlo 0.89 % (0.77 to 1.00 %), a ratio of 2.150
- nfet_01v8 2x1, linear, target level 1000: Eq. 6 gives 1.80 %, the Monte Carlo 0.33 % (0.29 to 0.37 %), a ratio of 5.408
- nfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 2.33 %, the Monte Carlo 1.54 % (1.33 to 1.74 %), a ratio of 1.513
- nfet_01v8 2x1, saturation, target level 1000: Eq. 6 gives 1.90 %, the Monte Carlo 0.51 % (0.44 to 0.58 %), a ratio of 3.714
- nfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.84 %, the Monte Carlo 0.73 % (0.65 to 0.81 %), a ratio of 1.164
- nfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.60 %, the Monte Carlo 0.20 % (0.18 to 0.23 %), a ratio of 2.938
- nfet_01v8 5x4, linear, target level 1000: Eq. 6 gives 0.57 %, the Monte Carlo 0.08 % (0.07 to 0.09 %), a ratio of 7.046
- nfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.71 %, the Monte Carlo 0.36 % (0.32 to 0.39 %), a ratio of 2.008
- nfet_01v8 5x4, saturation, target level 1000: Eq. 6 gives 0.60 %, the Monte Carlo 0.14 % (0.13 to 0.16 %), a ratio of 4.187
- pfet_01v8 0.42x0.15, linear, target level 0.001: Eq. 6 gives 32.48 %, the Monte Carlo 42.19 % (37.13 to 46.73 %), a ratio of 0.770
- pfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 10.85 %, the Monte Carlo 9.35 % (8.21 to 10.39 %), a ratio of 1.160
- pfet_01v8 0.42x0.15, linear, target level 100: Eq. 6 gives 4.23 %, the Monte Carlo 2.56 % (2.25 to 2.84 %), a ratio of 1.652
- pfet_01v8 0.42x0.15, saturation, target level 0.001: Eq. 6 gives 32.49 %, the Monte Carlo 38.95 % (34.26 to 43.15 %), a ratio of 0.834
- pfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 16.24 %, the Monte Carlo 12.15 % (10.69 to 13.48 %), a ratio of 1.337
- pfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 8.45 %, the Monte Carlo 4.32 % (3.81 to 4.79 %), a ratio of 1.956
- pfet_01v8 1x0.15, linear, target level 0.001: Eq. 6 gives 20.58 %, the Monte Carlo 24.28 % (21.67 to 26.76 %), a ratio of 0.848
- pfet_01v8 1x0.15, linear, target level 100: Eq. 6 gives 2.48 %, the Monte Carlo 1.74 % (1.55 to 1.92 %), a ratio of 1.423
- pfet_01v8 1x0.15, saturation, target level 10: Eq. 6 gives 10.25 %, the Monte Carlo 8.30 % (7.40 to 9.17 %), a ratio of 1.236
- pfet_01v8 1x0.15, saturation, target level 100: Eq. 6 gives 5.10 %, the Monte Carlo 2.65 % (2.37 to 2.91 %), a ratio of 1.927
- pfet_01v8 2x1, linear, target level 0.001: Eq. 6 gives 7.90 %, the Monte Carlo 10.60 % (9.52 to 11.62 %), a ratio of 0.745
- pfet_01v8 2x1, linear, target level 10: Eq. 6 gives 2.38 %, the Monte Carlo 4.41 % (3.95 to 4.83 %), a ratio of 0.540
- pfet_01v8 2x1, linear, target level 100: Eq. 6 gives 0.55 %, the Monte Carlo 1.22 % (1.10 to 1.34 %), a ratio of 0.448
- pfet_01v8 2x1, saturation, target level 0.001: Eq. 6 gives 7.91 %, the Monte Carlo 10.80 % (9.70 to 11.83 %), a ratio of 0.732
- pfet_01v8 2x1, saturation, target level 10: Eq. 6 gives 3.95 %, the Monte Carlo 3.01 % (2.70 to 3.30 %), a ratio of 1.309
- pfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 1.98 %, the Monte Carlo 1.16 % (1.04 to 1.27 %), a ratio of 1.702
- pfet_01v8 5x4, linear, target level 0.001: Eq. 6 gives 2.61 %, the Monte Carlo 3.50 % (3.18 to 3.82 %), a ratio of 0.747
- pfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.81 %, the Monte Carlo 1.31 % (1.19 to 1.42 %), a ratio of 0.618
- pfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.22 %, the Monte Carlo 0.37 % (0.34 to 0.41 %), a ratio of 0.578
- pfet_01v8 5x4, saturation, target level 0.001: Eq. 6 gives 2.62 %, the Monte Carlo 3.59 % (3.26 to 3.91 %), a ratio of 0.729
- pfet_01v8 5x4, saturation, target level 10: Eq. 6 gives 1.31 %, the Monte Carlo 1.01 % (0.92 to 1.11 %), a ratio of 1.286
- pfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.65 %, the Monte Carlo 0.40 % (0.36 to 0.43 %), a ratio of 1.652
