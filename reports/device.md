# Device mismatch of nfet_01v8 and pfet_01v8

Written by `python -m odspreadbench device --out reports/device.md on commit 2c60dc7` into `reports/device.md`.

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
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 10.98 | 10.59 to 11.35 | 10.98 | 10.59 to 11.34 |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 5.82 | 5.68 to 5.96 | 5.78 | 5.65 to 5.92 |

The residual is the fitted sigma_VT over the sample's own sigma_VT, less one, and the residual against the kit is the fitted sigma_VT over the kit expression, less one. Every geometry of the sweep is listed, including those that the fit did not use.

| geometry | in the fit | kit expression (mV) | sigma_VT of drawn delvto (mV) | A_VT / sqrt(W L), drawn (mV) | residual, drawn | against the kit, drawn | sigma_VT of extracted shift (mV) | A_VT / sqrt(W L), extracted (mV) | residual, extracted | against the kit, extracted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | no | 0.77 | 0.78 | 2.46 | +212.9 % | +219.6 % | 0.79 | 2.46 | +212.8 % | +219.5 % |
| nfet_01v8 2x1 | no | 2.80 | 2.72 | 7.77 | +185.0 % | +177.5 % | 2.72 | 7.76 | +185.0 % | +177.4 % |
| nfet_01v8 0.42x0.15 | yes | 55.45 | 56.95 | 43.76 | -23.2 % | -21.1 % | 56.86 | 43.75 | -23.1 % | -21.1 % |
| nfet_01v8 0.65x0.15 | yes | 32.19 | 32.09 | 35.17 | +9.6 % | +9.3 % | 32.09 | 35.16 | +9.6 % | +9.2 % |
| pfet_01v8 5x4 | no | 1.31 | 1.30 | 1.30 | +0.2 % | -0.7 % | 1.30 | 1.29 | -0.4 % | -1.3 % |
| pfet_01v8 2x1 | no | 4.14 | 4.18 | 4.11 | -1.6 % | -0.7 % | 4.18 | 4.09 | -2.2 % | -1.3 % |
| pfet_01v8 0.42x0.15 | yes | 23.33 | 23.26 | 23.18 | -0.4 % | -0.7 % | 23.04 | 23.04 | -0.0 % | -1.3 % |
| pfet_01v8 1x0.15 | yes | 15.12 | 14.97 | 15.02 | +0.3 % | -0.7 % | 14.93 | 14.93 | +0.0 % | -1.3 % |

The largest residual of the nfet_01v8 fit to the drawn delvto is +212.9 % at nfet_01v8 5x4. Against the kit expression it is -21.1 % at nfet_01v8 0.42x0.15 among the cell geometries and +219.6 % at nfet_01v8 5x4 over every geometry.
The largest residual of the pfet_01v8 fit to the drawn delvto is -1.6 % at pfet_01v8 2x1. Against the kit expression it is -0.7 % at pfet_01v8 0.42x0.15 among the cell geometries and -0.7 % at pfet_01v8 0.42x0.15 over every geometry.

## sigma_VT against the kit expression

The kit expression is 3.356 mV um / sqrt(W L) times (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) for the nfet and 5.856 mV um / sqrt(W L) for the pfet, with W and L in um. The interval is a 95 % bootstrap interval over instances. Each geometry draws 1500 instances, so each sigma_VT carries a sampling error of 1/sqrt(2 (N - 1)) = 1.8 %, and the kit check holds each drawn sigma_VT within four such errors (7.3 %) of the kit expression.

| geometry | instances | drawn delvto (mV) | extracted shift (mV) | 95 % interval (mV) | kit expression (mV) | drawn over kit | extracted over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | 1500 | 56.95 | 56.86 | 54.87 to 58.84 | 55.45 | 1.027 | 1.026 |
| nfet_01v8 0.65x0.15 | 1500 | 32.09 | 32.09 | 30.90 to 33.21 | 32.19 | 0.997 | 0.997 |
| nfet_01v8 2x1 | 1500 | 2.72 | 2.72 | 2.62 to 2.83 | 2.80 | 0.973 | 0.973 |
| nfet_01v8 5x4 | 1500 | 0.78 | 0.79 | 0.76 to 0.81 | 0.77 | 1.022 | 1.022 |
| pfet_01v8 0.42x0.15 | 1500 | 23.26 | 23.04 | 22.27 to 23.81 | 23.33 | 0.997 | 0.988 |
| pfet_01v8 1x0.15 | 1500 | 14.97 | 14.93 | 14.41 to 15.45 | 15.12 | 0.990 | 0.987 |
| pfet_01v8 2x1 | 1500 | 4.18 | 4.18 | 4.03 to 4.33 | 4.14 | 1.010 | 1.010 |
| pfet_01v8 5x4 | 1500 | 1.30 | 1.30 | 1.25 to 1.34 | 1.31 | 0.991 | 0.991 |

## N_oi (method c)

N_oi follows from Eq. 5a, sigma^2 = N_oi / (W L N*^2). The last two columns check it against the weak-inversion relation sigma(ln I_D) = sigma_VT / (n phi_t), with sigma_VT of the drawn delvto at the same geometry.

| geometry | weak-inversion points | their i_f | N_oi (cm^-2) | 95 % interval (cm^-2) | interval from | (sigma_VT sqrt(W L) N* / (n phi_t))^2 (cm^-2) | fitted over that |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 8 | 0.0001605 to 0.1271 | 2.978e+12 | 2.764e+12 to 3.185e+12 | instances | 3.327e+12 | 0.895 |
| nfet_01v8 2x1 | 8 | 0.0001835 to 0.1395 | 3.467e+12 | 3.219e+12 to 3.732e+12 | instances | 4.008e+12 | 0.865 |
| nfet_01v8 0.42x0.15 | 8 | 0.0001384 to 0.1408 | 5.179e+13 | 4.829e+13 to 5.548e+13 | instances | 5.516e+13 | 0.939 |
| nfet_01v8 0.65x0.15 | 8 | 0.0001378 to 0.1367 | 2.555e+13 | 2.364e+13 to 2.747e+13 | instances | 2.711e+13 | 0.943 |
| pfet_01v8 5x4 | 8 | 5.426e-06 to 0.09777 | 1.177e+13 | 1.090e+13 to 1.260e+13 | instances | 8.750e+12 | 1.345 |
| pfet_01v8 2x1 | 8 | 5.324e-06 to 0.09799 | 1.191e+13 | 1.110e+13 to 1.281e+13 | instances | 9.080e+12 | 1.311 |
| pfet_01v8 0.42x0.15 | 8 | 1.464e-05 to 0.09139 | 8.884e+12 | 8.291e+12 to 9.519e+12 | instances | 8.849e+12 | 1.004 |
| pfet_01v8 1x0.15 | 8 | 5.63e-05 to 0.107 | 7.232e+12 | 6.736e+12 to 7.726e+12 | instances | 8.727e+12 | 0.829 |

## B_ISQ (method c)

| device type | fitted at | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.42x0.15, nfet_01v8 0.65x0.15 | 4 | 10.73 to 115 | 1.173 | 1.097 to 1.248 | 1.38 | 1.20 to 1.56 | instances |
| pfet_01v8 | pfet_01v8 0.42x0.15, pfet_01v8 1x0.15 | 4 | 9.401 to 67.06 | 0.000 | 0.000 to 0.000 | -0.807 | -0.845 to -0.767 | instances |

Each geometry fitted on its own, with its own N_oi:

| geometry | strong-inversion linear points | their i_f | B_ISQ (% um) | 95 % interval (% um) | unconstrained B_ISQ^2 ((% um)^2) | 95 % interval ((% um)^2) | interval from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 5x4 | 2 | 10.23 to 86.63 | 0.000 | 0.000 to 0.000 | -0.164 | -0.175 to -0.152 | instances |
| nfet_01v8 2x1 | 3 | 10.72 to 810 | 0.243 | 0.234 to 0.252 | 0.0590 | 0.0548 to 0.0635 | instances |
| nfet_01v8 0.42x0.15 | 2 | 10.87 to 115 | 2.218 | 2.071 to 2.368 | 4.92 | 4.29 to 5.61 | instances |
| nfet_01v8 0.65x0.15 | 2 | 10.73 to 109.2 | 0.907 | 0.842 to 0.972 | 0.822 | 0.709 to 0.945 | instances |
| pfet_01v8 5x4 | 2 | 9.48 to 63.64 | 0.000 | 0.000 to 0.000 | -1.36 | -1.46 to -1.26 | instances |
| pfet_01v8 2x1 | 2 | 9.494 to 63.91 | 0.000 | 0.000 to 0.000 | -1.46 | -1.57 to -1.36 | instances |
| pfet_01v8 0.42x0.15 | 2 | 9.401 to 56.76 | 0.000 | 0.000 to 0.000 | -0.921 | -0.987 to -0.859 | instances |
| pfet_01v8 1x0.15 | 2 | 9.654 to 67.06 | 0.000 | 0.000 to 0.000 | -0.664 | -0.710 to -0.618 | instances |

