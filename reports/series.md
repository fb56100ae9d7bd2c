# Series consistency of the mismatch models

Written by `python -m odspreadbench device --out reports/device.md on commit 31ce45d` into `reports/series.md`.

Two equal devices in series, each W/L with the middle node internal to the pair, are compared with one device of the same width at double length, W/2L. "MOSFET Mismatch Modeling: A New Approach" states in its section on the mismatch model for drain current and in its closing section that its model is consistent for the series association of devices, and this test measures whether methods b and c are. Both circuits get the same gate and drain voltages with source and bulk at 0 V (a pfet takes negative gate and drain voltages), at |V_DS| = 20 mV and 1.8 V. The gate voltage of each target level is the one that gives the pair that forward level by Eq. 1 with the ACM parameters of the W/2L device in that region, because the W/2L device is the pair's effective device. A gate voltage above the 1.8 V supply is not run and is listed.

The kit Monte Carlo holds 200 pairs in one deck and 200 long devices in another, each with its own fixed seed, and every level of a region is run in the same deck, so each level sees the same draws. The sigma of ln I_D carries a 95 % bootstrap interval and std/mean is given beside it. Method b gives each device of the pair sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type fitted by the device stage to the threshold shifts extracted from the drain current, and the long device A_VT / sqrt(2 W L). Each device's share is half the change of ln I_D between nominal runs with its delvto at plus and minus sigma_VT, and the shares are added in quadrature. Method c injects beside each device a current that scales its drain current by exp(z s), where s is the relative sigma of Eq. 6 computed in the simulator from the device's own node voltages, so that each device of the pair sees its own i_f and i_r at the middle node. The N_oi and B_ISQ terms are run at z = +1 and -1 one device at a time and added in quadrature. The long device gets Eq. 6 through the same injection and, as a second figure, evaluated directly at its own i_f and i_r.

Method c's devices take N_oi of the W/L geometry, the long device too, because Eq. 6 carries the area law in its 1/(W L). The weak-inversion fit fixes only N_oi / N*^2, so the long device also keeps N* of the W/L device. With its own N* instead, method c's weak-inversion ratio would move by the ratio of the two N* values, which the constants table gives. The device whose drain is the pair's drain, and the long device, take the ACM parameters of the region under test, and the lower device of the pair takes the linear-region parameters, because its drain is the middle node and never sees the 1.8 V drain. B_ISQ is the fitted value of the device type.

A method is consistent at a point when its pair over long-device ratio lies within 1 % of 1. It follows the kit Monte Carlo at a point when both its pair and its long-device sigma lie inside the kit's 95 % intervals. BSIM's short-channel terms see two short devices in the pair and one long device, so the kit's nominal currents of the two circuits differ, and their ratio is given beside the sigma ratios so that a model's inconsistency is not confused with it. The kit's own delvto draw does not follow the area law for the nfet, whose width and length factors are listed with the draws. The last column of the summary is the lower device's i_f over the long device's, both from Eq. 1 with their own parameters at the same gate voltage. ACM parameters that describe one channel in both geometries give 1 there, and where they do not, method c's two circuits are not biased alike in the model's own terms.

## Summary

| device type | circuits | region | points | kit sigma ratio | kit nominal current ratio | method b ratio | b consistent | b follows the kit | method c ratio | method c ratio against Eq. 6 | c consistent | c follows the kit | lower i_f over long i_f |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 7 | 1.402 to 2.158 | 0.098 to 0.733 | 1.020 to 1.608 | 0 of 7 | 0 of 7 | 0.998 to 1.746 | 0.998 to 1.746 | 3 of 7 | 0 of 7 | 0.117 to 0.589 |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 7 | 1.582 to 2.040 | 0.080 to 0.625 | 1.254 to 1.618 | 0 of 7 | 0 of 7 | 1.211 to 1.794 | 1.211 to 1.794 | 0 of 7 | 0 of 7 | 0.0696 to 0.521 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | linear | 7 | 0.481 to 0.705 | 1.397 to 215.701 | 0.476 to 0.700 | 0 of 7 | 7 of 7 | 0.992 to 2.395 | 0.992 to 2.395 | 4 of 7 | 0 of 7 | 0.179 to 30.6 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 8 | 0.547 to 1.114 | 1.125 to 1150.035 | 0.527 to 1.074 | 0 of 8 | 8 of 8 | 1.286 to 3.740 | 1.286 to 3.740 | 0 of 8 | 0 of 8 | 0.0398 to 4.8 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | linear | 7 | 1.022 to 1.113 | 0.524 to 0.924 | 1.019 to 1.112 | 0 of 7 | 0 of 7 | 1.000 to 1.057 | 1.000 to 1.057 | 4 of 7 | 2 of 7 | 0.581 to 0.986 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | saturation | 7 | 0.998 to 1.163 | 0.484 to 0.819 | 0.996 to 1.168 | 1 of 7 | 0 of 7 | 1.008 to 1.025 | 1.008 to 1.025 | 4 of 7 | 2 of 7 | 0.798 to 1.04 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | linear | 7 | 1.008 to 1.177 | 0.986 to 1.492 | 0.895 to 1.045 | 0 of 7 | 7 of 7 | 0.317 to 1.000 | 0.317 to 1.000 | 2 of 7 | 0 of 7 | 0.264 to 20.8 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | saturation | 7 | 1.002 to 1.204 | 0.998 to 1.716 | 0.886 to 1.066 | 0 of 7 | 7 of 7 | 0.301 to 0.999 | 0.301 to 0.999 | 2 of 7 | 0 of 7 | 1.06 to 51.3 |

Method b is consistent at 1 of 57 points: nfet_01v8 5/1 pair against 5/2, saturation, at level 1.
Method b follows the kit Monte Carlo at 29 of 57 points: pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 1/0.15 pair against 1/0.3, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100, 1000; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100.

Method c is consistent at 19 of 57 points: nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, at level 0.0001, 0.001, 0.01; pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001, 0.001, 0.01, 0.1; nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 100; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001.
Method c follows the kit Monte Carlo at 4 of 57 points: nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001.

At nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, method b departs furthest from consistency at level 10 (ratio 1.608) and method c at level 10 (ratio 1.746).
At nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, method b departs furthest from consistency at level 10 (ratio 1.618) and method c at level 10 (ratio 1.794).
At pfet_01v8 1/0.15 pair against 1/0.3, linear, method b departs furthest from consistency at level 0.001 (ratio 0.476) and method c at level 100 (ratio 2.395).
At pfet_01v8 1/0.15 pair against 1/0.3, saturation, method b departs furthest from consistency at level 100 (ratio 0.527) and method c at level 1000 (ratio 3.740).
At nfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from consistency at level 10 (ratio 1.112) and method c at level 1 (ratio 1.057).
At nfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from consistency at level 100 (ratio 1.168) and method c at level 100 (ratio 1.025).
At pfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from consistency at level 1 (ratio 0.895) and method c at level 1 (ratio 0.317).
At pfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from consistency at level 1 (ratio 0.886) and method c at level 1 (ratio 0.301).

![pair over long device against inversion level](series.png)

The shaded band is the 1 % consistency limit, on a log scale of the ratio. Solid lines are the linear region and dashed lines saturation.

## Weak-inversion hand check

A pair of Eq. 5a devices adds each device's sigma through a sensitivity of one half, so sigma_pair^2 = 2 (1/2)^2 (N_oi/N*^2 + B_ISQ^2)/(W L), which is the long device's (N_oi/N*^2 + B_ISQ^2)/(2 W L). Method c's pair at the lowest reachable linear-region level is held to it here, with N* of the W/L device. Eq. 5a holds only where the devices' i_f is well below one, which the third column shows.

| circuits | target level | larger i_f of the two devices | hand (%) | method c pair (%) | method c over hand |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | 0.0001 | 1.42e-05 | 61.43 | 61.32 | 0.998 |
| pfet_01v8 1/0.15 pair against 1/0.3 | 0.0001 | 0.00306 | 15.16 | 15.14 | 0.999 |
| nfet_01v8 5/1 pair against 5/2 | 0.0001 | 5.81e-05 | 3.08 | 3.08 | 1.000 |
| pfet_01v8 5/1 pair against 5/2 | 0.0001 | 2.64e-05 | 4.78 | 4.76 | 0.997 |

## Parameters

ACM parameters of each geometry, extracted from its own nominal sweeps in each region as the device stage does. The kit's pfet shows two humps of gm/I_D below moderate inversion and the extraction takes the last local maximum, so two pfet geometries, or two regions of one, can take their slope factor from different humps (n near 1.4 against n above 2).

