# Series consistency of the mismatch models

Written by `python -m odspreadbench device --out reports/device.md on commit 23451f3` into `reports/series.md`.

Two equal devices in series, each W/L with the middle node internal to the pair, are compared with one device of the same width at double length, W/2L. "MOSFET Mismatch Modeling: A New Approach" states in its section on the mismatch model for drain current and in its closing section that its model is consistent for the series association of devices, and this test measures whether methods b and c are. Both circuits get the same gate and drain voltages with source and bulk at 0 V (a pfet takes negative gate and drain voltages), at |V_DS| = 20 mV and 1.8 V. The gate voltage of each target level is the one that gives the pair that forward level by Eq. 1 with the ACM parameters of the W/2L device in that region, because the W/2L device is the pair's effective device. A gate voltage above the 1.8 V supply is not run and is listed.

The kit Monte Carlo holds 200 pairs in one deck and 200 long devices in another, each with its own fixed seed, and every level of a region is run in the same deck, so each level sees the same draws. The sigma of ln I_D carries a 95 % bootstrap interval and std/mean is given beside it. Method b gives each device of the pair sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type fitted by the device stage to the threshold shifts extracted from the drain current, and the long device A_VT / sqrt(2 W L). Each device's share is half the change of ln I_D between nominal runs with its delvto at plus and minus sigma_VT, and the shares are added in quadrature. Method c injects beside each device a current that scales its drain current by exp(z s), where s is the relative sigma of Eq. 6 computed in the simulator from the device's own node voltages, so that each device of the pair sees its own i_f and i_r at the middle node. The N_oi and B_ISQ terms are run at z = +1 and -1 one device at a time and added in quadrature. The long device gets Eq. 6 through the same injection and, as a second figure, evaluated directly at its own i_f and i_r.

Method c's devices take N_oi of the W/L geometry, the long device too, because Eq. 6 carries the area law in its 1/(W L). The weak-inversion fit fixes only N_oi / N*^2, so the long device also keeps N* of the W/L device. With its own N* instead, method c's weak-inversion ratio would move by the ratio of the two N* values, which the constants table gives. The device whose drain is the pair's drain, and the long device, take the ACM parameters of the region under test, and the lower device of the pair takes the linear-region parameters, because its drain is the middle node and never sees the 1.8 V drain. B_ISQ is the fitted value of the device type.

A method is consistent at a point when its pair over long-device ratio lies within 1 % of 1. It follows the kit Monte Carlo at a point when both its pair and its long-device sigma lie inside the kit's 95 % intervals. BSIM's short-channel terms see two short devices in the pair and one long device, so the kit's nominal currents of the two circuits differ, and their ratio is given beside the sigma ratios so that a model's inconsistency is not confused with it. The kit's own delvto draw does not follow the area law for the nfet, whose width and length factors are listed with the draws. The last column of the summary is the lower device's i_f over the long device's, both from Eq. 1 with their own parameters at the same gate voltage. ACM parameters that describe one channel in both geometries give 1 there, and where they do not, method c's two circuits are not biased alike in the model's own terms.

## Summary

| device type | circuits | region | points | kit sigma ratio | kit nominal current ratio | method b ratio | b consistent | b follows the kit | method c ratio | method c ratio against Eq. 6 | c consistent | c follows the kit | lower i_f over long i_f |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 7 | 1.403 to 2.135 | 0.098 to 0.725 | 1.020 to 1.590 | 0 of 7 | 0 of 7 | 0.999 to 1.633 | 0.999 to 1.633 | 3 of 7 | 0 of 7 | 0.103 to 0.663 |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 7 | 1.583 to 2.011 | 0.080 to 0.610 | 1.254 to 1.597 | 0 of 7 | 0 of 7 | 1.141 to 1.767 | 1.141 to 1.767 | 0 of 7 | 0 of 7 | 0.0534 to 0.573 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | linear | 7 | 0.450 to 0.705 | 1.093 to 77.164 | 0.451 to 0.701 | 0 of 7 | 7 of 7 | 0.803 to 1.395 | 0.803 to 1.395 | 1 of 7 | 0 of 7 | 0.521 to 81.9 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 7 | 0.506 to 1.140 | 3.918 to 1121.591 | 0.490 to 1.100 | 0 of 7 | 7 of 7 | 1.286 to 2.625 | 1.286 to 2.625 | 0 of 7 | 0 of 7 | 0.0639 to 3.71 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | linear | 7 | 1.022 to 1.111 | 0.526 to 0.922 | 1.019 to 1.110 | 0 of 7 | 0 of 7 | 1.000 to 1.052 | 1.000 to 1.052 | 4 of 7 | 1 of 7 | 0.571 to 0.993 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | saturation | 7 | 1.000 to 1.166 | 0.485 to 0.811 | 0.998 to 1.171 | 1 of 7 | 0 of 7 | 1.005 to 1.017 | 1.005 to 1.017 | 6 of 7 | 1 of 7 | 0.753 to 1.03 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | linear | 7 | 1.003 to 1.178 | 1.016 to 1.452 | 0.890 to 1.046 | 1 of 7 | 7 of 7 | 0.656 to 1.000 | 0.656 to 1.000 | 2 of 7 | 0 of 7 | 1.51 to 5.14 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | saturation | 7 | 1.002 to 1.204 | 0.998 to 1.716 | 0.886 to 1.066 | 0 of 7 | 7 of 7 | 0.319 to 0.999 | 0.319 to 0.999 | 2 of 7 | 0 of 7 | 0.796 to 34.6 |

Method b is consistent at 2 of 56 points: nfet_01v8 5/1 pair against 5/2, saturation, at level 1; pfet_01v8 5/1 pair against 5/2, linear, at level 0.001.
Method b follows the kit Monte Carlo at 28 of 56 points: pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 1/0.15 pair against 1/0.3, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100.

Method c is consistent at 18 of 56 points: nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, at level 0.0001, 0.001, 0.01; pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001; nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 100; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 10, 100; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001.
Method c follows the kit Monte Carlo at 2 of 56 points: nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001.

At nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, method b departs furthest from consistency at level 10 (ratio 1.590) and method c at level 10 (ratio 1.633).
At nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, method b departs furthest from consistency at level 10 (ratio 1.597) and method c at level 10 (ratio 1.767).
At pfet_01v8 1/0.15 pair against 1/0.3, linear, method b departs furthest from consistency at level 10 (ratio 0.451) and method c at level 100 (ratio 1.395).
At pfet_01v8 1/0.15 pair against 1/0.3, saturation, method b departs furthest from consistency at level 100 (ratio 0.490) and method c at level 100 (ratio 2.625).
At nfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from consistency at level 10 (ratio 1.110) and method c at level 1 (ratio 1.052).
At nfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from consistency at level 100 (ratio 1.171) and method c at level 1 (ratio 1.017).
At pfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from consistency at level 10 (ratio 0.890) and method c at level 1 (ratio 0.656).
At pfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from consistency at level 1 (ratio 0.886) and method c at level 1 (ratio 0.319).