### What B_ISQ measures in this kit

In a kit whose mismatch is a threshold shift only, Eq. 4a in the linear region equals the first-order threshold model, the sigma_VT of the kit expression times |d ln I_D / d V_T|. B_ISQ then comes out 0 only where the kit also follows the ACM model and the spread of ln I_D is first order in the shift. The table splits B_ISQ^2 at each linear point of its fit, (Monte Carlo^2 less Eq. 4a^2) W L, into the Monte Carlo's excess over the first-order figure and the first-order figure's excess over Eq. 4a alone (N_oi term, B_ISQ = 0).

| geometry | target level | i_f | sigma_VT / (n phi_t) | Monte Carlo (%) | first-order threshold (%) | Eq. 4a alone (%) | first-order over Monte Carlo | Eq. 4a over first-order | (Monte Carlo^2 less first-order^2) W L ((% um)^2) | (first-order^2 less Eq. 4a^2) W L ((% um)^2) | B_ISQ of the geometry (% um) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | 10 | 10.87 | 1.50 | 61.58 | 57.02 | 46.97 | 0.926 | 0.824 | 34.0 | 65.9 | 2.218 |
| nfet_01v8 0.42x0.15 | 100 | 115 | 1.50 | 16.59 | 15.61 | 14.32 | 0.941 | 0.917 | 1.98 | 2.44 | 2.218 |
| nfet_01v8 0.65x0.15 | 10 | 10.73 | 0.84 | 31.38 | 30.61 | 25.61 | 0.976 | 0.837 | 4.63 | 27.4 | 0.907 |
| nfet_01v8 0.65x0.15 | 100 | 109.2 | 0.84 | 8.38 | 8.29 | 7.97 | 0.989 | 0.961 | 0.151 | 0.512 | 0.907 |
| nfet_01v8 2x1 | 10 | 10.72 | 0.08 | 2.77 | 2.85 | 2.30 | 1.027 | 0.807 | -0.840 | 5.66 | 0.243 |
| nfet_01v8 2x1 | 100 | 121.9 | 0.08 | 0.80 | 0.82 | 0.68 | 1.027 | 0.824 | -0.0699 | 0.430 | 0.243 |
| nfet_01v8 2x1 | 1000 | 810 | 0.08 | 0.30 | 0.31 | 0.26 | 1.027 | 0.826 | -0.0102 | 0.0621 | 0.243 |
| nfet_01v8 5x4 | 10 | 10.23 | 0.02 | 0.72 | 0.70 | 0.66 | 0.979 | 0.932 | 0.434 | 1.31 | 0.000 |
| nfet_01v8 5x4 | 100 | 86.63 | 0.02 | 0.20 | 0.20 | 0.22 | 0.979 | 1.125 | 0.0349 | -0.211 | 0.000 |
| pfet_01v8 0.42x0.15 | 10 | 9.401 | 0.32 | 8.01 | 7.94 | 10.85 | 0.992 | 1.366 | 0.0628 | -3.44 | 0.000 |
| pfet_01v8 0.42x0.15 | 100 | 56.76 | 0.32 | 2.30 | 2.30 | 4.43 | 1.000 | 1.929 | -0.000139 | -0.904 | 0.000 |
| pfet_01v8 1x0.15 | 10 | 9.654 | 0.23 | 5.73 | 5.79 | 6.90 | 1.010 | 1.192 | -0.0955 | -2.12 | 0.000 |
| pfet_01v8 1x0.15 | 100 | 67.06 | 0.23 | 1.58 | 1.60 | 2.62 | 1.011 | 1.640 | -0.00826 | -0.646 | 0.000 |
| pfet_01v8 2x1 | 10 | 9.494 | 0.07 | 2.21 | 2.19 | 2.81 | 0.990 | 1.285 | 0.190 | -6.25 | 0.000 |
| pfet_01v8 2x1 | 100 | 63.91 | 0.07 | 0.69 | 0.68 | 1.09 | 0.990 | 1.600 | 0.0182 | -1.44 | 0.000 |
| pfet_01v8 5x4 | 10 | 9.48 | 0.02 | 0.70 | 0.71 | 0.88 | 1.009 | 1.242 | -0.170 | -5.43 | 0.000 |
| pfet_01v8 5x4 | 100 | 63.64 | 0.02 | 0.22 | 0.22 | 0.34 | 1.009 | 1.516 | -0.0172 | -1.30 | 0.000 |

At these points Eq. 4a alone gives 0.807 to 1.929 of the first-order figure, and the first-order figure gives 0.926 to 1.027 of the Monte Carlo. It lies furthest from the Monte Carlo at nfet_01v8 0.42x0.15, target level 10, where the kit's sigma_VT is 1.50 times n phi_t.

Of the fitted B_ISQ^2, the departure of Eq. 4a from the first-order figure is the larger part in magnitude at every point. B_ISQ in this kit therefore measures these two departures of the kit's BSIM model from a first-order threshold shift in the ACM model, not a current-factor mismatch, which the kit does not draw.

## Eq. 6 against the kit Monte Carlo

Eq. 6 is evaluated with the N_oi of each geometry and the B_ISQ of its device type at the i_f and i_r of each point. A point whose Monte Carlo interval does not hold Eq. 6 is a miss and is listed below. The first-order threshold figure is the kit expression's sigma_VT of the geometry times the threshold slope |d ln I_D / d V_T|, taken at the point's gate voltage and drain from nominal runs with the device's delvto at 0, ±1 and ±2 mV (the two central differences blended to fourth order). It is not gm/I_D of the sweep, because BSIM's mobility and drain terms see V_G and V_T apart in strong inversion, and both are given. The largest step error of the 1 mV difference at any point, an upper estimate of the blend's own error, is 0.00078 %.

![nfet_01v8: sigma of ln I_D against inversion level](device_nfet_01v8.png)

![pfet_01v8: sigma of ln I_D against inversion level](device_pfet_01v8.png)