| geometry | role | linear V_T0 (V) | linear n | linear I_S (A) | saturation V_T0 (V) | saturation n | saturation I_S (A) | N* (m^-2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | W/L | 0.7533 | 1.500 | 4.873e-07 | 0.6851 | 1.500 | 7.959e-07 | 2.0029e+15 |
| nfet_01v8 0.65x0.3 | W/2L | 0.6650 | 1.454 | 2.531e-07 | 0.6449 | 1.454 | 3.745e-07 | 1.9409e+15 |
| pfet_01v8 1x0.15 | W/L | 0.8189 | 2.561 | 3.970e-07 | 0.6571 | 2.561 | 1.227e-06 | 3.3529e+15 |
| pfet_01v8 1x0.3 | W/2L | 0.7009 | 1.337 | 8.360e-09 | 0.5791 | 1.337 | 1.479e-09 | 1.7497e+15 |
| nfet_01v8 5x1 | W/L | 0.6225 | 1.413 | 7.558e-07 | 0.6260 | 1.413 | 1.071e-06 | 1.8860e+15 |
| nfet_01v8 5x2 | W/2L | 0.6115 | 1.444 | 4.463e-07 | 0.6230 | 1.444 | 7.515e-07 | 1.9275e+15 |
| pfet_01v8 5x1 | W/L | 0.9002 | 1.304 | 3.558e-08 | 0.8035 | 1.304 | 5.369e-09 | 1.7069e+15 |
| pfet_01v8 5x2 | W/2L | 1.1074 | 2.203 | 2.306e-07 | 1.1539 | 2.203 | 6.150e-07 | 2.8836e+15 |

Fitted constants. sigma_VT is method b's. The last column is the factor by which method c's weak-inversion ratio would move if the long device took its own N*.

| W/L geometry | A_VT (mV um) | sigma_VT of W/L (mV) | sigma_VT of W/2L (mV) | N_oi (cm^-2) | 95 % interval (cm^-2) | N_oi from | B_ISQ (% um) | N* of W/2L over N* of W/L |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | 11.61 | 37.18 | 26.29 | 2.945e+13 | 2.408e+13 to 3.522e+13 | device stage | 1.345 | 0.969 |
| pfet_01v8 1x0.15 | 6.05 | 15.61 | 11.04 | 7.746e+12 | 6.176e+12 to 9.456e+12 | device stage | 0.000 | 0.522 |
| nfet_01v8 5x1 | 11.61 | 5.19 | 3.67 | 3.313e+12 | 2.650e+12 to 3.986e+12 | own weak-inversion Monte Carlo, 6 points, seed 3023 | 1.345 | 1.022 |
| pfet_01v8 5x1 | 6.05 | 2.70 | 1.91 | 6.657e+12 | 5.449e+12 to 7.892e+12 | own weak-inversion Monte Carlo, 6 points, seed 3033 | 0.000 | 1.689 |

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
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 0.2577 | 1.709e-05 | 8.36 | 62.88 (57.16 to 68.70) | 66.50 | 44.84 (40.28 to 48.78) | 42.07 | 1.402 | 2.3388e-12 | 2.3841e-11 | 0.098 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 0.3437 | 0.0001756 | 8.39 | 62.83 (57.09 to 68.70) | 66.27 | 44.23 (39.72 to 48.12) | 41.46 | 1.421 | 2.4033e-11 | 2.3685e-10 | 0.101 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 0.4298 | 0.001773 | 8.43 | 61.93 (56.24 to 67.72) | 65.02 | 42.49 (38.11 to 46.26) | 39.73 | 1.458 | 2.4268e-10 | 2.2264e-09 | 0.109 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 0.5167 | 0.01713 | 8.50 | 59.23 (53.73 to 64.78) | 61.46 | 38.51 (34.53 to 41.96) | 35.92 | 1.538 | 2.3404e-09 | 1.8424e-08 | 0.127 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 0.6102 | 0.1646 | 8.68 | 52.30 (47.35 to 57.40) | 53.05 | 30.96 (27.70 to 33.79) | 28.86 | 1.689 | 2.2116e-08 | 1.3001e-07 | 0.170 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 0.7456 | 2.493 | 9.13 | 34.75 (31.40 to 38.30) | 34.16 | 16.10 (14.32 to 17.64) | 15.33 | 2.158 | 2.7661e-07 | 8.4305e-07 | 0.328 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 1.0480 | 64.27 | 9.80 | 7.99 (7.28 to 8.71) | 7.96 | 4.41 (3.94 to 4.81) | 4.36 | 1.811 | 2.6556e-06 | 3.6229e-06 | 0.733 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | 1.9000 | not run (gate voltage 1.9000 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 0.2376 | 1.456e-05 | 70.02 | 70.46 (64.17 to 76.36) | 73.91 | 44.53 (40.00 to 48.44) | 41.79 | 1.582 | 5.4515e-12 | 6.8088e-11 | 0.080 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 0.3236 | 0.0001473 | 68.18 | 70.19 (63.95 to 76.09) | 73.17 | 43.92 (39.44 to 47.78) | 41.17 | 1.598 | 5.5178e-11 | 6.6723e-10 | 0.083 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 0.4097 | 0.001476 | 66.53 | 68.97 (62.85 to 74.78) | 71.44 | 42.25 (37.90 to 45.99) | 39.53 | 1.633 | 5.5272e-10 | 6.1940e-09 | 0.089 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 0.4965 | 0.01437 | 65.75 | 66.27 (60.37 to 71.85) | 67.88 | 38.85 (34.84 to 42.32) | 36.32 | 1.706 | 5.3805e-09 | 5.1300e-08 | 0.105 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 0.5901 | 0.1445 | 67.40 | 60.22 (54.85 to 65.35) | 60.62 | 33.91 (30.40 to 36.96) | 31.78 | 1.776 | 5.4100e-08 | 3.9393e-07 | 0.137 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 0.7254 | 2.46 | 75.93 | 45.80 (41.71 to 49.82) | 44.81 | 22.45 (20.04 to 24.55) | 21.18 | 2.040 | 9.2145e-07 | 3.9461e-06 | 0.234 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 1.0279 | 64.99 | 127.80 | 13.27 (12.07 to 14.45) | 13.23 | 7.36 (6.59 to 8.03) | 7.23 | 1.802 | 2.4338e-05 | 3.8927e-05 | 0.625 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | 1.8799 | not run (gate voltage 1.8799 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 0.3265 | 0.1012 | 8.97 | 16.29 (14.77 to 17.84) | 16.46 | 32.58 (29.69 to 35.28) | 32.97 | 0.500 | 4.5218e-10 | 2.0963e-12 | 215.701 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 0.4056 | 0.3307 | 9.04 | 14.94 (13.53 to 16.37) | 15.10 | 31.05 (28.32 to 33.64) | 31.29 | 0.481 | 1.4426e-09 | 1.9947e-11 | 72.324 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 0.4848 | 1.065 | 9.08 | 14.39 (13.03 to 15.76) | 14.55 | 27.55 (25.11 to 29.85) | 27.58 | 0.522 | 4.3363e-09 | 1.5980e-10 | 27.136 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 0.5646 | 3.767 | 9.11 | 14.08 (12.76 to 15.42) | 14.24 | 22.71 (20.70 to 24.63) | 22.67 | 0.620 | 1.2815e-08 | 9.5693e-10 | 13.392 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 0.6506 | 17.99 | 9.17 | 13.36 (12.11 to 14.62) | 13.48 | 18.95 (17.28 to 20.54) | 18.95 | 0.705 | 3.9852e-08 | 4.6625e-09 | 8.547 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 0.7750 | 201.2 | 9.39 | 9.95 (9.03 to 10.89) | 9.97 | 16.72 (15.25 to 18.12) | 16.73 | 0.595 | 1.6735e-07 | 3.3505e-08 | 4.995 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 1.0530 | 4837 | 9.79 | 3.05 (2.77 to 3.33) | 3.05 | 6.22 (5.67 to 6.76) | 6.20 | 0.490 | 8.8727e-07 | 6.3523e-07 | 1.397 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | 1.8362 | not run (gate voltage 1.8362 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 0.2047 | 0.1841 | 145.85 | 26.20 (23.90 to 28.47) | 26.35 | 28.97 (26.44 to 31.30) | 29.70 | 0.904 | 2.7225e-10 | 2.3673e-13 | 1150.035 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 0.2837 | 0.7086 | 145.31 | 22.14 (20.22 to 24.02) | 22.28 | 32.64 (29.77 to 35.34) | 33.09 | 0.678 | 1.0480e-09 | 2.1713e-12 | 482.684 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 0.3629 | 2.331 | 145.49 | 20.10 (18.37 to 21.79) | 20.28 | 31.99 (29.16 to 34.65) | 32.31 | 0.628 | 3.4479e-09 | 2.1468e-11 | 160.602 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 0.4427 | 7.251 | 146.33 | 19.48 (17.81 to 21.11) | 19.69 | 29.50 (26.90 to 31.96) | 29.62 | 0.660 | 1.0725e-08 | 1.9420e-10 | 55.226 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 0.5287 | 24.46 | 147.58 | 19.85 (18.14 to 21.50) | 20.10 | 24.65 (22.47 to 26.73) | 24.62 | 0.805 | 3.6182e-08 | 1.5663e-09 | 23.100 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 0.6531 | 153.9 | 149.60 | 21.04 (19.24 to 22.79) | 21.29 | 18.89 (17.22 to 20.47) | 18.89 | 1.114 | 2.2762e-07 | 1.6841e-08 | 13.516 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 0.9311 | 4176 | 165.43 | 8.00 (7.28 to 8.75) | 7.97 | 14.61 (13.31 to 15.84) | 14.55 | 0.547 | 6.1764e-06 | 1.2336e-06 | 5.007 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | 1.7144 | 1.552e+05 | 350.08 | 1.65 (1.50 to 1.81) | 1.65 | 2.50 (2.28 to 2.71) | 2.50 | 0.660 | 7.4213e-05 | 6.5947e-05 | 1.125 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.2070 | 8.384e-05 | 8.27 | 2.96 (2.64 to 3.24) | 2.96 | 2.89 (2.58 to 3.17) | 2.88 | 1.022 | 2.0241e-11 | 3.8620e-11 | 0.524 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.2924 | 0.0008717 | 8.30 | 2.93 (2.61 to 3.21) | 2.94 | 2.86 (2.55 to 3.13) | 2.85 | 1.024 | 2.1042e-10 | 3.7952e-10 | 0.554 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.3779 | 0.008718 | 8.35 | 2.84 (2.53 to 3.12) | 2.85 | 2.76 (2.47 to 3.02) | 2.75 | 1.029 | 2.1025e-09 | 3.5600e-09 | 0.591 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.4642 | 0.07964 | 8.48 | 2.62 (2.34 to 2.87) | 2.62 | 2.54 (2.27 to 2.78) | 2.54 | 1.029 | 1.9054e-08 | 3.0116e-08 | 0.633 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 0.5571 | 0.6746 | 8.77 | 2.13 (1.90 to 2.34) | 2.13 | 2.06 (1.84 to 2.25) | 2.05 | 1.034 | 1.5187e-07 | 2.2548e-07 | 0.674 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 0.6915 | 7.178 | 9.38 | 1.08 (0.96 to 1.18) | 1.08 | 0.97 (0.86 to 1.06) | 0.97 | 1.113 | 1.1224e-06 | 1.4457e-06 | 0.776 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.9918 | 73.17 | 9.84 | 0.29 (0.26 to 0.32) | 0.29 | 0.27 (0.24 to 0.29) | 0.27 | 1.080 | 5.0514e-06 | 5.4651e-06 | 0.924 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | 1.8379 | not run (gate voltage 1.8379 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 0.2185 | 8.03e-05 | 22.54 | 2.98 (2.67 to 3.27) | 2.99 | 2.89 (2.58 to 3.16) | 2.88 | 1.032 | 6.0340e-11 | 1.2471e-10 | 0.484 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 0.3040 | 0.0008356 | 22.82 | 2.95 (2.65 to 3.24) | 2.96 | 2.85 (2.54 to 3.12) | 2.84 | 1.036 | 6.2791e-10 | 1.2209e-09 | 0.514 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 0.3895 | 0.008344 | 23.36 | 2.86 (2.56 to 3.14) | 2.87 | 2.75 (2.45 to 3.01) | 2.74 | 1.041 | 6.2699e-09 | 1.1354e-08 | 0.552 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 0.4757 | 0.07586 | 24.57 | 2.65 (2.37 to 2.90) | 2.66 | 2.56 (2.28 to 2.80) | 2.55 | 1.036 | 5.7008e-08 | 9.5550e-08 | 0.597 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 0.5686 | 0.6392 | 27.65 | 2.26 (2.02 to 2.48) | 2.27 | 2.26 (2.02 to 2.48) | 2.26 | 0.998 | 4.8032e-07 | 7.7532e-07 | 0.620 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 0.7030 | 6.493 | 43.10 | 1.44 (1.28 to 1.58) | 1.44 | 1.35 (1.21 to 1.48) | 1.35 | 1.066 | 4.8793e-06 | 7.6030e-06 | 0.642 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.0033 | 67.47 | 113.37 | 0.54 (0.48 to 0.59) | 0.54 | 0.46 (0.41 to 0.50) | 0.46 | 1.163 | 5.0697e-05 | 6.1934e-05 | 0.819 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | 1.8495 | not run (gate voltage 1.8495 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.4903 | 8.001e-06 | 8.14 | 6.01 (5.47 to 6.52) | 6.01 | 5.61 (5.03 to 6.16) | 5.69 | 1.071 | 9.9788e-13 | 6.6872e-13 | 1.492 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.6206 | 0.000369 | 8.26 | 5.73 (5.22 to 6.22) | 5.73 | 5.20 (4.66 to 5.71) | 5.27 | 1.103 | 4.6027e-11 | 3.5664e-11 | 1.291 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.7510 | 0.01091 | 8.56 | 4.58 (4.17 to 4.97) | 4.58 | 3.89 (3.49 to 4.27) | 3.93 | 1.177 | 1.3592e-09 | 1.0022e-09 | 1.356 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.8826 | 0.1413 | 8.91 | 3.38 (3.07 to 3.66) | 3.37 | 3.06 (2.74 to 3.36) | 3.08 | 1.104 | 1.7347e-08 | 1.1963e-08 | 1.450 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 1.0243 | 1.26 | 9.22 | 2.49 (2.27 to 2.71) | 2.49 | 2.47 (2.22 to 2.71) | 2.49 | 1.008 | 1.3927e-07 | 1.1080e-07 | 1.257 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 1.2294 | 10.14 | 9.69 | 1.01 (0.92 to 1.09) | 1.01 | 0.97 (0.87 to 1.06) | 0.97 | 1.043 | 7.4359e-07 | 7.0849e-07 | 1.050 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 1.6876 | 61.65 | 9.91 | 0.33 (0.30 to 0.36) | 0.33 | 0.31 (0.28 to 0.34) | 0.31 | 1.074 | 2.3610e-06 | 2.3939e-06 | 0.986 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | 2.9784 | not run (gate voltage 2.9784 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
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
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 71.74 | 70.37 | 1.020 | no | no, no | 61.32 | 61.43 | 61.43 | 0.998 | 0.998 | yes | yes, no | 0.142 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 71.64 | 69.37 | 1.033 | no | no, no | 61.42 | 61.41 | 61.41 | 1.000 | 1.000 | yes | yes, no | 0.132 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 70.63 | 66.56 | 1.061 | no | no, no | 61.40 | 61.21 | 61.21 | 1.003 | 1.003 | yes | yes, no | 0.123 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 67.61 | 60.18 | 1.123 | no | no, no | 61.17 | 59.31 | 59.31 | 1.031 | 1.031 | no | yes, no | 0.117 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 59.79 | 48.14 | 1.242 | no | no, no | 58.76 | 46.56 | 46.56 | 1.262 | 1.262 | no | no, no | 0.129 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 39.92 | 24.83 | 1.608 | no | no, no | 35.50 | 20.34 | 20.34 | 1.746 | 1.746 | no | yes, no | 0.262 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 9.43 | 6.87 | 1.374 | no | no, no | 8.84 | 7.02 | 7.02 | 1.258 | 1.258 | no | no, no | 0.589 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | not run (gate voltage 1.9000 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 87.60 | 69.88 | 1.254 | no | no, no | 75.36 | 61.43 | 61.43 | 1.227 | 1.227 | no | yes, no | 0.0843 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 87.29 | 68.88 | 1.267 | no | no, no | 75.28 | 61.42 | 61.42 | 1.226 | 1.226 | no | yes, no | 0.0785 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 85.79 | 66.19 | 1.296 | no | no, no | 74.90 | 61.28 | 61.28 | 1.222 | 1.222 | no | no, no | 0.0732 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 82.38 | 60.77 | 1.356 | no | no, no | 74.43 | 59.98 | 59.98 | 1.241 | 1.241 | no | no, no | 0.0696 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 74.67 | 52.97 | 1.410 | no | no, no | 72.87 | 51.17 | 51.17 | 1.424 | 1.424 | no | no, no | 0.0774 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 56.32 | 34.81 | 1.618 | no | no, no | 54.18 | 30.20 | 30.20 | 1.794 | 1.794 | no | no, no | 0.18 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 15.68 | 11.47 | 1.367 | no | no, no | 16.38 | 13.53 | 13.53 | 1.211 | 1.211 | no | no, no | 0.521 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | not run (gate voltage 1.8799 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 15.72 | 31.84 | 0.494 | no | yes, yes | 15.14 | 15.15 | 15.15 | 0.999 | 0.999 | yes | yes, no | 30.6 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 14.43 | 30.34 | 0.476 | no | yes, yes | 15.10 | 15.15 | 15.15 | 0.997 | 0.997 | yes | yes, no | 10.2 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 13.91 | 26.90 | 0.517 | no | yes, yes | 14.98 | 15.10 | 15.10 | 0.992 | 0.992 | yes | yes, no | 3.36 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 13.62 | 22.16 | 0.615 | no | yes, yes | 14.59 | 14.63 | 14.63 | 0.997 | 0.997 | yes | yes, no | 1.11 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 12.95 | 18.50 | 0.700 | no | yes, yes | 13.41 | 11.48 | 11.48 | 1.168 | 1.168 | no | yes, no | 0.384 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 9.69 | 16.34 | 0.593 | no | yes, yes | 9.77 | 4.97 | 4.97 | 1.966 | 1.966 | no | yes, no | 0.188 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 2.98 | 6.06 | 0.491 | no | yes, yes | 3.74 | 1.56 | 1.56 | 2.395 | 2.395 | no | no, no | 0.179 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | not run (gate voltage 1.8362 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 24.69 | 28.44 | 0.868 | no | yes, yes | 19.49 | 15.15 | 15.15 | 1.286 | 1.286 | no | no, no | 4.8 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 20.84 | 31.92 | 0.653 | no | yes, yes | 19.49 | 15.15 | 15.15 | 1.286 | 1.286 | no | no, no | 1.6 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 18.90 | 31.26 | 0.605 | no | yes, yes | 19.48 | 15.12 | 15.12 | 1.288 | 1.288 | no | yes, no | 0.531 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 18.31 | 28.82 | 0.635 | no | yes, yes | 19.42 | 14.80 | 14.80 | 1.312 | 1.312 | no | yes, no | 0.178 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 18.64 | 24.06 | 0.775 | no | yes, yes | 19.19 | 12.62 | 12.62 | 1.521 | 1.521 | no | yes, no | 0.065 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 19.80 | 18.43 | 1.074 | no | yes, yes | 17.86 | 7.42 | 7.42 | 2.406 | 2.406 | no | no, no | 0.0398 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 7.51 | 14.26 | 0.527 | no | yes, yes | 9.63 | 3.26 | 3.26 | 2.959 | 2.959 | no | no, no | 0.0805 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | 1.64 | 2.44 | 0.672 | no | yes, yes | 4.71 | 1.26 | 1.26 | 3.740 | 3.740 | no | no, no | 0.171 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 10.06 | 9.88 | 1.019 | no | no, no | 3.08 | 3.08 | 3.08 | 1.000 | 1.000 | yes | yes, yes | 0.581 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 9.97 | 9.76 | 1.021 | no | no, no | 3.08 | 3.08 | 3.08 | 1.000 | 1.000 | yes | yes, yes | 0.611 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 9.67 | 9.43 | 1.026 | no | no, no | 3.07 | 3.07 | 3.07 | 1.001 | 1.001 | yes | yes, no | 0.643 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 8.91 | 8.68 | 1.027 | no | no, no | 3.01 | 2.98 | 2.98 | 1.011 | 1.011 | no | no, no | 0.682 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 7.25 | 7.03 | 1.032 | no | no, no | 2.49 | 2.35 | 2.35 | 1.057 | 1.057 | no | no, no | 0.753 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 3.67 | 3.30 | 1.112 | no | no, no | 1.14 | 1.09 | 1.09 | 1.050 | 1.050 | no | yes, no | 0.886 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.99 | 0.92 | 1.077 | no | no, no | 0.53 | 0.53 | 0.53 | 1.003 | 1.003 | yes | no, no | 0.986 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 1.8379 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 10.15 | 9.87 | 1.028 | no | no, no | 3.10 | 3.08 | 3.08 | 1.008 | 1.008 | yes | yes, yes | 0.798 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 10.04 | 9.73 | 1.032 | no | no, no | 3.10 | 3.08 | 3.08 | 1.008 | 1.008 | yes | yes, yes | 0.839 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 9.73 | 9.38 | 1.037 | no | no, no | 3.10 | 3.07 | 3.07 | 1.008 | 1.008 | yes | yes, no | 0.883 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 9.02 | 8.73 | 1.033 | no | no, no | 3.04 | 3.01 | 3.01 | 1.009 | 1.009 | yes | no, no | 0.931 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 7.70 | 7.73 | 0.996 | yes | no, no | 2.61 | 2.58 | 2.58 | 1.014 | 1.014 | no | no, no | 0.985 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 4.93 | 4.61 | 1.068 | no | no, no | 1.57 | 1.55 | 1.55 | 1.012 | 1.012 | no | yes, no | 1.03 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.84 | 1.57 | 1.168 | no | no, no | 0.80 | 0.78 | 0.78 | 1.025 | 1.025 | no | no, no | 1.04 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 1.8495 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 5.71 | 5.99 | 0.953 | no | yes, yes | 4.76 | 4.78 | 4.78 | 0.997 | 0.997 | yes | no, no | 0.264 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 5.45 | 5.56 | 0.980 | no | yes, yes | 4.78 | 4.78 | 4.78 | 1.000 | 1.000 | yes | no, yes | 1.29 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 4.35 | 4.16 | 1.045 | no | yes, yes | 4.68 | 4.76 | 4.76 | 0.982 | 0.982 | no | yes, no | 6.23 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 3.21 | 3.27 | 0.981 | no | yes, yes | 2.98 | 4.61 | 4.61 | 0.645 | 0.645 | no | no, no | 20.8 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 2.37 | 2.65 | 0.895 | no | yes, yes | 1.15 | 3.62 | 3.62 | 0.317 | 0.317 | no | no, no | 18.9 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 0.96 | 1.04 | 0.926 | no | yes, yes | 0.51 | 1.57 | 1.57 | 0.327 | 0.327 | no | no, no | 9.25 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.31 | 0.33 | 0.956 | no | yes, yes | 0.22 | 0.49 | 0.49 | 0.440 | 0.440 | no | no, no | 5.03 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 2.9784 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 5.69 | 5.93 | 0.959 | no | yes, yes | 4.77 | 4.78 | 4.78 | 0.999 | 0.999 | yes | no, no | 1.06 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 5.22 | 5.14 | 1.015 | no | yes, yes | 4.75 | 4.78 | 4.78 | 0.994 | 0.994 | yes | no, yes | 5.18 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 3.99 | 3.75 | 1.066 | no | yes, yes | 4.09 | 4.77 | 4.77 | 0.858 | 0.858 | no | yes, no | 24 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 3.25 | 3.39 | 0.961 | no | yes, yes | 2.17 | 4.67 | 4.67 | 0.466 | 0.466 | no | no, no | 51.3 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1 | 2.67 | 3.02 | 0.886 | no | yes, yes | 1.20 | 3.98 | 3.98 | 0.301 | 0.301 | no | no, no | 30.1 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 10 | 1.42 | 1.45 | 0.981 | no | yes, yes | 0.74 | 2.34 | 2.34 | 0.316 | 0.316 | no | no, no | 11.8 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 100 | 0.57 | 0.56 | 1.018 | no | yes, yes | 0.44 | 1.03 | 1.03 | 0.426 | 0.426 | no | no, no | 5.64 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 3.0250 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

## Devices of method c

Each device's i_f and i_r follow from the nominal middle-node voltage with the ACM parameters named in the fifth column, and s is Eq. 6's relative sigma of each term. The sensitivity is the device's share of the pair's sigma of ln I_D over its own s, which is one half for two equal devices that obey the ACM model. The last column is method b's share over sigma_VT, d ln I_D / d V_T in 1/mV.

| circuits | region | target level | device | parameters | i_f | i_r | s of N_oi (%) | s of B_ISQ (%) | sensitivity, N_oi | sensitivity, B_ISQ | method b, d ln I_D / d V_T (1/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | upper | linear | 1.026e-05 | 6.52e-06 | 86.77 | 4.31 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | lower | linear | 1.42e-05 | 1.026e-05 | 86.77 | 4.31 | 0.499 | 0.500 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 61.35 | 3.05 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | upper | linear | 9.542e-05 | 6.073e-05 | 86.77 | 4.31 | 0.499 | 0.498 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | lower | linear | 0.0001323 | 9.542e-05 | 86.76 | 4.31 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 61.33 | 3.05 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | upper | linear | 0.000889 | 0.0005666 | 86.74 | 4.31 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | lower | linear | 0.001234 | 0.000889 | 86.72 | 4.31 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 61.13 | 3.05 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | upper | linear | 0.008418 | 0.005385 | 86.47 | 4.31 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | lower | linear | 0.01171 | 0.008418 | 86.34 | 4.31 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 59.23 | 3.05 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | linear | 1 | upper | linear | 0.09267 | 0.06012 | 83.64 | 4.31 | 0.499 | 0.500 | -0.011 |
| nfet_01v8 0.65/0.15 | linear | 1 | lower | linear | 0.1288 | 0.09267 | 82.33 | 4.31 | 0.501 | 0.500 | -0.011 |
| nfet_01v8 0.65/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 46.46 | 3.05 | 1.000 | 1.000 | -0.018 |
| nfet_01v8 0.65/0.15 | linear | 10 | upper | linear | 2.037 | 1.481 | 52.33 | 4.31 | 0.499 | 0.500 | -0.008 |
| nfet_01v8 0.65/0.15 | linear | 10 | lower | linear | 2.62 | 2.037 | 47.62 | 4.31 | 0.501 | 0.500 | -0.007 |
| nfet_01v8 0.65/0.15 | linear | 10 | long | linear | 10 | 6.806 | 20.11 | 3.05 | 1.000 | 1.000 | -0.009 |
| nfet_01v8 0.65/0.15 | linear | 100 | upper | linear | 53.86 | 48.91 | 11.99 | 4.31 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | lower | linear | 58.87 | 53.86 | 11.46 | 4.31 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | long | linear | 100 | 86.45 | 6.33 | 3.05 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | upper | saturation | 3.237e-06 | 1.851e-35 | 86.77 | 4.31 | 0.140 | 0.131 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | lower | linear | 8.428e-06 | 5.523e-07 | 86.77 | 4.31 | 0.856 | 0.865 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 61.35 | 3.05 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | upper | saturation | 3.239e-05 | 1.724e-34 | 86.77 | 4.31 | 0.145 | 0.135 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | lower | linear | 7.849e-05 | 5.526e-06 | 86.77 | 4.31 | 0.854 | 0.864 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 61.34 | 3.05 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | upper | saturation | 0.0003222 | 1.609e-33 | 86.76 | 4.31 | 0.150 | 0.140 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | lower | linear | 0.0007324 | 5.497e-05 | 86.75 | 4.31 | 0.849 | 0.860 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.756e-33 | 61.20 | 3.05 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | upper | saturation | 0.003159 | 1.531e-32 | 86.70 | 4.31 | 0.155 | 0.143 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | lower | linear | 0.006957 | 0.0005392 | 86.61 | 4.31 | 0.844 | 0.856 | -0.022 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 59.90 | 3.05 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 1 | upper | saturation | 0.03327 | 1.732e-31 | 86.06 | 4.31 | 0.157 | 0.145 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 1 | lower | linear | 0.07738 | 0.005715 | 85.04 | 4.31 | 0.841 | 0.854 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 51.08 | 3.05 | 1.000 | 1.000 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 10 | upper | saturation | 0.6874 | 5.804e-30 | 75.70 | 4.31 | 0.168 | 0.163 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 10 | lower | linear | 1.801 | 0.1331 | 63.91 | 4.31 | 0.822 | 0.836 | -0.015 |
| nfet_01v8 0.65/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 30.04 | 3.05 | 1.000 | 1.000 | -0.013 |
| nfet_01v8 0.65/0.15 | saturation | 100 | upper | saturation | 20.43 | 1.482e-26 | 33.61 | 4.31 | 0.350 | 0.350 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | lower | linear | 52.08 | 9.967 | 16.79 | 4.31 | 0.653 | 0.650 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 13.18 | 3.05 | 1.000 | 1.000 | -0.004 |
| pfet_01v8 1/0.15 | linear | 0.0001 | upper | linear | 0.002159 | 0.001405 | 21.41 | 0.00 | 0.501 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | lower | linear | 0.003059 | 0.002159 | 21.40 | 0.00 | 0.499 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 15.15 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 1/0.15 | linear | 0.001 | upper | linear | 0.007149 | 0.004669 | 21.37 | 0.00 | 0.502 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.001 | lower | linear | 0.01016 | 0.007149 | 21.34 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 15.15 | 0.00 | 1.000 | none, s below 0.0001 % | 0.027 |
| pfet_01v8 1/0.15 | linear | 0.01 | upper | linear | 0.02367 | 0.0155 | 21.23 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | lower | linear | 0.03362 | 0.02367 | 21.13 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 15.10 | 0.00 | 1.000 | none, s below 0.0001 % | 0.024 |
| pfet_01v8 1/0.15 | linear | 0.1 | upper | linear | 0.07845 | 0.05169 | 20.77 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | lower | linear | 0.111 | 0.07845 | 20.49 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 14.63 | 0.00 | 1.000 | none, s below 0.0001 % | 0.020 |
| pfet_01v8 1/0.15 | linear | 1 | upper | linear | 0.2757 | 0.1848 | 19.33 | 0.00 | 0.501 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 1 | lower | linear | 0.3842 | 0.2757 | 18.59 | 0.00 | 0.499 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 11.48 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 1/0.15 | linear | 10 | upper | linear | 1.42 | 1.018 | 14.41 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 10 | lower | linear | 1.876 | 1.42 | 13.19 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 10 | long | linear | 10 | 6.806 | 4.97 | 0.00 | 1.000 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 1/0.15 | linear | 100 | upper | linear | 15.47 | 13.16 | 5.48 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | lower | linear | 17.92 | 15.47 | 5.10 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | long | linear | 100 | 86.45 | 1.56 | 0.00 | 1.000 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | upper | saturation | 1.924e-05 | 2.105e-33 | 21.43 | 0.00 | 0.094 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | lower | linear | 0.0004804 | 1.645e-06 | 21.43 | 0.00 | 0.904 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 15.15 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 1/0.15 | saturation | 0.001 | upper | saturation | 6.532e-05 | 7e-33 | 21.43 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.001 | lower | linear | 0.001597 | 5.587e-06 | 21.42 | 0.00 | 0.905 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 15.15 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 1/0.15 | saturation | 0.01 | upper | saturation | 0.000216 | 2.33e-32 | 21.43 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.01 | lower | linear | 0.005312 | 1.847e-05 | 21.40 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 15.12 | 0.00 | 1.000 | none, s below 0.0001 % | 0.028 |
| pfet_01v8 1/0.15 | saturation | 0.1 | upper | saturation | 0.0007032 | 7.839e-32 | 21.43 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.1 | lower | linear | 0.01782 | 6.016e-05 | 21.34 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 14.80 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 1/0.15 | saturation | 1 | upper | saturation | 0.002473 | 2.896e-31 | 21.42 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1 | lower | linear | 0.06504 | 0.0002116 | 21.09 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 12.62 | 0.00 | 1.000 | none, s below 0.0001 % | 0.022 |
| pfet_01v8 1/0.15 | saturation | 10 | upper | saturation | 0.0151 | 1.919e-30 | 21.35 | 0.00 | 0.098 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 10 | lower | linear | 0.3982 | 0.001296 | 19.66 | 0.00 | 0.902 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 7.42 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 1/0.15 | saturation | 100 | upper | saturation | 0.4973 | 1.311e-28 | 19.31 | 0.00 | 0.226 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 100 | lower | linear | 8.051 | 0.04729 | 11.13 | 0.00 | 0.772 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 3.26 | 0.00 | 1.000 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 1000 | upper | saturation | 11.37 | 1.935e-23 | 10.08 | 0.00 | 0.430 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1000 | lower | linear | 171 | 2.965 | 3.21 | 0.00 | 0.577 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1000 | long | saturation | 1000 | 4.647e-16 | 1.26 | 0.00 | 1.000 | none, s below 0.0001 % | 0.002 |
| nfet_01v8 5/1 | linear | 0.0001 | upper | linear | 4.21e-05 | 2.667e-05 | 4.32 | 0.60 | 0.500 | 0.500 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | lower | linear | 5.808e-05 | 4.21e-05 | 4.32 | 0.60 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 3.05 | 0.43 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.0004424 | 0.0002806 | 4.32 | 0.60 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.0006111 | 0.0004424 | 4.32 | 0.60 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 3.05 | 0.43 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.00465 | 0.002956 | 4.31 | 0.60 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.006434 | 0.00465 | 4.30 | 0.60 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 3.04 | 0.43 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | linear | 0.1 | upper | linear | 0.04924 | 0.03159 | 4.23 | 0.60 | 0.501 | 0.501 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | lower | linear | 0.06819 | 0.04924 | 4.20 | 0.60 | 0.499 | 0.499 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 2.95 | 0.43 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | linear | 1 | upper | linear | 0.5585 | 0.376 | 3.57 | 0.60 | 0.501 | 0.501 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | lower | linear | 0.7532 | 0.5585 | 3.36 | 0.60 | 0.499 | 0.499 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 2.31 | 0.43 | 1.000 | 1.000 | -0.019 |
| nfet_01v8 5/1 | linear | 10 | upper | linear | 7.387 | 5.93 | 1.56 | 0.60 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | lower | linear | 8.86 | 7.387 | 1.43 | 0.60 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 1.00 | 0.43 | 1.000 | 1.000 | -0.009 |
| nfet_01v8 5/1 | linear | 100 | upper | linear | 91.86 | 85.17 | 0.46 | 0.60 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | lower | linear | 98.6 | 91.86 | 0.44 | 0.60 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.31 | 0.43 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 3.012e-05 | 2.714e-35 | 4.32 | 0.60 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 7.976e-05 | 3.317e-05 | 4.32 | 0.60 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 3.05 | 0.43 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.0003135 | 2.856e-34 | 4.32 | 0.60 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.0008391 | 0.0003453 | 4.32 | 0.60 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 3.05 | 0.43 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 0.003235 | 3.011e-33 | 4.31 | 0.60 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.00883 | 0.003562 | 4.30 | 0.60 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 3.04 | 0.43 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 0.03296 | 3.24e-32 | 4.28 | 0.60 | 0.440 | 0.440 | -0.011 |
| nfet_01v8 5/1 | saturation | 0.1 | lower | linear | 0.09307 | 0.03627 | 4.18 | 0.60 | 0.559 | 0.559 | -0.013 |
| nfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 2.98 | 0.43 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | saturation | 1 | upper | saturation | 0.3502 | 4.188e-31 | 4.00 | 0.60 | 0.461 | 0.461 | -0.010 |
| nfet_01v8 5/1 | saturation | 1 | lower | linear | 0.9849 | 0.3828 | 3.34 | 0.60 | 0.539 | 0.539 | -0.011 |
| nfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 2.54 | 0.43 | 1.000 | 1.000 | -0.021 |
| nfet_01v8 5/1 | saturation | 10 | upper | saturation | 3.991 | 1.7e-29 | 2.74 | 0.60 | 0.464 | 0.464 | -0.008 |
| nfet_01v8 5/1 | saturation | 10 | lower | linear | 10.29 | 4.234 | 1.54 | 0.60 | 0.536 | 0.536 | -0.005 |
| nfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 1.49 | 0.43 | 1.000 | 1.000 | -0.013 |
| nfet_01v8 5/1 | saturation | 100 | upper | saturation | 38.86 | 6.667e-26 | 1.33 | 0.60 | 0.465 | 0.465 | -0.003 |
| nfet_01v8 5/1 | saturation | 100 | lower | linear | 104.4 | 39.89 | 0.52 | 0.60 | 0.535 | 0.535 | -0.002 |
| nfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 0.66 | 0.43 | 1.000 | 1.000 | -0.004 |
| pfet_01v8 5/1 | linear | 0.0001 | upper | linear | 1.92e-05 | 1.21e-05 | 6.76 | 0.00 | 0.499 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | lower | linear | 2.635e-05 | 1.92e-05 | 6.76 | 0.00 | 0.498 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 4.78 | 0.00 | 1.000 | none, s below 0.0001 % | 0.031 |
| pfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.000935 | 0.000592 | 6.76 | 0.00 | 0.498 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.001289 | 0.000935 | 6.76 | 0.00 | 0.502 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 4.78 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.04487 | 0.02886 | 6.64 | 0.00 | 0.500 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.06234 | 0.04487 | 6.59 | 0.00 | 0.500 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 4.76 | 0.00 | 1.000 | none, s below 0.0001 % | 0.022 |
| pfet_01v8 5/1 | linear | 0.1 | upper | linear | 1.607 | 1.144 | 4.39 | 0.00 | 0.502 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | linear | 0.1 | lower | linear | 2.081 | 1.607 | 4.01 | 0.00 | 0.498 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 4.61 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 5/1 | linear | 1 | upper | linear | 16.53 | 13.99 | 1.68 | 0.00 | 0.500 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 5/1 | linear | 1 | lower | linear | 18.92 | 16.53 | 1.56 | 0.00 | 0.500 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 3.62 | 0.00 | 1.000 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 10 | upper | linear | 86.05 | 79.51 | 0.74 | 0.00 | 0.500 | none, s below 0.0001 % | 0.003 |
| pfet_01v8 5/1 | linear | 10 | lower | linear | 92.46 | 86.05 | 0.71 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 1.57 | 0.00 | 1.000 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | linear | 100 | upper | linear | 486.1 | 469.7 | 0.31 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | linear | 100 | lower | linear | 502.5 | 486.1 | 0.30 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.49 | 0.00 | 1.000 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 0.0009199 | 7.108e-34 | 6.76 | 0.00 | 0.502 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 0.0001059 | 5.137e-05 | 6.76 | 0.00 | 0.497 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 4.78 | 0.00 | 1.000 | none, s below 0.0001 % | 0.031 |
| pfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.04292 | 3.478e-32 | 6.69 | 0.00 | 0.506 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.005175 | 0.00242 | 6.75 | 0.00 | 0.494 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 4.78 | 0.00 | 1.000 | none, s below 0.0001 % | 0.027 |
| pfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 1.399 | 1.708e-30 | 5.35 | 0.00 | 0.521 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.24 | 0.1035 | 6.25 | 0.00 | 0.479 | none, s below 0.0001 % | 0.010 |
| pfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 4.77 | 0.00 | 1.000 | none, s below 0.0001 % | 0.020 |
| pfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 12.87 | 8.673e-29 | 3.06 | 0.00 | 0.535 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | saturation | 0.1 | lower | linear | 5.132 | 2.695 | 3.08 | 0.00 | 0.465 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 4.67 | 0.00 | 1.000 | none, s below 0.0001 % | 0.018 |
| pfet_01v8 5/1 | saturation | 1 | upper | saturation | 45.08 | 5.96e-27 | 1.97 | 0.00 | 0.504 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 1 | lower | linear | 30.08 | 18.6 | 1.35 | 0.00 | 0.496 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 3.98 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 5/1 | saturation | 10 | upper | saturation | 116.6 | 2.717e-24 | 1.37 | 0.00 | 0.464 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 10 | lower | linear | 118.3 | 67.29 | 0.71 | 0.00 | 0.536 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 2.34 | 0.00 | 1.000 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 100 | upper | saturation | 373.6 | 2.367e-18 | 0.85 | 0.00 | 0.470 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 100 | lower | linear | 564 | 275.6 | 0.34 | 0.00 | 0.530 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 1.03 | 0.00 | 1.000 | none, s below 0.0001 % | 0.003 |

## Points not run

- nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, target level 1000: gate voltage 1.9000 V lies above the 1.8 V supply
- nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, target level 1000: gate voltage 1.8799 V lies above the 1.8 V supply
- pfet_01v8 1/0.15 pair against 1/0.3, linear, target level 1000: gate voltage 1.8362 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 1.8379 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 1.8495 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 2.9784 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 3.0250 V lies above the 1.8 V supply