![pair over long device against inversion level](series.png)

The shaded band is the 1 % consistency limit, on a log scale of the ratio. Solid lines are the linear region and dashed lines saturation.

## Weak-inversion hand check

A pair of Eq. 5a devices adds each device's sigma through a sensitivity of one half, so sigma_pair^2 = 2 (1/2)^2 (N_oi/N*^2 + B_ISQ^2)/(W L), which is the long device's (N_oi/N*^2 + B_ISQ^2)/(2 W L). Method c's pair at the lowest reachable linear-region level is held to it here, with N* of the W/L device. Eq. 5a holds only where the devices' i_f is well below one, which the third column shows.

| circuits | target level | larger i_f of the two devices | hand (%) | method c pair (%) | method c over hand |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | 0.0001 | 1.03e-05 | 61.77 | 61.68 | 0.998 |
| pfet_01v8 1/0.15 pair against 1/0.3 | 0.0001 | 0.00819 | 15.12 | 15.07 | 0.997 |
| nfet_01v8 5/1 pair against 5/2 | 0.0001 | 5.71e-05 | 3.16 | 3.16 | 1.000 |
| pfet_01v8 5/1 pair against 5/2 | 0.0001 | 0.000387 | 4.65 | 4.65 | 1.000 |

## Parameters

ACM parameters of each geometry, extracted from its own nominal sweeps in each region as the device stage does. The kit's pfet shows two humps of gm/I_D below moderate inversion and the extraction takes the last local maximum, so two pfet geometries, or two regions of one, can take their slope factor from different humps (n near 1.4 against n above 2).