| geometry | region | target level | i_f | i_r | V_G (V) | V_DS (V) | Monte Carlo sigma of ln I_D (%) | 95 % interval (%) | std/mean (%) | Eq. 6 (%) | Eq. 6 over Monte Carlo | inside the interval | gm/I_D (1/V) | threshold slope (1/V) | first-order threshold (%) | first-order over Monte Carlo |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.42x0.15 | linear | 0.0001 | 0.0001457 | 6.691e-05 | 0.3510 | 0.02 | 162.51 | 156.84 to 168.13 | 283.07 | 149.22 | 0.918 | MISS | 28.202 | 28.627 | 158.73 | 0.977 |
| nfet_01v8 0.42x0.15 | linear | 0.001 | 0.001586 | 0.0007284 | 0.4362 | 0.02 | 159.31 | 153.82 to 164.77 | 246.64 | 149.14 | 0.936 | MISS | 27.746 | 28.172 | 156.20 | 0.981 |
| nfet_01v8 0.42x0.15 | linear | 0.01 | 0.01614 | 0.007425 | 0.5215 | 0.02 | 150.76 | 145.46 to 156.02 | 195.38 | 148.35 | 0.984 | yes | 26.401 | 26.829 | 148.75 | 0.987 |
| nfet_01v8 0.42x0.15 | linear | 0.1 | 0.1408 | 0.06584 | 0.6075 | 0.02 | 133.61 | 128.75 to 138.41 | 143.86 | 142.10 | 1.064 | MISS | 23.313 | 23.740 | 131.63 | 0.985 |
| nfet_01v8 0.42x0.15 | linear | 1 | 1.065 | 0.5465 | 0.7001 | 0.02 | 106.23 | 102.16 to 110.31 | 98.10 | 111.47 | 1.049 | MISS | 18.253 | 18.683 | 103.59 | 0.975 |
| nfet_01v8 0.42x0.15 | linear | 10 | 10.87 | 7.486 | 0.8342 | 0.02 | 61.58 | 58.77 to 64.27 | 52.76 | 47.20 | 0.766 | MISS | 9.836 | 10.285 | 57.02 | 0.926 |
| nfet_01v8 0.42x0.15 | linear | 100 | 115 | 100.3 | 1.1337 | 0.02 | 16.59 | 15.90 to 17.28 | 16.01 | 15.06 | 0.908 | MISS | 2.296 | 2.816 | 15.61 | 0.941 |
| nfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.42x0.15 | saturation | 0.0001 | 0.0001384 | 5.185e-35 | 0.2825 | 1.8 | 155.93 | 150.47 to 161.35 | 270.01 | 149.22 | 0.957 | MISS | 27.003 | 27.423 | 152.05 | 0.975 |
| nfet_01v8 0.42x0.15 | saturation | 0.001 | 0.001373 | 5.147e-34 | 0.3677 | 1.8 | 154.72 | 149.34 to 160.09 | 253.47 | 149.17 | 0.964 | MISS | 26.833 | 27.253 | 151.11 | 0.977 |
| nfet_01v8 0.42x0.15 | saturation | 0.01 | 0.01328 | 4.995e-33 | 0.4530 | 1.8 | 151.00 | 145.78 to 156.17 | 219.51 | 148.73 | 0.985 | yes | 26.303 | 26.724 | 148.17 | 0.981 |
| nfet_01v8 0.42x0.15 | saturation | 0.1 | 0.1209 | 4.667e-32 | 0.5390 | 1.8 | 141.56 | 136.60 to 146.49 | 171.86 | 144.99 | 1.024 | yes | 24.810 | 25.231 | 139.90 | 0.988 |
| nfet_01v8 0.42x0.15 | saturation | 1 | 1.035 | 4.895e-31 | 0.6316 | 1.8 | 121.30 | 116.89 to 125.70 | 122.32 | 123.67 | 1.020 | yes | 21.128 | 21.548 | 119.48 | 0.985 |
| nfet_01v8 0.42x0.15 | saturation | 10 | 10.44 | 1.933e-29 | 0.7657 | 1.8 | 80.03 | 76.73 to 83.29 | 71.33 | 72.22 | 0.902 | MISS | 13.302 | 13.712 | 76.03 | 0.950 |
| nfet_01v8 0.42x0.15 | saturation | 100 | 98.23 | 5.237e-26 | 1.0652 | 1.8 | 25.36 | 24.31 to 26.41 | 24.14 | 32.60 | 1.286 | MISS | 3.921 | 4.305 | 23.87 | 0.941 |
| nfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | linear | 0.0001 | 0.0001401 | 6.435e-05 | 0.3329 | 0.02 | 87.32 | 84.08 to 90.38 | 101.37 | 80.91 | 0.927 | MISS | 27.017 | 27.224 | 87.64 | 1.004 |
| nfet_01v8 0.65x0.15 | linear | 0.001 | 0.00152 | 0.0006981 | 0.4217 | 0.02 | 85.94 | 82.73 to 88.97 | 98.14 | 80.87 | 0.941 | MISS | 26.609 | 26.816 | 86.33 | 1.004 |
| nfet_01v8 0.65x0.15 | linear | 0.01 | 0.01548 | 0.007124 | 0.5106 | 0.02 | 81.97 | 78.88 to 84.85 | 90.07 | 80.46 | 0.982 | yes | 25.403 | 25.611 | 82.45 | 1.006 |
| nfet_01v8 0.65x0.15 | linear | 0.1 | 0.1367 | 0.06389 | 0.6002 | 0.02 | 73.07 | 70.30 to 75.69 | 75.74 | 77.16 | 1.056 | MISS | 22.587 | 22.795 | 73.38 | 1.004 |
| nfet_01v8 0.65x0.15 | linear | 1 | 1.059 | 0.5427 | 0.6967 | 0.02 | 57.73 | 55.44 to 59.83 | 56.23 | 60.56 | 1.049 | MISS | 17.716 | 17.930 | 57.72 | 1.000 |
| nfet_01v8 0.65x0.15 | linear | 10 | 10.73 | 7.374 | 0.8364 | 0.02 | 31.38 | 30.06 to 32.62 | 29.57 | 25.89 | 0.825 | MISS | 9.267 | 9.508 | 30.61 | 0.976 |
| nfet_01v8 0.65x0.15 | linear | 100 | 109.2 | 94.96 | 1.1485 | 0.02 | 8.38 | 8.05 to 8.70 | 8.29 | 8.81 | 1.051 | MISS | 2.231 | 2.575 | 8.29 | 0.989 |
| nfet_01v8 0.65x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 0.65x0.15 | saturation | 0.0001 | 0.0001378 | 5.162e-35 | 0.2648 | 1.8 | 83.79 | 80.68 to 86.72 | 96.41 | 80.91 | 0.966 | yes | 25.910 | 26.115 | 84.07 | 1.003 |
| nfet_01v8 0.65x0.15 | saturation | 0.001 | 0.001366 | 5.121e-34 | 0.3535 | 1.8 | 83.24 | 80.15 to 86.15 | 95.14 | 80.88 | 0.972 | yes | 25.748 | 25.953 | 83.55 | 1.004 |
| nfet_01v8 0.65x0.15 | saturation | 0.01 | 0.01322 | 4.969e-33 | 0.4424 | 1.8 | 81.56 | 78.51 to 84.43 | 91.51 | 80.65 | 0.989 | yes | 25.248 | 25.454 | 81.94 | 1.005 |
| nfet_01v8 0.65x0.15 | saturation | 0.1 | 0.1204 | 4.648e-32 | 0.5320 | 1.8 | 76.92 | 74.00 to 79.62 | 82.74 | 78.63 | 1.022 | yes | 23.834 | 24.041 | 77.39 | 1.006 |
| nfet_01v8 0.65x0.15 | saturation | 1 | 1.034 | 4.889e-31 | 0.6285 | 1.8 | 65.82 | 63.27 to 68.20 | 66.28 | 67.08 | 1.019 | yes | 20.310 | 20.517 | 66.05 | 1.004 |
| nfet_01v8 0.65x0.15 | saturation | 10 | 10.4 | 1.917e-29 | 0.7682 | 1.8 | 41.98 | 40.28 to 43.57 | 40.13 | 39.28 | 0.936 | MISS | 12.676 | 12.887 | 41.49 | 0.988 |
| nfet_01v8 0.65x0.15 | saturation | 100 | 94.77 | 4.309e-26 | 1.0803 | 1.8 | 12.89 | 12.37 to 13.38 | 12.68 | 18.13 | 1.406 | MISS | 3.718 | 3.959 | 12.75 | 0.989 |
| nfet_01v8 0.65x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 2x1 | linear | 0.0001 | 0.0001855 | 8.517e-05 | 0.2309 | 0.02 | 7.74 | 7.44 to 8.03 | 7.73 | 7.29 | 0.943 | MISS | 28.511 | 28.399 | 7.95 | 1.027 |
| nfet_01v8 2x1 | linear | 0.001 | 0.001819 | 0.0008351 | 0.3115 | 0.02 | 7.63 | 7.34 to 7.92 | 7.61 | 7.29 | 0.956 | MISS | 28.107 | 27.996 | 7.84 | 1.027 |
| nfet_01v8 2x1 | linear | 0.01 | 0.01688 | 0.007768 | 0.3921 | 0.02 | 7.32 | 7.04 to 7.59 | 7.30 | 7.25 | 0.991 | yes | 26.965 | 26.854 | 7.52 | 1.027 |
| nfet_01v8 2x1 | linear | 0.1 | 0.1395 | 0.0652 | 0.4733 | 0.02 | 6.61 | 6.36 to 6.86 | 6.59 | 6.95 | 1.052 | MISS | 24.359 | 24.251 | 6.79 | 1.027 |
| nfet_01v8 2x1 | linear | 1 | 1.058 | 0.5423 | 0.5609 | 0.02 | 5.29 | 5.09 to 5.49 | 5.28 | 5.48 | 1.036 | yes | 19.523 | 19.424 | 5.44 | 1.027 |
| nfet_01v8 2x1 | linear | 10 | 10.72 | 7.364 | 0.6876 | 0.02 | 2.77 | 2.67 to 2.88 | 2.77 | 2.44 | 0.881 | MISS | 10.229 | 10.175 | 2.85 | 1.027 |
| nfet_01v8 2x1 | linear | 100 | 121.9 | 106.8 | 0.9707 | 0.02 | 0.80 | 0.77 to 0.83 | 0.80 | 1.07 | 1.341 | MISS | 2.795 | 2.927 | 0.82 | 1.027 |
| nfet_01v8 2x1 | linear | 1000 | 810 | 767.8 | 1.7682 | 0.02 | 0.30 | 0.29 to 0.32 | 0.30 | 0.87 | 2.856 | MISS | 0.564 | 1.116 | 0.31 | 1.027 |
| nfet_01v8 2x1 | saturation | 0.0001 | 0.0001835 | 6.875e-35 | 0.2298 | 1.8 | 7.74 | 7.44 to 8.03 | 7.73 | 7.29 | 0.943 | MISS | 28.515 | 28.400 | 7.95 | 1.027 |
| nfet_01v8 2x1 | saturation | 0.001 | 0.001799 | 6.745e-34 | 0.3103 | 1.8 | 7.63 | 7.34 to 7.92 | 7.62 | 7.29 | 0.955 | MISS | 28.123 | 28.008 | 7.84 | 1.027 |
| nfet_01v8 2x1 | saturation | 0.01 | 0.01672 | 6.293e-33 | 0.3909 | 1.8 | 7.34 | 7.06 to 7.61 | 7.32 | 7.26 | 0.990 | yes | 27.041 | 26.927 | 7.54 | 1.027 |
| nfet_01v8 2x1 | saturation | 0.1 | 0.1385 | 5.371e-32 | 0.4722 | 1.8 | 6.72 | 6.47 to 6.98 | 6.71 | 7.06 | 1.051 | MISS | 24.780 | 24.668 | 6.90 | 1.027 |
| nfet_01v8 2x1 | saturation | 1 | 1.056 | 5.017e-31 | 0.5597 | 1.8 | 5.84 | 5.61 to 6.06 | 5.82 | 6.04 | 1.036 | yes | 21.525 | 21.423 | 6.00 | 1.027 |
| nfet_01v8 2x1 | saturation | 10 | 10.65 | 2.02e-29 | 0.6864 | 1.8 | 3.92 | 3.77 to 4.07 | 3.91 | 3.58 | 0.912 | MISS | 14.445 | 14.391 | 4.03 | 1.027 |
| nfet_01v8 2x1 | saturation | 100 | 115.9 | 1.342e-25 | 0.9695 | 1.8 | 1.36 | 1.31 to 1.41 | 1.36 | 1.69 | 1.242 | MISS | 4.863 | 4.985 | 1.40 | 1.027 |
| nfet_01v8 2x1 | saturation | 1000 | 805 | 1.614e-17 | 1.7670 | 1.8 | 0.46 | 0.44 to 0.48 | 0.46 | 1.06 | 2.303 | MISS | 1.278 | 1.690 | 0.47 | 1.027 |
| nfet_01v8 5x4 | linear | 0.0001 | 0.0001605 | 7.367e-05 | 0.1910 | 0.02 | 2.14 | 2.07 to 2.21 | 2.14 | 2.04 | 0.954 | MISS | 27.211 | 27.268 | 2.10 | 0.979 |
| nfet_01v8 5x4 | linear | 0.001 | 0.00158 | 0.0007256 | 0.2754 | 0.02 | 2.11 | 2.04 to 2.19 | 2.12 | 2.04 | 0.965 | MISS | 26.883 | 26.941 | 2.07 | 0.979 |
| nfet_01v8 5x4 | linear | 0.01 | 0.01486 | 0.006836 | 0.3600 | 0.02 | 2.04 | 1.97 to 2.11 | 2.04 | 2.03 | 0.995 | yes | 25.957 | 26.015 | 2.00 | 0.979 |
| nfet_01v8 5x4 | linear | 0.1 | 0.1271 | 0.05935 | 0.4452 | 0.02 | 1.88 | 1.81 to 1.94 | 1.88 | 1.95 | 1.041 | MISS | 23.862 | 23.922 | 1.84 | 0.979 |
| nfet_01v8 5x4 | linear | 1 | 1.035 | 0.5298 | 0.5371 | 0.02 | 1.52 | 1.47 to 1.57 | 1.52 | 1.54 | 1.016 | yes | 19.295 | 19.366 | 1.49 | 0.979 |
| nfet_01v8 5x4 | linear | 10 | 10.23 | 6.983 | 0.6700 | 0.02 | 0.72 | 0.70 to 0.74 | 0.72 | 0.71 | 0.982 | yes | 9.066 | 9.171 | 0.70 | 0.979 |
| nfet_01v8 5x4 | linear | 100 | 86.63 | 74.15 | 0.9669 | 0.02 | 0.20 | 0.20 to 0.21 | 0.20 | 0.35 | 1.692 | MISS | 2.375 | 2.600 | 0.20 | 0.979 |
| nfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| nfet_01v8 5x4 | saturation | 0.0001 | 0.0001651 | 6.187e-35 | 0.2044 | 1.8 | 2.14 | 2.07 to 2.21 | 2.14 | 2.04 | 0.955 | MISS | 27.181 | 27.238 | 2.09 | 0.979 |
| nfet_01v8 5x4 | saturation | 0.001 | 0.001618 | 6.067e-34 | 0.2888 | 1.8 | 2.11 | 2.04 to 2.18 | 2.11 | 2.04 | 0.968 | yes | 26.799 | 26.857 | 2.06 | 0.979 |
| nfet_01v8 5x4 | saturation | 0.01 | 0.01504 | 5.657e-33 | 0.3734 | 1.8 | 2.03 | 1.96 to 2.10 | 2.03 | 2.03 | 1.002 | yes | 25.806 | 25.864 | 1.99 | 0.979 |
| nfet_01v8 5x4 | saturation | 0.1 | 0.1264 | 4.886e-32 | 0.4586 | 1.8 | 1.89 | 1.83 to 1.96 | 1.89 | 1.98 | 1.048 | MISS | 24.039 | 24.099 | 1.85 | 0.979 |
| nfet_01v8 5x4 | saturation | 1 | 1.03 | 4.87e-31 | 0.5505 | 1.8 | 1.68 | 1.62 to 1.74 | 1.68 | 1.70 | 1.012 | yes | 21.321 | 21.393 | 1.64 | 0.979 |
| nfet_01v8 5x4 | saturation | 10 | 10.12 | 1.807e-29 | 0.6834 | 1.8 | 1.00 | 0.97 to 1.04 | 1.00 | 1.02 | 1.020 | yes | 12.659 | 12.768 | 0.98 | 0.979 |
| nfet_01v8 5x4 | saturation | 100 | 85 | 2.431e-26 | 0.9803 | 1.8 | 0.35 | 0.34 to 0.36 | 0.35 | 0.53 | 1.515 | MISS | 4.251 | 4.477 | 0.34 | 0.979 |
| nfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | linear | 0.0001 | 1.464e-05 | 6.724e-06 | 0.0230 | 0.02 | 54.81 | 52.93 to 56.70 | 55.91 | 32.16 | 0.587 | MISS | 24.566 | 23.607 | 55.08 | 1.005 |
| pfet_01v8 0.42x0.15 | linear | 0.001 | 0.0006032 | 0.000277 | 0.1899 | 0.02 | 42.47 | 40.97 to 43.97 | 41.86 | 32.16 | 0.757 | MISS | 19.174 | 18.211 | 42.49 | 1.000 |
| pfet_01v8 0.42x0.15 | linear | 0.01 | 0.009156 | 0.004209 | 0.3569 | 0.02 | 31.05 | 29.97 to 32.14 | 30.89 | 32.06 | 1.032 | yes | 14.262 | 13.298 | 31.03 | 0.999 |
| pfet_01v8 0.42x0.15 | linear | 0.1 | 0.09139 | 0.04247 | 0.5254 | 0.02 | 28.61 | 27.62 to 29.59 | 28.63 | 31.14 | 1.089 | MISS | 13.255 | 12.298 | 28.69 | 1.003 |
| pfet_01v8 0.42x0.15 | linear | 1 | 0.9681 | 0.4926 | 0.7068 | 0.02 | 23.35 | 22.52 to 24.18 | 22.89 | 24.53 | 1.050 | MISS | 10.958 | 10.046 | 23.44 | 1.004 |
| pfet_01v8 0.42x0.15 | linear | 10 | 9.401 | 6.344 | 0.9694 | 0.02 | 8.01 | 7.71 to 8.30 | 7.91 | 10.85 | 1.355 | MISS | 4.070 | 3.405 | 7.94 | 0.992 |
| pfet_01v8 0.42x0.15 | linear | 100 | 56.76 | 47.01 | 1.5560 | 0.02 | 2.30 | 2.21 to 2.38 | 2.29 | 4.43 | 1.930 | MISS | 0.924 | 0.984 | 2.30 | 1.000 |
| pfet_01v8 0.42x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 0.42x0.15 | saturation | 0.0001 | 2.419e-05 | 9.066e-36 | 0.0229 | 1.8 | 48.79 | 47.15 to 50.43 | 49.81 | 32.16 | 0.659 | MISS | 22.010 | 21.175 | 49.40 | 1.013 |
| pfet_01v8 0.42x0.15 | saturation | 0.001 | 0.0006884 | 2.58e-34 | 0.1898 | 1.8 | 37.11 | 35.80 to 38.42 | 36.55 | 32.16 | 0.867 | MISS | 17.024 | 15.875 | 37.04 | 0.998 |
| pfet_01v8 0.42x0.15 | saturation | 0.01 | 0.008397 | 3.153e-33 | 0.3568 | 1.8 | 29.43 | 28.41 to 30.46 | 29.40 | 32.10 | 1.091 | MISS | 13.772 | 12.619 | 29.44 | 1.000 |
| pfet_01v8 0.42x0.15 | saturation | 0.1 | 0.08297 | 3.173e-32 | 0.5252 | 1.8 | 29.20 | 28.20 to 30.20 | 29.36 | 31.53 | 1.080 | MISS | 13.693 | 12.552 | 29.28 | 1.003 |
| pfet_01v8 0.42x0.15 | saturation | 1 | 0.954 | 4.438e-31 | 0.7067 | 1.8 | 26.09 | 25.18 to 26.99 | 25.69 | 26.95 | 1.033 | yes | 12.295 | 11.232 | 26.21 | 1.004 |
| pfet_01v8 0.42x0.15 | saturation | 10 | 9.364 | 1.53e-29 | 0.9693 | 1.8 | 11.59 | 11.17 to 12.00 | 11.43 | 16.07 | 1.387 | MISS | 5.716 | 4.947 | 11.54 | 0.996 |
| pfet_01v8 0.42x0.15 | saturation | 100 | 60.99 | 4.979e-27 | 1.5559 | 1.8 | 4.12 | 3.97 to 4.26 | 4.10 | 8.37 | 2.032 | MISS | 1.802 | 1.766 | 4.12 | 1.001 |
| pfet_01v8 0.42x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | linear | 0.0001 | 5.63e-05 | 2.585e-05 | 0.1014 | 0.02 | 33.55 | 32.37 to 34.73 | 34.44 | 20.71 | 0.617 | MISS | 23.572 | 22.458 | 33.96 | 1.012 |
| pfet_01v8 1x0.15 | linear | 0.001 | 0.001251 | 0.0005746 | 0.2529 | 0.02 | 24.18 | 23.34 to 25.03 | 24.42 | 20.70 | 0.856 | MISS | 17.270 | 16.153 | 24.42 | 1.010 |
| pfet_01v8 1x0.15 | linear | 0.01 | 0.01282 | 0.005897 | 0.4046 | 0.02 | 19.51 | 18.82 to 20.20 | 19.76 | 20.61 | 1.057 | MISS | 14.142 | 13.028 | 19.70 | 1.010 |
| pfet_01v8 1x0.15 | linear | 0.1 | 0.107 | 0.04982 | 0.5576 | 0.02 | 18.72 | 18.05 to 19.38 | 18.97 | 19.94 | 1.066 | MISS | 13.616 | 12.508 | 18.91 | 1.010 |
| pfet_01v8 1x0.15 | linear | 1 | 0.9916 | 0.5056 | 0.7223 | 0.02 | 15.67 | 15.12 to 16.22 | 15.69 | 15.71 | 1.003 | yes | 11.569 | 10.503 | 15.88 | 1.014 |
| pfet_01v8 1x0.15 | linear | 10 | 9.654 | 6.538 | 0.9608 | 0.02 | 5.73 | 5.53 to 5.94 | 5.72 | 6.90 | 1.204 | MISS | 4.669 | 3.828 | 5.79 | 1.010 |
| pfet_01v8 1x0.15 | linear | 100 | 67.06 | 56.3 | 1.4936 | 0.02 | 1.58 | 1.52 to 1.63 | 1.58 | 2.62 | 1.658 | MISS | 1.131 | 1.056 | 1.60 | 1.011 |
| pfet_01v8 1x0.15 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 1x0.15 | saturation | 0.0001 | 7.079e-05 | 2.653e-35 | -0.0604 | 1.8 | 28.65 | 27.65 to 29.66 | 29.15 | 20.71 | 0.723 | MISS | gate outside the sweep | 19.192 | 29.02 | 1.013 |
| pfet_01v8 1x0.15 | saturation | 0.001 | 0.001043 | 3.91e-34 | 0.0911 | 1.8 | 20.97 | 20.23 to 21.72 | 21.19 | 20.70 | 0.987 | yes | 15.403 | 14.000 | 21.17 | 1.009 |
| pfet_01v8 1x0.15 | saturation | 0.01 | 0.009347 | 3.511e-33 | 0.2428 | 1.8 | 18.93 | 18.25 to 19.61 | 19.21 | 20.66 | 1.092 | MISS | 14.040 | 12.634 | 19.10 | 1.009 |
| pfet_01v8 1x0.15 | saturation | 0.1 | 0.08393 | 3.211e-32 | 0.3958 | 1.8 | 20.22 | 19.50 to 20.94 | 20.61 | 20.29 | 1.004 | yes | 14.901 | 13.505 | 20.42 | 1.010 |
| pfet_01v8 1x0.15 | saturation | 1 | 0.9591 | 4.467e-31 | 0.5605 | 1.8 | 18.08 | 17.45 to 18.72 | 18.15 | 17.34 | 0.959 | MISS | 13.460 | 12.116 | 18.32 | 1.013 |
| pfet_01v8 1x0.15 | saturation | 10 | 9.482 | 1.571e-29 | 0.7990 | 1.8 | 7.94 | 7.66 to 8.22 | 7.93 | 10.31 | 1.299 | MISS | 6.449 | 5.304 | 8.02 | 1.010 |
| pfet_01v8 1x0.15 | saturation | 100 | 69.48 | 9.022e-27 | 1.3318 | 1.8 | 2.54 | 2.46 to 2.63 | 2.54 | 5.13 | 2.014 | MISS | 2.227 | 1.701 | 2.57 | 1.011 |
| pfet_01v8 1x0.15 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | linear | 0.0001 | 5.324e-06 | 2.444e-06 | 0.4379 | 0.02 | 12.86 | 12.39 to 13.33 | 12.95 | 8.38 | 0.651 | MISS | 30.780 | 30.765 | 12.74 | 0.990 |
| pfet_01v8 2x1 | linear | 0.001 | 0.0002813 | 0.0001292 | 0.5695 | 0.02 | 12.00 | 11.56 to 12.43 | 12.06 | 8.38 | 0.698 | MISS | 28.717 | 28.701 | 11.88 | 0.990 |
| pfet_01v8 2x1 | linear | 0.01 | 0.008042 | 0.003696 | 0.7013 | 0.02 | 9.03 | 8.71 to 9.35 | 9.05 | 8.35 | 0.925 | MISS | 21.623 | 21.603 | 8.95 | 0.990 |
| pfet_01v8 2x1 | linear | 0.1 | 0.09799 | 0.04557 | 0.8341 | 0.02 | 7.03 | 6.77 to 7.28 | 7.04 | 8.09 | 1.152 | MISS | 16.822 | 16.804 | 6.96 | 0.990 |
| pfet_01v8 2x1 | linear | 1 | 0.9816 | 0.5 | 0.9772 | 0.02 | 5.66 | 5.46 to 5.86 | 5.67 | 6.37 | 1.125 | MISS | 13.545 | 13.543 | 5.61 | 0.991 |
| pfet_01v8 2x1 | linear | 10 | 9.494 | 6.415 | 1.1843 | 0.02 | 2.21 | 2.13 to 2.29 | 2.21 | 2.81 | 1.273 | MISS | 5.231 | 5.288 | 2.19 | 0.990 |
| pfet_01v8 2x1 | linear | 100 | 63.91 | 53.45 | 1.6470 | 0.02 | 0.69 | 0.66 to 0.71 | 0.69 | 1.09 | 1.585 | MISS | 1.416 | 1.639 | 0.68 | 0.990 |
| pfet_01v8 2x1 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 2x1 | saturation | 0.0001 | 8.416e-06 | 3.153e-36 | 0.4868 | 1.8 | 12.75 | 12.28 to 13.21 | 12.83 | 8.38 | 0.657 | MISS | 30.503 | 30.492 | 12.63 | 0.990 |
| pfet_01v8 2x1 | saturation | 0.001 | 0.0003835 | 1.437e-34 | 0.6184 | 1.8 | 11.10 | 10.69 to 11.49 | 11.14 | 8.38 | 0.755 | MISS | 26.556 | 26.540 | 10.99 | 0.990 |
| pfet_01v8 2x1 | saturation | 0.01 | 0.007713 | 2.896e-33 | 0.7501 | 1.8 | 8.09 | 7.79 to 8.38 | 8.11 | 8.36 | 1.034 | yes | 19.361 | 19.341 | 8.01 | 0.990 |
| pfet_01v8 2x1 | saturation | 0.1 | 0.08359 | 3.198e-32 | 0.8830 | 1.8 | 7.29 | 7.02 to 7.55 | 7.31 | 8.21 | 1.127 | MISS | 17.438 | 17.423 | 7.21 | 0.990 |
| pfet_01v8 2x1 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0261 | 1.8 | 6.49 | 6.25 to 6.72 | 6.50 | 7.02 | 1.082 | MISS | 15.511 | 15.519 | 6.43 | 0.991 |
| pfet_01v8 2x1 | saturation | 10 | 9.418 | 1.549e-29 | 1.2332 | 1.8 | 3.10 | 2.99 to 3.21 | 3.10 | 4.18 | 1.350 | MISS | 7.331 | 7.407 | 3.07 | 0.990 |
| pfet_01v8 2x1 | saturation | 100 | 67.6 | 7.936e-27 | 1.6959 | 1.8 | 1.19 | 1.15 to 1.24 | 1.19 | 2.10 | 1.755 | MISS | 2.620 | 2.856 | 1.18 | 0.990 |
| pfet_01v8 2x1 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | linear | 0.0001 | 5.426e-06 | 2.491e-06 | 0.4883 | 0.02 | 3.96 | 3.82 to 4.10 | 3.97 | 2.62 | 0.660 | MISS | 30.328 | 30.523 | 4.00 | 1.009 |
| pfet_01v8 5x4 | linear | 0.001 | 0.0002811 | 0.0001291 | 0.6208 | 0.02 | 3.72 | 3.58 to 3.85 | 3.72 | 2.62 | 0.704 | MISS | 28.442 | 28.639 | 3.75 | 1.009 |
| pfet_01v8 5x4 | linear | 0.01 | 0.00801 | 0.003682 | 0.7534 | 0.02 | 2.82 | 2.72 to 2.91 | 2.82 | 2.61 | 0.926 | MISS | 21.503 | 21.697 | 2.84 | 1.009 |
| pfet_01v8 5x4 | linear | 0.1 | 0.09777 | 0.04547 | 0.8872 | 0.02 | 2.19 | 2.12 to 2.27 | 2.20 | 2.53 | 1.152 | MISS | 16.712 | 16.907 | 2.21 | 1.009 |
| pfet_01v8 5x4 | linear | 1 | 0.9808 | 0.4996 | 1.0312 | 0.02 | 1.78 | 1.71 to 1.84 | 1.78 | 1.99 | 1.121 | MISS | 13.473 | 13.676 | 1.79 | 1.009 |
| pfet_01v8 5x4 | linear | 10 | 9.48 | 6.404 | 1.2397 | 0.02 | 0.70 | 0.68 to 0.73 | 0.70 | 0.88 | 1.252 | MISS | 5.183 | 5.409 | 0.71 | 1.009 |
| pfet_01v8 5x4 | linear | 100 | 63.64 | 53.21 | 1.7054 | 0.02 | 0.22 | 0.21 to 0.23 | 0.22 | 0.34 | 1.529 | MISS | 1.420 | 1.712 | 0.22 | 1.009 |
| pfet_01v8 5x4 | linear | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |
| pfet_01v8 5x4 | saturation | 0.0001 | 8.464e-06 | 3.172e-36 | 0.5370 | 1.8 | 3.94 | 3.80 to 4.08 | 3.94 | 2.62 | 0.664 | MISS | 30.148 | 30.346 | 3.97 | 1.009 |
| pfet_01v8 5x4 | saturation | 0.001 | 0.0003812 | 1.429e-34 | 0.6695 | 1.8 | 3.45 | 3.32 to 3.57 | 3.45 | 2.62 | 0.759 | MISS | 26.369 | 26.566 | 3.48 | 1.009 |
| pfet_01v8 5x4 | saturation | 0.01 | 0.007701 | 2.891e-33 | 0.8021 | 1.8 | 2.53 | 2.44 to 2.61 | 2.53 | 2.61 | 1.034 | yes | 19.272 | 19.465 | 2.55 | 1.009 |
| pfet_01v8 5x4 | saturation | 0.1 | 0.0836 | 3.198e-32 | 0.9358 | 1.8 | 2.27 | 2.19 to 2.35 | 2.28 | 2.56 | 1.127 | MISS | 17.324 | 17.521 | 2.29 | 1.009 |
| pfet_01v8 5x4 | saturation | 1 | 0.9574 | 4.458e-31 | 1.0799 | 1.8 | 2.03 | 1.95 to 2.10 | 2.03 | 2.19 | 1.081 | MISS | 15.408 | 15.616 | 2.04 | 1.009 |
| pfet_01v8 5x4 | saturation | 10 | 9.417 | 1.549e-29 | 1.2884 | 1.8 | 0.98 | 0.94 to 1.01 | 0.98 | 1.31 | 1.338 | MISS | 7.282 | 7.515 | 0.98 | 1.009 |
| pfet_01v8 5x4 | saturation | 100 | 67.92 | 8.114e-27 | 1.7541 | 1.8 | 0.38 | 0.37 to 0.39 | 0.38 | 0.65 | 1.719 | MISS | 2.630 | 2.928 | 0.38 | 1.009 |
| pfet_01v8 5x4 | saturation | 1000 | not computed (level not reachable) | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed | not computed |

The largest departure of Eq. 6 from the Monte Carlo, by device type and region:

| device type | region | geometry | target level | Eq. 6 over Monte Carlo | inside the interval |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | nfet_01v8 2x1 | 1000 | 2.856 | no |
| nfet_01v8 | saturation | nfet_01v8 2x1 | 1000 | 2.303 | no |
| pfet_01v8 | linear | pfet_01v8 0.42x0.15 | 100 | 1.930 | no |
| pfet_01v8 | saturation | pfet_01v8 0.42x0.15 | 100 | 2.032 | no |

## Unreachable levels

- nfet_01v8 0.42x0.15, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 1.9775 V
- nfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 1.9091 V
- nfet_01v8 0.65x0.15, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.0277 V
- nfet_01v8 0.65x0.15, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 1.9595 V
- nfet_01v8 5x4, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 1.8035 V
- nfet_01v8 5x4, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 1.8168 V
- pfet_01v8 0.42x0.15, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 3.2086 V
- pfet_01v8 0.42x0.15, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 3.2085 V
- pfet_01v8 1x0.15, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.9944 V
- pfet_01v8 1x0.15, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.8326 V
- pfet_01v8 2x1, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.9505 V
- pfet_01v8 2x1, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 2.9994 V
- pfet_01v8 5x4, linear, target level 1000: level not reachable, where Eq. 1 puts the gate at 3.0175 V
- pfet_01v8 5x4, saturation, target level 1000: level not reachable, where Eq. 1 puts the gate at 3.0662 V