| geometry | role | linear V_T0 (V) | linear n | linear I_S (A) | saturation V_T0 (V) | saturation n | saturation I_S (A) | N* (m^-2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | W/L | 0.7383 | 1.406 | 3.911e-07 | 0.6764 | 1.459 | 6.837e-07 | 1.9481e+15 |
| nfet_01v8 0.65x0.3 | W/2L | 0.6600 | 1.419 | 2.348e-07 | 0.6363 | 1.420 | 3.207e-07 | 1.8950e+15 |
| pfet_01v8 1x0.15 | W/L | 0.8051 | 2.422 | 3.527e-07 | 0.6573 | 2.561 | 1.229e-06 | 3.3529e+15 |
| pfet_01v8 1x0.3 | W/2L | 0.8378 | 1.560 | 6.503e-08 | 0.6030 | 1.410 | 2.326e-09 | 1.8454e+15 |
| nfet_01v8 5x1 | W/L | 0.6178 | 1.378 | 7.038e-07 | 0.6171 | 1.373 | 9.078e-07 | 1.8335e+15 |
| nfet_01v8 5x2 | W/2L | 0.6075 | 1.412 | 4.207e-07 | 0.6157 | 1.406 | 6.578e-07 | 1.8772e+15 |
| pfet_01v8 5x1 | W/L | 0.9217 | 1.346 | 5.033e-08 | 0.8076 | 1.315 | 5.823e-09 | 1.7216e+15 |
| pfet_01v8 5x2 | W/2L | 0.9892 | 1.420 | 5.243e-08 | 1.1539 | 2.203 | 6.150e-07 | 2.8836e+15 |

Fitted constants. sigma_VT is method b's. The last column is the factor by which method c's weak-inversion ratio would move if the long device took its own N*.

| W/L geometry | A_VT (mV um) | sigma_VT of W/L (mV) | sigma_VT of W/2L (mV) | N_oi (cm^-2) | 95 % interval (cm^-2) | N_oi from | B_ISQ (% um) | N* of W/2L over N* of W/L |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | 11.61 | 37.18 | 26.29 | 2.800e+13 | 2.290e+13 to 3.348e+13 | device stage | 2.480 | 0.973 |
| pfet_01v8 1x0.15 | 6.16 | 15.91 | 11.25 | 7.707e+12 | 6.145e+12 to 9.408e+12 | device stage | 0.000 | 0.550 |
| nfet_01v8 5x1 | 11.61 | 5.19 | 3.67 | 3.143e+12 | 2.513e+12 to 3.781e+12 | own weak-inversion Monte Carlo, 6 points, seed 3023 | 2.480 | 1.024 |
| pfet_01v8 5x1 | 6.16 | 2.76 | 1.95 | 6.402e+12 | 5.241e+12 to 7.589e+12 | own weak-inversion Monte Carlo, 6 points, seed 3033 | 0.000 | 1.675 |

The kit's delvto draws of the Monte Carlo against the kit expression (3.356 mV um / sqrt(W L) times the width and length factors for the nfet, 5.856 mV um / sqrt(W L) for the pfet):

| circuits | device | geometry | seed | instances | drawn sigma (mV) | kit expression (mV) | drawn over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | upper | nfet_01v8 0.65x0.15 | 3001 | 200 | 32.57 | 32.19 | 1.012 |
| nfet_01v8 0.65/0.15 | lower | nfet_01v8 0.65x0.15 | 3001 | 200 | 31.04 | 32.19 | 0.964 |
| nfet_01v8 0.65/0.15 | long | nfet_01v8 0.65x0.3 | 3002 | 200 | 16.75 | 15.81 | 1.059 |
| pfet_01v8 1/0.15 | upper | pfet_01v8 1x0.15 | 3011 | 200 | 14.51 | 15.12 | 0.959 |
| pfet_01v8 1/0.15 | lower | pfet_01v8 1x0.15 | 3011 | 200 | 16.53 | 15.12 | 1.093 |
| pfet_01v8 1/0.15 | long | pfet_01v8 1x0.3 | 3012 | 200 | 11.29 | 10.69 | 1.056 |
| nfet_01v8 5/1 | upper | nfet_01v8 5x1 | 3021 | 200 | 1.49 | 1.62 | 0.919 |
| nfet_01v8 5/1 | lower | nfet_01v8 5x1 | 3021 | 200 | 1.51 | 1.62 | 0.931 |
| nfet_01v8 5/1 | long | nfet_01v8 5x2 | 3022 | 200 | 1.08 | 1.11 | 0.971 |
| pfet_01v8 5/1 | upper | pfet_01v8 5x1 | 3031 | 200 | 2.75 | 2.62 | 1.050 |
| pfet_01v8 5/1 | lower | pfet_01v8 5x1 | 3031 | 200 | 2.58 | 2.62 | 0.986 |
| pfet_01v8 5/1 | long | pfet_01v8 5x2 | 3032 | 200 | 1.79 | 1.85 | 0.966 |

## Kit Monte Carlo and nominal currents

Sigma is the standard deviation of ln I_D over the instances, in percent, with its 95 % bootstrap interval. The pair's i_f is read back from its nominal current with the W/2L parameters, and V_mid is the nominal middle-node voltage (magnitude).

| circuits | region | target level | V_G (V) | pair i_f | V_mid (mV) | pair sigma (%) | pair std/mean (%) | long sigma (%) | long std/mean (%) | pair over long | pair I_D (A) | long I_D (A) | pair I_D over long I_D |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 0.2624 | 2.093e-05 | 8.36 | 62.90 (57.18 to 68.73) | 66.51 | 44.82 (40.26 to 48.76) | 42.06 | 1.403 | 2.6583e-12 | 2.7065e-11 | 0.098 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 0.3464 | 0.0002033 | 8.39 | 62.82 (57.08 to 68.68) | 66.25 | 44.20 (39.69 to 48.09) | 41.42 | 1.421 | 2.5825e-11 | 2.5413e-10 | 0.102 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 0.4304 | 0.001942 | 8.43 | 61.92 (56.23 to 67.70) | 65.00 | 42.47 (38.10 to 46.24) | 39.71 | 1.458 | 2.4655e-10 | 2.2603e-09 | 0.109 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 0.5152 | 0.01778 | 8.50 | 59.30 (53.79 to 64.86) | 61.56 | 38.60 (34.61 to 42.06) | 36.01 | 1.536 | 2.2535e-09 | 1.7803e-08 | 0.127 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 0.6065 | 0.1631 | 8.67 | 52.67 (47.69 to 57.80) | 53.49 | 31.33 (28.04 to 34.20) | 29.21 | 1.681 | 2.0346e-08 | 1.2133e-07 | 0.168 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 0.7386 | 2.409 | 9.10 | 35.77 (32.33 to 39.43) | 35.21 | 16.75 (14.90 to 18.36) | 15.93 | 2.135 | 2.4935e-07 | 7.8829e-07 | 0.316 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 1.0337 | 67.36 | 9.79 | 8.44 (7.69 to 9.20) | 8.40 | 4.59 (4.10 to 5.01) | 4.53 | 1.839 | 2.5324e-06 | 3.4951e-06 | 0.725 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | 1.8653 | not run (gate voltage 1.8653 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 0.2386 | 1.748e-05 | 70.00 | 70.46 (64.18 to 76.37) | 73.91 | 44.53 (39.99 to 48.44) | 41.79 | 1.583 | 5.6073e-12 | 7.0021e-11 | 0.080 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 0.3226 | 0.0001676 | 68.20 | 70.20 (63.95 to 76.10) | 73.18 | 43.93 (39.45 to 47.79) | 41.18 | 1.598 | 5.3736e-11 | 6.5016e-10 | 0.083 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 0.4067 | 0.00159 | 66.58 | 69.04 (62.91 to 74.84) | 71.52 | 42.33 (37.98 to 46.08) | 39.61 | 1.631 | 5.1005e-10 | 5.7377e-09 | 0.089 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 0.4915 | 0.01472 | 65.75 | 66.49 (60.57 to 72.09) | 68.16 | 39.09 (35.05 to 42.58) | 36.54 | 1.701 | 4.7217e-09 | 4.5577e-08 | 0.104 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 0.5828 | 0.1421 | 67.14 | 60.83 (55.40 to 66.01) | 61.32 | 34.35 (30.79 to 37.44) | 32.19 | 1.771 | 4.5572e-08 | 3.3952e-07 | 0.134 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 0.7150 | 2.368 | 75.10 | 47.15 (42.93 to 51.26) | 46.24 | 23.44 (20.94 to 25.63) | 22.09 | 2.011 | 7.5955e-07 | 3.4224e-06 | 0.222 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 1.0102 | 68.52 | 123.45 | 14.08 (12.83 to 15.34) | 14.03 | 7.72 (6.90 to 8.42) | 7.57 | 1.824 | 2.1975e-05 | 3.6045e-05 | 0.610 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | 1.8421 | not run (gate voltage 1.8421 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 0.4008 | 0.0385 | 9.04 | 14.99 (13.58 to 16.43) | 15.15 | 31.19 (28.45 to 33.79) | 31.44 | 0.481 | 1.3480e-09 | 1.7470e-11 | 77.164 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 0.4931 | 0.1405 | 9.08 | 14.35 (13.00 to 15.72) | 14.51 | 27.06 (24.67 to 29.33) | 27.08 | 0.530 | 4.8628e-09 | 1.9594e-10 | 24.818 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 0.5855 | 0.5089 | 9.12 | 13.98 (12.66 to 15.31) | 14.13 | 21.57 (19.66 to 23.39) | 21.53 | 0.648 | 1.6961e-08 | 1.4464e-09 | 11.726 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 0.6787 | 1.917 | 9.21 | 12.87 (11.66 to 14.09) | 12.96 | 18.24 (16.64 to 19.77) | 18.25 | 0.705 | 5.6818e-08 | 7.4392e-09 | 7.638 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 0.7790 | 7.815 | 9.40 | 9.80 (8.90 to 10.73) | 9.82 | 16.66 (15.19 to 18.05) | 16.66 | 0.589 | 1.7403e-07 | 3.5586e-08 | 4.891 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 0.9243 | 39.42 | 9.67 | 5.16 (4.68 to 5.63) | 5.16 | 11.45 (10.43 to 12.43) | 11.38 | 0.450 | 5.0940e-07 | 2.3542e-07 | 2.164 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 1.2488 | 253.1 | 9.88 | 1.75 (1.59 to 1.91) | 1.75 | 3.02 (2.75 to 3.28) | 3.02 | 0.579 | 1.4757e-06 | 1.3506e-06 | 1.093 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | 2.1629 | not run (gate voltage 2.1629 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 0.2081 | 0.1248 | 145.82 | 25.98 (23.70 to 28.23) | 26.13 | 29.38 (26.81 to 31.76) | 30.10 | 0.884 | 2.9022e-10 | 2.5875e-13 | 1121.591 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 0.2915 | 0.5093 | 145.30 | 21.85 (19.96 to 23.71) | 21.99 | 32.66 (29.79 to 35.36) | 33.10 | 0.669 | 1.1847e-09 | 2.7245e-12 | 434.837 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 0.3750 | 1.766 | 145.58 | 19.93 (18.21 to 21.61) | 20.11 | 31.74 (28.93 to 34.38) | 32.04 | 0.628 | 4.1068e-09 | 3.0308e-11 | 135.504 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 0.4592 | 5.816 | 146.55 | 19.48 (17.80 to 21.11) | 19.70 | 28.71 (26.18 to 31.11) | 28.79 | 0.678 | 1.3528e-08 | 2.9814e-10 | 45.374 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 0.5499 | 21.1 | 147.91 | 20.07 (18.33 to 21.74) | 20.34 | 23.36 (21.29 to 25.34) | 23.32 | 0.859 | 4.9084e-08 | 2.4672e-09 | 19.895 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 0.6812 | 149.5 | 150.12 | 20.86 (19.07 to 22.61) | 21.06 | 18.30 (16.69 to 19.83) | 18.33 | 1.140 | 3.4783e-07 | 2.6835e-08 | 12.962 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 0.9744 | 3533 | 171.96 | 6.47 (5.89 to 7.08) | 6.46 | 12.78 (11.64 to 13.86) | 12.72 | 0.506 | 8.2168e-06 | 2.0970e-06 | 3.918 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | 1.8005 | not run (gate voltage 1.8005 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.2120 | 0.0001019 | 8.27 | 2.95 (2.64 to 3.24) | 2.96 | 2.89 (2.58 to 3.16) | 2.88 | 1.022 | 2.3191e-11 | 4.4110e-11 | 0.526 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.2955 | 0.001005 | 8.30 | 2.93 (2.61 to 3.21) | 2.93 | 2.86 (2.55 to 3.13) | 2.85 | 1.024 | 2.2874e-10 | 4.1168e-10 | 0.556 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.3791 | 0.009543 | 8.36 | 2.84 (2.53 to 3.12) | 2.85 | 2.76 (2.46 to 3.02) | 2.75 | 1.029 | 2.1691e-09 | 3.6694e-09 | 0.591 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.4635 | 0.08306 | 8.48 | 2.62 (2.34 to 2.88) | 2.63 | 2.55 (2.27 to 2.79) | 2.54 | 1.029 | 1.8723e-08 | 2.9609e-08 | 0.632 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 0.5543 | 0.6775 | 8.76 | 2.15 (1.92 to 2.36) | 2.15 | 2.08 (1.86 to 2.28) | 2.07 | 1.032 | 1.4373e-07 | 2.1381e-07 | 0.672 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 0.6858 | 7.186 | 9.36 | 1.11 (0.99 to 1.22) | 1.12 | 1.00 (0.89 to 1.10) | 1.00 | 1.111 | 1.0587e-06 | 1.3724e-06 | 0.771 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.9795 | 76.68 | 9.83 | 0.30 (0.27 to 0.33) | 0.30 | 0.28 (0.25 to 0.30) | 0.28 | 1.083 | 4.8925e-06 | 5.3090e-06 | 0.922 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | 1.8070 | not run (gate voltage 1.8070 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 0.2218 | 0.0001003 | 22.55 | 2.98 (2.67 to 3.27) | 2.99 | 2.89 (2.58 to 3.16) | 2.88 | 1.032 | 6.5987e-11 | 1.3608e-10 | 0.485 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 0.3050 | 0.0009815 | 22.82 | 2.95 (2.65 to 3.24) | 2.96 | 2.85 (2.54 to 3.12) | 2.84 | 1.036 | 6.4561e-10 | 1.2544e-09 | 0.515 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 0.3882 | 0.009231 | 23.35 | 2.86 (2.57 to 3.14) | 2.87 | 2.75 (2.45 to 3.01) | 2.74 | 1.041 | 6.0719e-09 | 1.1007e-08 | 0.552 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 0.4722 | 0.07959 | 24.50 | 2.66 (2.38 to 2.92) | 2.67 | 2.57 (2.29 to 2.81) | 2.56 | 1.037 | 5.2352e-08 | 8.7989e-08 | 0.595 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 0.5627 | 0.6445 | 27.35 | 2.29 (2.05 to 2.51) | 2.30 | 2.29 (2.04 to 2.51) | 2.29 | 1.000 | 4.2393e-07 | 6.8449e-07 | 0.619 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 0.6936 | 6.534 | 41.47 | 1.50 (1.33 to 1.64) | 1.50 | 1.42 (1.26 to 1.55) | 1.41 | 1.057 | 4.2981e-06 | 6.7421e-06 | 0.638 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 0.9861 | 71.05 | 108.99 | 0.56 (0.50 to 0.61) | 0.56 | 0.48 (0.43 to 0.52) | 0.48 | 1.166 | 4.6734e-05 | 5.7631e-05 | 0.811 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | 1.8101 | not run (gate voltage 1.8101 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.5915 | 0.000703 | 8.22 | 5.85 (5.33 to 6.35) | 5.85 | 5.37 (4.81 to 5.89) | 5.44 | 1.090 | 1.9934e-11 | 1.5127e-11 | 1.318 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.6755 | 0.007396 | 8.35 | 5.37 (4.88 to 5.82) | 5.37 | 4.72 (4.24 to 5.18) | 4.78 | 1.137 | 2.0956e-10 | 1.6357e-10 | 1.281 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.7596 | 0.05844 | 8.59 | 4.48 (4.08 to 4.86) | 4.48 | 3.80 (3.41 to 4.17) | 3.84 | 1.178 | 1.6462e-09 | 1.2034e-09 | 1.368 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.8444 | 0.3268 | 8.83 | 3.63 (3.31 to 3.94) | 3.63 | 3.20 (2.87 to 3.51) | 3.22 | 1.137 | 8.9431e-09 | 6.1605e-09 | 1.452 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 0.9357 | 1.666 | 9.01 | 3.09 (2.81 to 3.35) | 3.09 | 2.92 (2.61 to 3.20) | 2.94 | 1.059 | 4.0556e-08 | 2.8879e-08 | 1.404 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 1.0679 | 15.73 | 9.34 | 2.11 (1.92 to 2.29) | 2.11 | 2.10 (1.89 to 2.31) | 2.11 | 1.003 | 2.2865e-07 | 1.9298e-07 | 1.185 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 1.3632 | 271.7 | 9.81 | 0.63 (0.57 to 0.68) | 0.63 | 0.59 (0.53 to 0.65) | 0.59 | 1.062 | 1.2364e-06 | 1.2165e-06 | 1.016 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | 2.1952 | not run (gate voltage 2.1952 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 0.5369 | 1.277e-05 | 18.59 | 6.00 (5.45 to 6.51) | 5.99 | 5.55 (4.98 to 6.10) | 5.63 | 1.080 | 7.8513e-12 | 5.1811e-12 | 1.515 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 0.6672 | 0.0005458 | 19.55 | 5.50 (5.00 to 5.97) | 5.50 | 4.81 (4.31 to 5.28) | 4.87 | 1.144 | 3.3571e-10 | 2.3790e-10 | 1.411 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 0.7976 | 0.01275 | 22.46 | 4.22 (3.83 to 4.59) | 4.21 | 3.50 (3.14 to 3.85) | 3.53 | 1.204 | 7.8419e-09 | 4.7511e-09 | 1.651 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 0.9292 | 0.1433 | 26.32 | 3.44 (3.12 to 3.74) | 3.43 | 3.17 (2.84 to 3.48) | 3.19 | 1.084 | 8.8133e-08 | 5.1370e-08 | 1.716 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1 | 1.0709 | 1.295 | 36.93 | 2.83 (2.56 to 3.08) | 2.82 | 2.82 (2.53 to 3.10) | 2.84 | 1.002 | 7.9638e-07 | 5.8861e-07 | 1.353 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 10 | 1.2760 | 10.05 | 76.35 | 1.50 (1.36 to 1.63) | 1.50 | 1.35 (1.21 to 1.48) | 1.36 | 1.109 | 6.1805e-06 | 5.7892e-06 | 1.068 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.7342 | 67.42 | 193.09 | 0.61 (0.55 to 0.66) | 0.61 | 0.53 (0.47 to 0.58) | 0.53 | 1.148 | 4.1468e-05 | 4.1545e-05 | 0.998 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1000 | 3.0250 | not run (gate voltage 3.0250 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

## Methods b and c

The ratio is the pair's sigma over the long device's, and "inside" says whether the pair's and the long device's figures lie inside the kit's intervals. Method c's ratio uses the long device through the injection, and the ratio against Eq. 6 uses Eq. 6 at W/2L evaluated directly.

| circuits | region | target level | b pair (%) | b long (%) | b ratio | b consistent | b inside (pair, long) | c pair (%) | c long (%) | Eq. 6 long (%) | c ratio | c ratio against Eq. 6 | c consistent | c inside (pair, long) | lower i_f over long i_f |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 71.76 | 70.34 | 1.020 | no | no, no | 61.68 | 61.77 | 61.77 | 0.999 | 0.999 | yes | yes, no | 0.103 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 71.63 | 69.32 | 1.033 | no | no, no | 61.76 | 61.75 | 61.75 | 1.000 | 1.000 | yes | yes, no | 0.106 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 70.61 | 66.53 | 1.061 | no | no, no | 61.74 | 61.55 | 61.55 | 1.003 | 1.003 | yes | yes, no | 0.108 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 67.69 | 60.33 | 1.122 | no | no, no | 61.52 | 59.65 | 59.65 | 1.031 | 1.031 | no | yes, no | 0.113 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 60.21 | 48.74 | 1.235 | no | no, no | 58.94 | 46.92 | 46.92 | 1.256 | 1.256 | no | no, no | 0.137 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 41.09 | 25.84 | 1.590 | no | no, no | 34.16 | 20.93 | 20.93 | 1.633 | 1.633 | no | yes, no | 0.302 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 9.95 | 7.14 | 1.394 | no | no, no | 9.63 | 8.47 | 8.47 | 1.137 | 1.137 | no | no, no | 0.663 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | not run (gate voltage 1.8653 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 87.60 | 69.87 | 1.254 | no | no, no | 75.78 | 61.77 | 61.77 | 1.227 | 1.227 | no | yes, no | 0.0534 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 87.29 | 68.90 | 1.267 | no | no, no | 75.70 | 61.75 | 61.75 | 1.226 | 1.226 | no | yes, no | 0.0547 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 85.87 | 66.33 | 1.295 | no | no, no | 75.33 | 61.62 | 61.62 | 1.223 | 1.223 | no | no, no | 0.056 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 82.66 | 61.15 | 1.352 | no | no, no | 74.88 | 60.32 | 60.32 | 1.242 | 1.242 | no | no, no | 0.0585 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 75.44 | 53.66 | 1.406 | no | no, no | 73.39 | 51.52 | 51.52 | 1.425 | 1.425 | no | no, no | 0.0721 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 58.07 | 36.37 | 1.597 | no | no, no | 54.16 | 30.64 | 30.64 | 1.767 | 1.767 | no | no, no | 0.191 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 16.64 | 12.02 | 1.384 | no | no, no | 16.39 | 14.36 | 14.36 | 1.141 | 1.141 | no | no, no | 0.573 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | not run (gate voltage 1.8421 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 14.76 | 31.08 | 0.475 | no | yes, yes | 15.07 | 15.12 | 15.12 | 0.997 | 0.997 | yes | yes, no | 81.9 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 14.14 | 26.94 | 0.525 | no | yes, yes | 14.93 | 15.11 | 15.11 | 0.988 | 0.988 | no | yes, no | 35.8 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 13.79 | 21.45 | 0.643 | no | yes, yes | 14.35 | 15.06 | 15.06 | 0.953 | 0.953 | no | yes, no | 15.4 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 12.73 | 18.16 | 0.701 | no | yes, yes | 12.56 | 14.59 | 14.59 | 0.861 | 0.861 | no | yes, no | 6.17 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 9.73 | 16.59 | 0.586 | no | yes, yes | 9.20 | 11.45 | 11.45 | 0.803 | 0.803 | no | yes, no | 2.25 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 5.13 | 11.37 | 0.451 | no | yes, yes | 5.24 | 4.95 | 4.95 | 1.057 | 1.057 | no | yes, no | 0.892 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 1.74 | 3.00 | 0.579 | no | yes, yes | 2.17 | 1.56 | 1.56 | 1.395 | 1.395 | no | no, no | 0.521 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | not run (gate voltage 2.1629 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 24.97 | 29.40 | 0.849 | no | yes, yes | 19.44 | 15.12 | 15.12 | 1.286 | 1.286 | no | no, no | 3.71 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 20.96 | 32.56 | 0.644 | no | yes, yes | 19.44 | 15.11 | 15.11 | 1.287 | 1.287 | no | no, no | 1.42 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 19.10 | 31.62 | 0.604 | no | yes, yes | 19.43 | 15.08 | 15.08 | 1.288 | 1.288 | no | yes, no | 0.541 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 18.66 | 28.59 | 0.653 | no | yes, yes | 19.35 | 14.76 | 14.76 | 1.311 | 1.311 | no | yes, no | 0.209 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 19.21 | 23.24 | 0.827 | no | yes, yes | 19.03 | 12.59 | 12.59 | 1.512 | 1.512 | no | yes, no | 0.0881 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 20.05 | 18.22 | 1.100 | no | yes, yes | 17.05 | 7.40 | 7.40 | 2.304 | 2.304 | no | no, no | 0.0639 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 6.22 | 12.71 | 0.490 | no | yes, yes | 8.52 | 3.25 | 3.25 | 2.625 | 2.625 | no | no, no | 0.128 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | not run (gate voltage 1.8005 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 10.06 | 9.87 | 1.019 | no | no, no | 3.16 | 3.16 | 3.16 | 1.000 | 1.000 | yes | yes, yes | 0.571 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 9.96 | 9.75 | 1.021 | no | no, no | 3.16 | 3.16 | 3.16 | 1.000 | 1.000 | yes | yes, no | 0.604 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 9.67 | 9.42 | 1.026 | no | no, no | 3.15 | 3.15 | 3.15 | 1.001 | 1.001 | yes | no, no | 0.64 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 8.92 | 8.69 | 1.027 | no | no, no | 3.09 | 3.05 | 3.05 | 1.010 | 1.010 | no | no, no | 0.683 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 7.32 | 7.10 | 1.031 | no | no, no | 2.57 | 2.44 | 2.44 | 1.052 | 1.052 | no | no, no | 0.758 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 3.80 | 3.42 | 1.110 | no | no, no | 1.32 | 1.27 | 1.27 | 1.034 | 1.034 | no | no, no | 0.894 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 1.02 | 0.95 | 1.080 | no | no, no | 0.85 | 0.85 | 0.85 | 1.000 | 1.000 | yes | no, no | 0.993 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 1.8070 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 10.14 | 9.87 | 1.028 | no | no, no | 3.18 | 3.16 | 3.16 | 1.008 | 1.008 | yes | yes, yes | 0.753 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 10.04 | 9.73 | 1.032 | no | no, no | 3.18 | 3.16 | 3.16 | 1.008 | 1.008 | yes | yes, no | 0.79 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 9.74 | 9.39 | 1.037 | no | no, no | 3.17 | 3.15 | 3.15 | 1.008 | 1.008 | yes | no, no | 0.828 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 9.05 | 8.76 | 1.033 | no | no, no | 3.12 | 3.09 | 3.09 | 1.010 | 1.010 | yes | no, no | 0.871 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 7.80 | 7.82 | 0.998 | yes | no, no | 2.71 | 2.66 | 2.66 | 1.017 | 1.017 | no | no, no | 0.927 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 5.11 | 4.83 | 1.059 | no | no, no | 1.70 | 1.69 | 1.69 | 1.005 | 1.005 | yes | no, no | 0.992 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.91 | 1.63 | 1.171 | no | no, no | 1.03 | 1.02 | 1.02 | 1.007 | 1.007 | yes | no, no | 1.03 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 1.8101 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 5.67 | 5.85 | 0.969 | no | yes, yes | 4.65 | 4.65 | 4.65 | 1.000 | 1.000 | yes | no, no | 3.87 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 5.20 | 5.15 | 1.009 | yes | yes, yes | 4.64 | 4.65 | 4.65 | 0.999 | 0.999 | yes | no, yes | 4.38 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 4.34 | 4.15 | 1.046 | no | yes, yes | 4.57 | 4.63 | 4.63 | 0.986 | 0.986 | no | yes, no | 4.93 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 3.52 | 3.48 | 1.010 | no | yes, yes | 3.96 | 4.49 | 4.49 | 0.884 | 0.884 | no | no, no | 5.14 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 2.99 | 3.18 | 0.941 | no | yes, yes | 2.31 | 3.52 | 3.52 | 0.656 | 0.656 | no | no, no | 3.89 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 2.04 | 2.30 | 0.890 | no | yes, yes | 1.02 | 1.52 | 1.52 | 0.668 | 0.668 | no | no, no | 2.27 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.61 | 0.65 | 0.944 | no | yes, yes | 0.39 | 0.48 | 0.48 | 0.809 | 0.809 | no | no, no | 1.51 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 2.1952 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 5.80 | 6.05 | 0.960 | no | yes, yes | 4.64 | 4.65 | 4.65 | 0.999 | 0.999 | yes | no, no | 0.796 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 5.32 | 5.24 | 1.015 | no | yes, yes | 4.62 | 4.65 | 4.65 | 0.995 | 0.995 | yes | no, yes | 3.45 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 4.07 | 3.82 | 1.066 | no | yes, yes | 4.07 | 4.64 | 4.64 | 0.878 | 0.878 | no | yes, no | 14.5 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 3.32 | 3.45 | 0.961 | no | yes, yes | 2.30 | 4.54 | 4.54 | 0.508 | 0.508 | no | no, no | 34.6 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1 | 2.73 | 3.08 | 0.886 | no | yes, yes | 1.23 | 3.87 | 3.87 | 0.319 | 0.319 | no | no, no | 23.4 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 10 | 1.45 | 1.48 | 0.981 | no | yes, yes | 0.75 | 2.28 | 2.28 | 0.328 | 0.328 | no | no, no | 9.99 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 100 | 0.59 | 0.58 | 1.018 | no | yes, yes | 0.44 | 1.00 | 1.00 | 0.437 | 0.437 | no | no, no | 5.02 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 3.0250 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

## Devices of method c

Each device's i_f and i_r follow from the nominal middle-node voltage with the ACM parameters named in the fifth column, and s is Eq. 6's relative sigma of each term. The sensitivity is the device's share of the pair's sigma of ln I_D over its own s, which is one half for two equal devices that obey the ACM model. The last column is method b's share over sigma_VT, d ln I_D / d V_T in 1/mV.

| circuits | region | target level | device | parameters | i_f | i_r | s of N_oi (%) | s of B_ISQ (%) | sensitivity, N_oi | sensitivity, B_ISQ | method b, d ln I_D / d V_T (1/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | upper | linear | 7.457e-06 | 4.741e-06 | 86.99 | 7.94 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | lower | linear | 1.033e-05 | 7.457e-06 | 86.99 | 7.94 | 0.500 | 0.500 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 61.51 | 5.62 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | upper | linear | 7.612e-05 | 4.845e-05 | 86.99 | 7.94 | 0.499 | 0.498 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | lower | linear | 0.0001055 | 7.612e-05 | 86.99 | 7.94 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 61.49 | 5.62 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | upper | linear | 0.0007783 | 0.0004961 | 86.97 | 7.94 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | lower | linear | 0.00108 | 0.0007783 | 86.95 | 7.94 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 61.29 | 5.62 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | upper | linear | 0.008095 | 0.005178 | 86.71 | 7.94 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | lower | linear | 0.01126 | 0.008095 | 86.58 | 7.94 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 59.38 | 5.62 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | linear | 1 | upper | linear | 0.09847 | 0.06389 | 83.67 | 7.94 | 0.499 | 0.500 | -0.012 |
| nfet_01v8 0.65/0.15 | linear | 1 | lower | linear | 0.1367 | 0.09847 | 82.29 | 7.94 | 0.501 | 0.500 | -0.011 |
| nfet_01v8 0.65/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 46.58 | 5.62 | 1.000 | 1.000 | -0.019 |
| nfet_01v8 0.65/0.15 | linear | 10 | upper | linear | 2.366 | 1.736 | 49.89 | 7.94 | 0.499 | 0.500 | -0.008 |
| nfet_01v8 0.65/0.15 | linear | 10 | lower | linear | 3.017 | 2.366 | 45.34 | 7.94 | 0.501 | 0.500 | -0.008 |
| nfet_01v8 0.65/0.15 | linear | 10 | long | linear | 10 | 6.806 | 20.16 | 5.62 | 1.000 | 1.000 | -0.010 |
| nfet_01v8 0.65/0.15 | linear | 100 | upper | linear | 60.96 | 55.64 | 11.30 | 7.94 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | lower | linear | 66.32 | 60.96 | 10.82 | 7.94 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | long | linear | 100 | 86.45 | 6.34 | 5.62 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | upper | saturation | 3.028e-06 | 1.73e-35 | 86.99 | 7.94 | 0.140 | 0.131 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | lower | linear | 5.344e-06 | 3.505e-07 | 86.99 | 7.94 | 0.856 | 0.865 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 61.51 | 5.62 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | upper | saturation | 3.05e-05 | 1.625e-34 | 86.99 | 7.94 | 0.145 | 0.135 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | lower | linear | 5.466e-05 | 3.845e-06 | 86.99 | 7.94 | 0.854 | 0.864 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 61.50 | 5.62 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | upper | saturation | 0.0003057 | 1.529e-33 | 86.99 | 7.94 | 0.150 | 0.140 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | lower | linear | 0.0005601 | 4.196e-05 | 86.98 | 7.94 | 0.849 | 0.860 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 61.36 | 5.62 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | upper | saturation | 0.003028 | 1.468e-32 | 86.93 | 7.94 | 0.155 | 0.143 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | lower | linear | 0.00585 | 0.0004532 | 86.86 | 7.94 | 0.844 | 0.856 | -0.022 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 60.05 | 5.62 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 1 | upper | saturation | 0.03254 | 1.677e-31 | 86.30 | 7.94 | 0.157 | 0.145 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 1 | lower | linear | 0.07211 | 0.005375 | 85.37 | 7.94 | 0.841 | 0.854 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 51.21 | 5.62 | 1.000 | 1.000 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 10 | upper | saturation | 0.6951 | 5.693e-30 | 75.80 | 7.94 | 0.164 | 0.160 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 10 | lower | linear | 1.905 | 0.1478 | 63.24 | 7.94 | 0.826 | 0.840 | -0.015 |
| nfet_01v8 0.65/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 30.12 | 5.62 | 1.000 | 1.000 | -0.014 |
| nfet_01v8 0.65/0.15 | saturation | 100 | upper | saturation | 21.76 | 1.498e-26 | 32.97 | 7.94 | 0.343 | 0.343 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | lower | linear | 57.31 | 12.86 | 15.64 | 7.94 | 0.659 | 0.657 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 13.21 | 5.62 | 1.000 | 1.000 | -0.005 |
| pfet_01v8 1/0.15 | linear | 0.0001 | upper | linear | 0.005765 | 0.003765 | 21.33 | 0.00 | 0.502 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | lower | linear | 0.00819 | 0.005765 | 21.30 | 0.00 | 0.498 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 15.12 | 0.00 | 1.000 | none, s below 0.0001 % | 0.028 |
| pfet_01v8 1/0.15 | linear | 0.001 | upper | linear | 0.02523 | 0.01653 | 21.16 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.001 | lower | linear | 0.03584 | 0.02523 | 21.06 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 15.11 | 0.00 | 1.000 | none, s below 0.0001 % | 0.024 |
| pfet_01v8 1/0.15 | linear | 0.01 | upper | linear | 0.1089 | 0.07195 | 20.47 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | lower | linear | 0.1536 | 0.1089 | 20.10 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 15.06 | 0.00 | 1.000 | none, s below 0.0001 % | 0.019 |
| pfet_01v8 1/0.15 | linear | 0.1 | upper | linear | 0.4478 | 0.3041 | 18.23 | 0.00 | 0.501 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | lower | linear | 0.6171 | 0.4478 | 17.28 | 0.00 | 0.499 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 14.59 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 1/0.15 | linear | 1 | upper | linear | 1.717 | 1.245 | 13.59 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 1 | lower | linear | 2.246 | 1.717 | 12.40 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 11.45 | 0.00 | 1.000 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 1/0.15 | linear | 10 | upper | linear | 7.396 | 5.974 | 7.72 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | linear | 10 | lower | linear | 8.918 | 7.396 | 7.07 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | linear | 10 | long | linear | 10 | 6.806 | 4.95 | 0.00 | 1.000 | none, s below 0.0001 % | 0.010 |
| pfet_01v8 1/0.15 | linear | 100 | upper | linear | 47.42 | 42.86 | 3.15 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | lower | linear | 52.13 | 47.42 | 3.00 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | long | linear | 100 | 86.45 | 1.56 | 0.00 | 1.000 | none, s below 0.0001 % | 0.003 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | upper | saturation | 2.023e-05 | 2.211e-33 | 21.38 | 0.00 | 0.094 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | lower | linear | 0.0003711 | 1.273e-06 | 21.38 | 0.00 | 0.905 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 15.12 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 1/0.15 | saturation | 0.001 | upper | saturation | 7.335e-05 | 7.854e-33 | 21.38 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.001 | lower | linear | 0.001417 | 4.961e-06 | 21.37 | 0.00 | 0.905 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 15.11 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 1/0.15 | saturation | 0.01 | upper | saturation | 0.0002579 | 2.793e-32 | 21.38 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.01 | lower | linear | 0.005413 | 1.876e-05 | 21.35 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 15.08 | 0.00 | 1.000 | none, s below 0.0001 % | 0.028 |
| pfet_01v8 1/0.15 | saturation | 0.1 | upper | saturation | 0.0008927 | 1.004e-31 | 21.37 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.1 | lower | linear | 0.02086 | 6.988e-05 | 21.27 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 14.76 | 0.00 | 1.000 | none, s below 0.0001 % | 0.025 |
| pfet_01v8 1/0.15 | saturation | 1 | upper | saturation | 0.003358 | 3.983e-31 | 21.36 | 0.00 | 0.096 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1 | lower | linear | 0.08809 | 0.0002846 | 20.93 | 0.00 | 0.904 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 12.59 | 0.00 | 1.000 | none, s below 0.0001 % | 0.021 |
| pfet_01v8 1/0.15 | saturation | 10 | upper | saturation | 0.02253 | 2.927e-30 | 21.26 | 0.00 | 0.099 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 10 | lower | linear | 0.639 | 0.00215 | 18.79 | 0.00 | 0.901 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 7.40 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 1/0.15 | saturation | 100 | upper | saturation | 0.7079 | 2.521e-28 | 18.59 | 0.00 | 0.257 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 100 | lower | linear | 12.83 | 0.09975 | 9.53 | 0.00 | 0.741 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 3.25 | 0.00 | 1.000 | none, s below 0.0001 % | 0.011 |
| nfet_01v8 5/1 | linear | 0.0001 | upper | linear | 4.138e-05 | 2.621e-05 | 4.32 | 1.11 | 0.500 | 0.500 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | lower | linear | 5.708e-05 | 4.138e-05 | 4.32 | 1.11 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 3.06 | 0.78 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.0004375 | 0.0002775 | 4.32 | 1.11 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.0006043 | 0.0004375 | 4.32 | 1.11 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 3.06 | 0.78 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.004627 | 0.002942 | 4.32 | 1.11 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.006403 | 0.004627 | 4.31 | 1.11 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 3.05 | 0.78 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | linear | 0.1 | upper | linear | 0.04931 | 0.03163 | 4.24 | 1.11 | 0.501 | 0.501 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | lower | linear | 0.06828 | 0.04931 | 4.20 | 1.11 | 0.499 | 0.499 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 2.95 | 0.78 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | linear | 1 | upper | linear | 0.5628 | 0.3789 | 3.57 | 1.11 | 0.501 | 0.501 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | lower | linear | 0.7584 | 0.5628 | 3.36 | 1.11 | 0.499 | 0.499 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 2.32 | 0.78 | 1.000 | 1.000 | -0.019 |
| nfet_01v8 5/1 | linear | 10 | upper | linear | 7.458 | 5.988 | 1.56 | 1.11 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | lower | linear | 8.937 | 7.458 | 1.43 | 1.11 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 1.00 | 0.78 | 1.000 | 1.000 | -0.009 |
| nfet_01v8 5/1 | linear | 100 | upper | linear | 92.55 | 85.82 | 0.46 | 1.11 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | lower | linear | 99.32 | 92.55 | 0.44 | 1.11 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.32 | 0.78 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 3.08e-05 | 2.776e-35 | 4.32 | 1.11 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 7.533e-05 | 3.132e-05 | 4.32 | 1.11 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 3.06 | 0.78 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.000322 | 2.933e-34 | 4.32 | 1.11 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.0007896 | 0.0003249 | 4.32 | 1.11 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 3.06 | 0.78 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 0.003338 | 3.106e-33 | 4.32 | 1.11 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.00828 | 0.003341 | 4.31 | 1.11 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 3.05 | 0.78 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 0.03422 | 3.356e-32 | 4.29 | 1.11 | 0.440 | 0.440 | -0.011 |
| nfet_01v8 5/1 | saturation | 0.1 | lower | linear | 0.08707 | 0.03399 | 4.20 | 1.11 | 0.560 | 0.560 | -0.013 |
| nfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 2.99 | 0.78 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | saturation | 1 | upper | saturation | 0.3673 | 4.357e-31 | 3.99 | 1.11 | 0.459 | 0.459 | -0.010 |
| nfet_01v8 5/1 | saturation | 1 | lower | linear | 0.9274 | 0.3622 | 3.39 | 1.11 | 0.540 | 0.540 | -0.011 |
| nfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 2.55 | 0.78 | 1.000 | 1.000 | -0.021 |
| nfet_01v8 5/1 | saturation | 10 | upper | saturation | 4.267 | 1.78e-29 | 2.70 | 1.11 | 0.465 | 0.465 | -0.008 |
| nfet_01v8 5/1 | saturation | 10 | lower | linear | 9.924 | 4.197 | 1.56 | 1.11 | 0.535 | 0.535 | -0.006 |
| nfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 1.50 | 0.78 | 1.000 | 1.000 | -0.013 |
| nfet_01v8 5/1 | saturation | 100 | upper | saturation | 41.36 | 7.083e-26 | 1.30 | 1.11 | 0.464 | 0.464 | -0.003 |
| nfet_01v8 5/1 | saturation | 100 | lower | linear | 102.7 | 40.76 | 0.52 | 1.11 | 0.536 | 0.536 | -0.002 |
| nfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 0.66 | 0.78 | 1.000 | 1.000 | -0.004 |
| pfet_01v8 5/1 | linear | 0.0001 | upper | linear | 0.0002807 | 0.0001775 | 6.57 | 0.00 | 0.498 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | lower | linear | 0.0003866 | 0.0002807 | 6.57 | 0.00 | 0.502 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 4.65 | 0.00 | 1.000 | none, s below 0.0001 % | 0.030 |
| pfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.003169 | 0.002014 | 6.56 | 0.00 | 0.499 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.004384 | 0.003169 | 6.56 | 0.00 | 0.501 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 4.65 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.03543 | 0.0228 | 6.48 | 0.00 | 0.500 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.04933 | 0.03543 | 6.44 | 0.00 | 0.500 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 4.63 | 0.00 | 1.000 | none, s below 0.0001 % | 0.021 |
| pfet_01v8 5/1 | linear | 0.1 | upper | linear | 0.3761 | 0.2507 | 5.74 | 0.00 | 0.502 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | linear | 0.1 | lower | linear | 0.514 | 0.3761 | 5.47 | 0.00 | 0.498 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 4.49 | 0.00 | 1.000 | none, s below 0.0001 % | 0.018 |
| pfet_01v8 5/1 | linear | 1 | upper | linear | 3.109 | 2.319 | 3.42 | 0.00 | 0.502 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | linear | 1 | lower | linear | 3.893 | 3.109 | 3.10 | 0.00 | 0.498 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 3.52 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 5/1 | linear | 10 | upper | linear | 20.04 | 17.2 | 1.49 | 0.00 | 0.500 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | linear | 10 | lower | linear | 22.75 | 20.04 | 1.39 | 0.00 | 0.500 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 1.52 | 0.00 | 1.000 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 5/1 | linear | 100 | upper | linear | 142.8 | 134.2 | 0.56 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | linear | 100 | lower | linear | 151.3 | 142.8 | 0.54 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.48 | 0.00 | 1.000 | none, s below 0.0001 % | 0.003 |
| pfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 0.0008721 | 6.739e-34 | 6.57 | 0.00 | 0.502 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 7.961e-05 | 3.862e-05 | 6.57 | 0.00 | 0.497 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 4.65 | 0.00 | 1.000 | none, s below 0.0001 % | 0.031 |
| pfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.03939 | 3.19e-32 | 6.51 | 0.00 | 0.506 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.003449 | 0.001612 | 6.56 | 0.00 | 0.494 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 4.65 | 0.00 | 1.000 | none, s below 0.0001 % | 0.027 |
| pfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 1.273 | 1.515e-30 | 5.28 | 0.00 | 0.521 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.1449 | 0.06167 | 6.26 | 0.00 | 0.479 | none, s below 0.0001 % | 0.010 |
| pfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 4.64 | 0.00 | 1.000 | none, s below 0.0001 % | 0.020 |
| pfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 12.05 | 7.439e-29 | 3.03 | 0.00 | 0.535 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | saturation | 0.1 | lower | linear | 3.456 | 1.687 | 3.51 | 0.00 | 0.465 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 4.54 | 0.00 | 1.000 | none, s below 0.0001 % | 0.018 |
| pfet_01v8 5/1 | saturation | 1 | upper | saturation | 42.92 | 4.931e-27 | 1.95 | 0.00 | 0.504 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 1 | lower | linear | 23.43 | 13.71 | 1.50 | 0.00 | 0.496 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 3.87 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 5/1 | saturation | 10 | upper | saturation | 111.9 | 2.134e-24 | 1.35 | 0.00 | 0.464 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 10 | lower | linear | 99.88 | 53.99 | 0.76 | 0.00 | 0.536 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 2.28 | 0.00 | 1.000 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 100 | upper | saturation | 360.6 | 1.653e-18 | 0.84 | 0.00 | 0.470 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 100 | lower | linear | 502.2 | 233.7 | 0.35 | 0.00 | 0.530 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 1.00 | 0.00 | 1.000 | none, s below 0.0001 % | 0.003 |

## Points not run

- nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, target level 1000: gate voltage 1.8653 V lies above the 1.8 V supply
- nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, target level 1000: gate voltage 1.8421 V lies above the 1.8 V supply
- pfet_01v8 1/0.15 pair against 1/0.3, linear, target level 1000: gate voltage 2.1629 V lies above the 1.8 V supply
- pfet_01v8 1/0.15 pair against 1/0.3, saturation, target level 1000: gate voltage 1.8005 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 1.8070 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 1.8101 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 2.1952 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 3.0250 V lies above the 1.8 V supply