The specification's six decades of inversion level are 0.0001 to 100, which the sweep covers.
Every geometry reaches every swept level of the six decades in both regions.
The level 1000 lies above them, a further decade that the sweep runs wherever the gate stays at or below the supply.

## Misses

- nfet_01v8 0.42x0.15, linear, target level 0.0001: Eq. 6 gives 149.22 %, the Monte Carlo 162.51 % (156.84 to 168.13 %), a ratio of 0.918
- nfet_01v8 0.42x0.15, linear, target level 0.001: Eq. 6 gives 149.14 %, the Monte Carlo 159.31 % (153.82 to 164.77 %), a ratio of 0.936
- nfet_01v8 0.42x0.15, linear, target level 0.1: Eq. 6 gives 142.10 %, the Monte Carlo 133.61 % (128.75 to 138.41 %), a ratio of 1.064
- nfet_01v8 0.42x0.15, linear, target level 1: Eq. 6 gives 111.47 %, the Monte Carlo 106.23 % (102.16 to 110.31 %), a ratio of 1.049
- nfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 47.20 %, the Monte Carlo 61.58 % (58.77 to 64.27 %), a ratio of 0.766
- nfet_01v8 0.42x0.15, linear, target level 100: Eq. 6 gives 15.06 %, the Monte Carlo 16.59 % (15.90 to 17.28 %), a ratio of 0.908
- nfet_01v8 0.42x0.15, saturation, target level 0.0001: Eq. 6 gives 149.22 %, the Monte Carlo 155.93 % (150.47 to 161.35 %), a ratio of 0.957
- nfet_01v8 0.42x0.15, saturation, target level 0.001: Eq. 6 gives 149.17 %, the Monte Carlo 154.72 % (149.34 to 160.09 %), a ratio of 0.964
- nfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 72.22 %, the Monte Carlo 80.03 % (76.73 to 83.29 %), a ratio of 0.902
- nfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 32.60 %, the Monte Carlo 25.36 % (24.31 to 26.41 %), a ratio of 1.286
- nfet_01v8 0.65x0.15, linear, target level 0.0001: Eq. 6 gives 80.91 %, the Monte Carlo 87.32 % (84.08 to 90.38 %), a ratio of 0.927
- nfet_01v8 0.65x0.15, linear, target level 0.001: Eq. 6 gives 80.87 %, the Monte Carlo 85.94 % (82.73 to 88.97 %), a ratio of 0.941
- nfet_01v8 0.65x0.15, linear, target level 0.1: Eq. 6 gives 77.16 %, the Monte Carlo 73.07 % (70.30 to 75.69 %), a ratio of 1.056
- nfet_01v8 0.65x0.15, linear, target level 1: Eq. 6 gives 60.56 %, the Monte Carlo 57.73 % (55.44 to 59.83 %), a ratio of 1.049
- nfet_01v8 0.65x0.15, linear, target level 10: Eq. 6 gives 25.89 %, the Monte Carlo 31.38 % (30.06 to 32.62 %), a ratio of 0.825
- nfet_01v8 0.65x0.15, linear, target level 100: Eq. 6 gives 8.81 %, the Monte Carlo 8.38 % (8.05 to 8.70 %), a ratio of 1.051
- nfet_01v8 0.65x0.15, saturation, target level 10: Eq. 6 gives 39.28 %, the Monte Carlo 41.98 % (40.28 to 43.57 %), a ratio of 0.936
- nfet_01v8 0.65x0.15, saturation, target level 100: Eq. 6 gives 18.13 %, the Monte Carlo 12.89 % (12.37 to 13.38 %), a ratio of 1.406
- nfet_01v8 2x1, linear, target level 0.0001: Eq. 6 gives 7.29 %, the Monte Carlo 7.74 % (7.44 to 8.03 %), a ratio of 0.943
- nfet_01v8 2x1, linear, target level 0.001: Eq. 6 gives 7.29 %, the Monte Carlo 7.63 % (7.34 to 7.92 %), a ratio of 0.956
- nfet_01v8 2x1, linear, target level 0.1: Eq. 6 gives 6.95 %, the Monte Carlo 6.61 % (6.36 to 6.86 %), a ratio of 1.052
- nfet_01v8 2x1, linear, target level 10: Eq. 6 gives 2.44 %, the Monte Carlo 2.77 % (2.67 to 2.88 %), a ratio of 0.881
- nfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.07 %, the Monte Carlo 0.80 % (0.77 to 0.83 %), a ratio of 1.341
- nfet_01v8 2x1, linear, target level 1000: Eq. 6 gives 0.87 %, the Monte Carlo 0.30 % (0.29 to 0.32 %), a ratio of 2.856
- nfet_01v8 2x1, saturation, target level 0.0001: Eq. 6 gives 7.29 %, the Monte Carlo 7.74 % (7.44 to 8.03 %), a ratio of 0.943
- nfet_01v8 2x1, saturation, target level 0.001: Eq. 6 gives 7.29 %, the Monte Carlo 7.63 % (7.34 to 7.92 %), a ratio of 0.955
- nfet_01v8 2x1, saturation, target level 0.1: Eq. 6 gives 7.06 %, the Monte Carlo 6.72 % (6.47 to 6.98 %), a ratio of 1.051
- nfet_01v8 2x1, saturation, target level 10: Eq. 6 gives 3.58 %, the Monte Carlo 3.92 % (3.77 to 4.07 %), a ratio of 0.912
- nfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 1.69 %, the Monte Carlo 1.36 % (1.31 to 1.41 %), a ratio of 1.242
- nfet_01v8 2x1, saturation, target level 1000: Eq. 6 gives 1.06 %, the Monte Carlo 0.46 % (0.44 to 0.48 %), a ratio of 2.303
- nfet_01v8 5x4, linear, target level 0.0001: Eq. 6 gives 2.04 %, the Monte Carlo 2.14 % (2.07 to 2.21 %), a ratio of 0.954
- nfet_01v8 5x4, linear, target level 0.001: Eq. 6 gives 2.04 %, the Monte Carlo 2.11 % (2.04 to 2.19 %), a ratio of 0.965
- nfet_01v8 5x4, linear, target level 0.1: Eq. 6 gives 1.95 %, the Monte Carlo 1.88 % (1.81 to 1.94 %), a ratio of 1.041
- nfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.35 %, the Monte Carlo 0.20 % (0.20 to 0.21 %), a ratio of 1.692
- nfet_01v8 5x4, saturation, target level 0.0001: Eq. 6 gives 2.04 %, the Monte Carlo 2.14 % (2.07 to 2.21 %), a ratio of 0.955
- nfet_01v8 5x4, saturation, target level 0.1: Eq. 6 gives 1.98 %, the Monte Carlo 1.89 % (1.83 to 1.96 %), a ratio of 1.048
- nfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.53 %, the Monte Carlo 0.35 % (0.34 to 0.36 %), a ratio of 1.515
- pfet_01v8 0.42x0.15, linear, target level 0.0001: Eq. 6 gives 32.16 %, the Monte Carlo 54.81 % (52.93 to 56.70 %), a ratio of 0.587
- pfet_01v8 0.42x0.15, linear, target level 0.001: Eq. 6 gives 32.16 %, the Monte Carlo 42.47 % (40.97 to 43.97 %), a ratio of 0.757
- pfet_01v8 0.42x0.15, linear, target level 0.1: Eq. 6 gives 31.14 %, the Monte Carlo 28.61 % (27.62 to 29.59 %), a ratio of 1.089
- pfet_01v8 0.42x0.15, linear, target level 1: Eq. 6 gives 24.53 %, the Monte Carlo 23.35 % (22.52 to 24.18 %), a ratio of 1.050
- pfet_01v8 0.42x0.15, linear, target level 10: Eq. 6 gives 10.85 %, the Monte Carlo 8.01 % (7.71 to 8.30 %), a ratio of 1.355
- pfet_01v8 0.42x0.15, linear, target level 100: Eq. 6 gives 4.43 %, the Monte Carlo 2.30 % (2.21 to 2.38 %), a ratio of 1.930
- pfet_01v8 0.42x0.15, saturation, target level 0.0001: Eq. 6 gives 32.16 %, the Monte Carlo 48.79 % (47.15 to 50.43 %), a ratio of 0.659
- pfet_01v8 0.42x0.15, saturation, target level 0.001: Eq. 6 gives 32.16 %, the Monte Carlo 37.11 % (35.80 to 38.42 %), a ratio of 0.867
- pfet_01v8 0.42x0.15, saturation, target level 0.01: Eq. 6 gives 32.10 %, the Monte Carlo 29.43 % (28.41 to 30.46 %), a ratio of 1.091
- pfet_01v8 0.42x0.15, saturation, target level 0.1: Eq. 6 gives 31.53 %, the Monte Carlo 29.20 % (28.20 to 30.20 %), a ratio of 1.080
- pfet_01v8 0.42x0.15, saturation, target level 10: Eq. 6 gives 16.07 %, the Monte Carlo 11.59 % (11.17 to 12.00 %), a ratio of 1.387
- pfet_01v8 0.42x0.15, saturation, target level 100: Eq. 6 gives 8.37 %, the Monte Carlo 4.12 % (3.97 to 4.26 %), a ratio of 2.032
- pfet_01v8 1x0.15, linear, target level 0.0001: Eq. 6 gives 20.71 %, the Monte Carlo 33.55 % (32.37 to 34.73 %), a ratio of 0.617
- pfet_01v8 1x0.15, linear, target level 0.001: Eq. 6 gives 20.70 %, the Monte Carlo 24.18 % (23.34 to 25.03 %), a ratio of 0.856
- pfet_01v8 1x0.15, linear, target level 0.01: Eq. 6 gives 20.61 %, the Monte Carlo 19.51 % (18.82 to 20.20 %), a ratio of 1.057
- pfet_01v8 1x0.15, linear, target level 0.1: Eq. 6 gives 19.94 %, the Monte Carlo 18.72 % (18.05 to 19.38 %), a ratio of 1.066
- pfet_01v8 1x0.15, linear, target level 10: Eq. 6 gives 6.90 %, the Monte Carlo 5.73 % (5.53 to 5.94 %), a ratio of 1.204
- pfet_01v8 1x0.15, linear, target level 100: Eq. 6 gives 2.62 %, the Monte Carlo 1.58 % (1.52 to 1.63 %), a ratio of 1.658
- pfet_01v8 1x0.15, saturation, target level 0.0001: Eq. 6 gives 20.71 %, the Monte Carlo 28.65 % (27.65 to 29.66 %), a ratio of 0.723
- pfet_01v8 1x0.15, saturation, target level 0.01: Eq. 6 gives 20.66 %, the Monte Carlo 18.93 % (18.25 to 19.61 %), a ratio of 1.092
- pfet_01v8 1x0.15, saturation, target level 1: Eq. 6 gives 17.34 %, the Monte Carlo 18.08 % (17.45 to 18.72 %), a ratio of 0.959
- pfet_01v8 1x0.15, saturation, target level 10: Eq. 6 gives 10.31 %, the Monte Carlo 7.94 % (7.66 to 8.22 %), a ratio of 1.299
- pfet_01v8 1x0.15, saturation, target level 100: Eq. 6 gives 5.13 %, the Monte Carlo 2.54 % (2.46 to 2.63 %), a ratio of 2.014
- pfet_01v8 2x1, linear, target level 0.0001: Eq. 6 gives 8.38 %, the Monte Carlo 12.86 % (12.39 to 13.33 %), a ratio of 0.651
- pfet_01v8 2x1, linear, target level 0.001: Eq. 6 gives 8.38 %, the Monte Carlo 12.00 % (11.56 to 12.43 %), a ratio of 0.698
- pfet_01v8 2x1, linear, target level 0.01: Eq. 6 gives 8.35 %, the Monte Carlo 9.03 % (8.71 to 9.35 %), a ratio of 0.925
- pfet_01v8 2x1, linear, target level 0.1: Eq. 6 gives 8.09 %, the Monte Carlo 7.03 % (6.77 to 7.28 %), a ratio of 1.152
- pfet_01v8 2x1, linear, target level 1: Eq. 6 gives 6.37 %, the Monte Carlo 5.66 % (5.46 to 5.86 %), a ratio of 1.125
- pfet_01v8 2x1, linear, target level 10: Eq. 6 gives 2.81 %, the Monte Carlo 2.21 % (2.13 to 2.29 %), a ratio of 1.273
- pfet_01v8 2x1, linear, target level 100: Eq. 6 gives 1.09 %, the Monte Carlo 0.69 % (0.66 to 0.71 %), a ratio of 1.585
- pfet_01v8 2x1, saturation, target level 0.0001: Eq. 6 gives 8.38 %, the Monte Carlo 12.75 % (12.28 to 13.21 %), a ratio of 0.657
- pfet_01v8 2x1, saturation, target level 0.001: Eq. 6 gives 8.38 %, the Monte Carlo 11.10 % (10.69 to 11.49 %), a ratio of 0.755
- pfet_01v8 2x1, saturation, target level 0.1: Eq. 6 gives 8.21 %, the Monte Carlo 7.29 % (7.02 to 7.55 %), a ratio of 1.127
- pfet_01v8 2x1, saturation, target level 1: Eq. 6 gives 7.02 %, the Monte Carlo 6.49 % (6.25 to 6.72 %), a ratio of 1.082
- pfet_01v8 2x1, saturation, target level 10: Eq. 6 gives 4.18 %, the Monte Carlo 3.10 % (2.99 to 3.21 %), a ratio of 1.350
- pfet_01v8 2x1, saturation, target level 100: Eq. 6 gives 2.10 %, the Monte Carlo 1.19 % (1.15 to 1.24 %), a ratio of 1.755
- pfet_01v8 5x4, linear, target level 0.0001: Eq. 6 gives 2.62 %, the Monte Carlo 3.96 % (3.82 to 4.10 %), a ratio of 0.660
- pfet_01v8 5x4, linear, target level 0.001: Eq. 6 gives 2.62 %, the Monte Carlo 3.72 % (3.58 to 3.85 %), a ratio of 0.704
- pfet_01v8 5x4, linear, target level 0.01: Eq. 6 gives 2.61 %, the Monte Carlo 2.82 % (2.72 to 2.91 %), a ratio of 0.926
- pfet_01v8 5x4, linear, target level 0.1: Eq. 6 gives 2.53 %, the Monte Carlo 2.19 % (2.12 to 2.27 %), a ratio of 1.152
- pfet_01v8 5x4, linear, target level 1: Eq. 6 gives 1.99 %, the Monte Carlo 1.78 % (1.71 to 1.84 %), a ratio of 1.121
- pfet_01v8 5x4, linear, target level 10: Eq. 6 gives 0.88 %, the Monte Carlo 0.70 % (0.68 to 0.73 %), a ratio of 1.252
- pfet_01v8 5x4, linear, target level 100: Eq. 6 gives 0.34 %, the Monte Carlo 0.22 % (0.21 to 0.23 %), a ratio of 1.529
- pfet_01v8 5x4, saturation, target level 0.0001: Eq. 6 gives 2.62 %, the Monte Carlo 3.94 % (3.80 to 4.08 %), a ratio of 0.664
- pfet_01v8 5x4, saturation, target level 0.001: Eq. 6 gives 2.62 %, the Monte Carlo 3.45 % (3.32 to 3.57 %), a ratio of 0.759
- pfet_01v8 5x4, saturation, target level 0.1: Eq. 6 gives 2.56 %, the Monte Carlo 2.27 % (2.19 to 2.35 %), a ratio of 1.127
- pfet_01v8 5x4, saturation, target level 1: Eq. 6 gives 2.19 %, the Monte Carlo 2.03 % (1.95 to 2.10 %), a ratio of 1.081
- pfet_01v8 5x4, saturation, target level 10: Eq. 6 gives 1.31 %, the Monte Carlo 0.98 % (0.94 to 1.01 %), a ratio of 1.338
- pfet_01v8 5x4, saturation, target level 100: Eq. 6 gives 0.65 %, the Monte Carlo 0.38 % (0.37 to 0.39 %), a ratio of 1.719

## Low supply

The low supply is the highest multiple of 10 mV at which both devices of sky130_fd_sc_hd__inv_1, nfet_01v8 0.65/0.15 and pfet_01v8 1/0.15, stay below inversion level 10 with the gate-source voltage at the supply and the source at 0 V. The fitted level is i_f from Eq. 1 of "MOSFET Mismatch Modeling: A New Approach" with each device's saturation-region V_T0, n and I_S, because the inverter's devices switch with the drain far from the source. The direct level is the drain current of a nominal ngspice run of the device alone at 25 C, with the gate at the supply, over the fitted I_S, once with the drain at the supply as in the inverter and once at 1.8 V, the drain of the sweep that the parameters were fitted to. In saturation i_r is negligible (at most 5.4e-12 by the fit at these biases), so I_D / I_S is i_f.

Written by `python -m odspreadbench device --out reports/device.md on commit 2c60dc7` into `build/device/supply.json` and `cells/corners.toml` in 0 s, with 0 ngspice runs and 4 taken from the cache.

The fit gives 0.76 V. The fitted level of nfet_01v8 0.65/0.15 reaches 10 at 0.77 V. With the drain at the supply the direct runs give 5.14 for nfet_01v8 0.65/0.15 and 2.40 for pfet_01v8 1/0.15 at 0.76 V, and 5.96 and 2.71 at 0.77 V, against the limit of 10. Both steps lie below the limit, so these runs show that the devices stay below it at 0.76 V, not that 0.76 V is the highest such supply. The choice rests on the fitted levels.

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
