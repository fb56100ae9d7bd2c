# Series consistency of the mismatch models

Written by `python -m odspreadbench device --out reports/device.md on commit 2c60dc7` into `reports/series.md`.

Two equal devices in series, each W/L with the middle node internal to the pair, are compared with one device of the same width at double length (W/2L). "MOSFET Mismatch Modeling: A New Approach" states in its section on the mismatch model for drain current and in its closing section that its model is consistent for the series association of devices. Each mismatch model is judged first on one ACM channel, where the two circuits differ in nothing but their topology, and then on the kit's BSIM circuits against the kit Monte Carlo.

## Models on one ACM channel

All three devices take one parameter set, the ACM parameters of the W/L device in the region under test. The long device takes half its specific current and the same N_oi and N*. The gate voltage gives the long device the target forward level by Eq. 1 with the source at 0 V, and the middle node of the pair is solved from current continuity. Eq. 6 is evaluated for each device of the pair at its own i_f and i_r and reaches the pair current through d ln I_D / d ln I_k, the derivative with respect to that device's current factor. The lumped threshold model gives each device of the pair sigma_VT = A_VT / sqrt(W L) and the long device A_VT / sqrt(2 W L), each through its own d ln I_D / d V_T on the same channel. Both derivatives are central differences of the solved pair over 1 uV and 1e-6 in ln I_k. A model is consistent at a point when its pair over long ratio lies within 0.001 of 1. Beside the sweep's levels each model is judged on a scan of eight levels a decade from i_f = 1e-4 to 1000, so that a departure between the sweep's levels is not missed.

Eq. 6 in the linear region is consistent at all 32 levels of the sweep, with ratios from 1.000000 to 1.000000. The scan holds the limit at all 228 levels, and departs furthest at i_f = 0.000562 (1.000000).
Eq. 6 in the saturation region is consistent at all 32 levels of the sweep, with ratios from 1.000000 to 1.000000. The scan holds the limit at all 228 levels, and departs furthest at i_f = 0.001 (1.000000).
The lumped threshold model in the linear region is consistent at all 32 levels of the sweep, with ratios from 1.0000 to 1.0009. The scan misses the limit at 20 of its 228 levels, from i_f = 2.37 to 7.5, and departs furthest at i_f = 4.22 (1.0012).
The lumped threshold model in the saturation region is consistent at 16 of 32 levels of the sweep, with ratios from 1.0000 to 1.0755. It misses the limit at level 1, 10, 100, 1000. The scan misses the limit at 108 of its 228 levels, from i_f = 0.562 to 1e+03, and departs furthest at i_f = 1e+03 (1.0755).

In the ACM model the lower device's drain conductance equals the upper device's source conductance, so each device reaches the pair current with a sensitivity of exactly one half, and the middle level is (i_f + i_r)/2, so the logarithms of Eq. 4a add. The lumped model's ratio depends on the levels alone. With a = sqrt(1 + i_f), m = sqrt(1 + i_m) and r = sqrt(1 + i_r), its square is (a + r)^2 / 2 (1/(a + m)^2 + 1/(m + r)^2). This is 1 where a = m = r, in weak inversion, and to first order in the linear region. In saturation it gives 1.031, 1.062 and 1.075 at i_f = 10, 100 and 1000.

Each cell below gives the range over the pairings, or one figure where they agree to the digits shown. The middle level is given over i_f.

| region | target level | i_r | middle level over i_f | sensitivity of each device | Eq. 6 ratio | lumped ratio | nominal current ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| linear | 0.0001 | 4.59e-05 | 0.7296 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| linear | 0.001 | 0.000459 | 0.7296 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| linear | 0.01 | 0.0046 | 0.7299 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| linear | 0.1 | 0.0465 | 0.7326 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| linear | 1 | 0.51 | 0.7551 | 0.500000 | 1.000000 | 1.0006 | 1.000000 |
| linear | 10 | 6.81 | 0.8403 | 0.500000 | 1.000000 | 1.0009 | 1.000000 |
| linear | 100 | 86.5 | 0.9323 | 0.500000 | 1.000000 | 1.0002 | 1.000000 |
| linear | 1000 | 953 | 0.9764 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| saturation | 0.0001 | 3.75e-35 | 0.5000 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| saturation | 0.001 | 3.75e-34 | 0.5000 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| saturation | 0.01 | 3.76e-33 | 0.5000 | 0.500000 | 1.000000 | 1.0000 | 1.000000 |
| saturation | 0.1 | 3.84e-32 | 0.5000 | 0.500000 | 1.000000 | 1.0001 | 1.000000 |
| saturation | 1 | 4.7e-31 | 0.5000 | 0.500000 | 1.000000 | 1.0036 | 1.000000 |
| saturation | 10 | 1.76e-29 | 0.5000 | 0.500000 | 1.000000 | 1.0311 | 1.000000 |
| saturation | 100 | 5.78e-26 | 0.5000 | 0.500000 | 1.000000 | 1.0619 | 1.000000 |
| saturation | 1000 | 4.65e-16 | 0.5000 | 0.500000 | 1.000000 | 1.0755 | 1.000000 |

## Kit circuits

Both circuits get the same gate and drain voltages with source and bulk at 0 V (a pfet takes negative gate and drain voltages), at |V_DS| = 20 mV and 1.8 V. The gate voltage of each target level is the one that gives the pair that forward level by Eq. 1 with the ACM parameters of the W/2L device in that region, because the W/2L device is the pair's effective device. A gate voltage above the 1.8 V supply is not run and is listed.

The kit Monte Carlo holds 1000 pairs and 1000 long devices, run in decks of 200 instances with a fixed seed each, and every level of a region is run in the same decks, so each level sees the same draws. The sigma of ln I_D carries a 95 % bootstrap interval and std/mean is given beside it. The kit ratio, pair sigma over long-device sigma, carries a 95 % bootstrap interval in which the pairs and the long devices are resampled as drawn, each set on its own.

Method b gives each device of the pair sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type fitted by the device stage to the threshold shifts extracted from the drain current, and the long device A_VT / sqrt(2 W L). Each device's share is sigma_VT times d ln I_D / d V_T, and the shares are added in quadrature. The derivative is the central difference of nominal runs with the device's delvto at plus and minus h, with h = sigma_VT / 20. The same difference over plus and minus 2 h gives the step error of the first, a third of their difference, which must stay below 0.1 % at every point. The largest step error reached is 0.0220 % (nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, level 0.1).

Method c injects beside each device a current that scales its drain current by exp(z s), where s is the relative sigma of Eq. 6 computed in the simulator from the device's own node voltages, so that each device of the pair sees its own i_f and i_r at the middle node. The N_oi and B_ISQ terms are run at z = +1 and -1 one device at a time and added in quadrature. The long device gets Eq. 6 through the same injection and, as a second figure, evaluated directly at its own i_f and i_r. Method c's devices take N_oi and N* of the W/L geometry, the long device too, because Eq. 6 carries the area law in its 1/(W L) and the weak-inversion fit fixes only N_oi / N*^2. The device whose drain is the pair's drain, and the long device, take the ACM parameters of the region under test, and the lower device of the pair takes the linear-region parameters, because its drain is the middle node and never sees the 1.8 V drain. B_ISQ is the fitted value of the device type.

A method lies inside the kit ratio at a point when its pair over long ratio falls inside the kit ratio's interval. It follows the kit Monte Carlo at a point when its pair sigma lies inside the kit pair's interval and its long-device sigma inside the kit long device's interval. BSIM's short-channel terms see two short devices in the pair and one long device, so the kit's nominal currents of the two circuits differ, and their ratio is given beside the sigma ratios. The last column of the summary is the lower device's i_f over the long device's, both from Eq. 1 with their own parameters at the same gate voltage. ACM parameters that describe one channel in both geometries give 1 there, and where they do not, method c's two circuits are not biased alike in the model's own terms.

### Summary

| device type | circuits | region | points | kit sigma ratio | kit nominal current ratio | method b ratio | b inside the kit ratio | b follows the kit | method c ratio | method c ratio against Eq. 6 | c inside the kit ratio | c follows the kit | lower i_f over long i_f |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 7 | 1.558 to 2.408 | 0.098 to 0.733 | 1.020 to 1.580 | 0 of 7 | 0 of 7 | 0.998 to 1.747 | 0.998 to 1.747 | 0 of 7 | 0 of 7 | 0.117 to 0.589 |
| nfet_01v8 | nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 7 | 1.807 to 2.357 | 0.080 to 0.625 | 1.269 to 1.649 | 0 of 7 | 0 of 7 | 1.212 to 1.798 | 1.212 to 1.798 | 0 of 7 | 0 of 7 | 0.0696 to 0.521 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | linear | 7 | 0.491 to 0.720 | 1.397 to 215.701 | 0.475 to 0.700 | 7 of 7 | 7 of 7 | 0.992 to 2.395 | 0.992 to 2.395 | 0 of 7 | 0 of 7 | 0.179 to 30.6 |
| pfet_01v8 | pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 8 | 0.543 to 1.086 | 1.125 to 1150.035 | 0.525 to 1.075 | 8 of 8 | 8 of 8 | 1.286 to 3.736 | 1.286 to 3.736 | 0 of 8 | 0 of 8 | 0.0398 to 4.8 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | linear | 7 | 1.035 to 1.129 | 0.524 to 0.924 | 1.019 to 1.111 | 7 of 7 | 0 of 7 | 1.000 to 1.058 | 1.000 to 1.058 | 5 of 7 | 2 of 7 | 0.581 to 0.986 |
| nfet_01v8 | nfet_01v8 5/1 pair against 5/2 | saturation | 7 | 1.011 to 1.191 | 0.484 to 0.819 | 0.996 to 1.168 | 7 of 7 | 0 of 7 | 1.008 to 1.027 | 1.008 to 1.027 | 5 of 7 | 1 of 7 | 0.798 to 1.04 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | linear | 7 | 0.884 to 1.033 | 0.986 to 1.492 | 0.895 to 1.045 | 7 of 7 | 7 of 7 | 0.317 to 1.000 | 0.317 to 1.000 | 3 of 7 | 0 of 7 | 0.264 to 20.8 |
| pfet_01v8 | pfet_01v8 5/1 pair against 5/2 | saturation | 7 | 0.872 to 1.052 | 0.998 to 1.716 | 0.886 to 1.066 | 7 of 7 | 7 of 7 | 0.301 to 0.999 | 0.301 to 0.999 | 2 of 7 | 0 of 7 | 1.06 to 51.3 |

Method b lies inside the kit ratio's interval at 43 of 57 points: pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 1/0.15 pair against 1/0.3, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100, 1000; nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100.
Method b follows the kit Monte Carlo at 29 of 57 points: pfet_01v8 1/0.15 pair against 1/0.3, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 1/0.15 pair against 1/0.3, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100, 1000; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1, 10, 100.

Method c lies inside the kit ratio's interval at 15 of 57 points: nfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01, 0.1, 1; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001, 0.01, 0.1, 1; pfet_01v8 5/1 pair against 5/2, linear, at level 0.0001, 0.001, 0.01; pfet_01v8 5/1 pair against 5/2, saturation, at level 0.0001, 0.001.
Method c follows the kit Monte Carlo at 3 of 57 points: nfet_01v8 5/1 pair against 5/2, linear, at level 0.001, 0.01; nfet_01v8 5/1 pair against 5/2, saturation, at level 0.01.

At nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, method b departs furthest from the kit ratio at level 1 (1.226 against 1.884) and method c at level 0.1 (1.031 against 1.713).
At nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, method b departs furthest from the kit ratio at level 100 (1.353 against 2.013) and method c at level 100 (1.212 against 2.013).
At pfet_01v8 1/0.15 pair against 1/0.3, linear, method b departs furthest from the kit ratio at level 0.0001 (0.493 against 0.510) and method c at level 100 (2.395 against 0.505).
At pfet_01v8 1/0.15 pair against 1/0.3, saturation, method b departs furthest from the kit ratio at level 100 (0.525 against 0.543) and method c at level 100 (2.960 against 0.543).
At nfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from the kit ratio at level 100 (1.077 against 1.095) and method c at level 100 (1.003 against 1.095).
At nfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from the kit ratio at level 100 (1.168 against 1.191) and method c at level 100 (1.027 against 1.191).
At pfet_01v8 5/1 pair against 5/2, linear, method b departs furthest from the kit ratio at level 10 (0.926 against 0.915) and method c at level 10 (0.327 against 0.915).
At pfet_01v8 5/1 pair against 5/2, saturation, method b departs furthest from the kit ratio at level 100 (1.018 against 1.000) and method c at level 10 (0.316 against 0.964).

![pair over long device against inversion level](series.png)

The shaded band is the kit ratio's 95 % interval, on a log scale of the ratio. Solid lines are the linear region and dashed lines saturation.

### Weak-inversion hand check

A pair of Eq. 5a devices adds each device's sigma through a sensitivity of one half, so sigma_pair^2 = 2 (1/2)^2 (N_oi/N*^2 + B_ISQ^2)/(W L), which is the long device's (N_oi/N*^2 + B_ISQ^2)/(2 W L). Method c's pair at the lowest reachable linear-region level is held to it here, with N* of the W/L device. Eq. 5a holds only where the devices' i_f is well below one, which the third column shows.

| circuits | target level | larger i_f of the two devices | hand (%) | method c pair (%) | method c over hand |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | 0.0001 | 1.42e-05 | 57.21 | 57.12 | 0.998 |
| pfet_01v8 1/0.15 pair against 1/0.3 | 0.0001 | 0.00306 | 14.64 | 14.63 | 0.999 |
| nfet_01v8 5/1 pair against 5/2 | 0.0001 | 5.81e-05 | 2.99 | 2.99 | 1.000 |
| pfet_01v8 5/1 pair against 5/2 | 0.0001 | 2.64e-05 | 4.72 | 4.70 | 0.997 |

### Parameters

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
| nfet_01v8 0.65x0.15 | 10.98 | 35.16 | 24.86 | 2.555e+13 | 2.364e+13 to 2.747e+13 | device stage | 1.173 | 0.969 |
| pfet_01v8 1x0.15 | 5.78 | 14.93 | 10.56 | 7.232e+12 | 6.736e+12 to 7.726e+12 | device stage | 0.000 | 0.522 |
| nfet_01v8 5x1 | 10.98 | 4.91 | 3.47 | 3.128e+12 | 2.879e+12 to 3.353e+12 | own weak-inversion Monte Carlo, 6 points, seed 3023 | 1.173 | 1.022 |
| pfet_01v8 5x1 | 5.78 | 2.59 | 1.83 | 6.491e+12 | 6.016e+12 to 6.967e+12 | own weak-inversion Monte Carlo, 6 points, seed 3033 | 0.000 | 1.689 |

The kit's delvto draws of the Monte Carlo against the kit expression (3.356 mV um / sqrt(W L) times the width and length factors for the nfet, 5.856 mV um / sqrt(W L) for the pfet):

| circuits | device | geometry | seed | instances | drawn sigma (mV) | kit expression (mV) | drawn over kit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | upper | nfet_01v8 0.65x0.15 | 3001000 to 3001004 | 1000 | 31.41 | 32.19 | 0.976 |
| nfet_01v8 0.65/0.15 | lower | nfet_01v8 0.65x0.15 | 3001000 to 3001004 | 1000 | 32.02 | 32.19 | 0.994 |
| nfet_01v8 0.65/0.15 | long | nfet_01v8 0.65x0.3 | 3002000 to 3002004 | 1000 | 15.28 | 15.81 | 0.966 |
| pfet_01v8 1/0.15 | upper | pfet_01v8 1x0.15 | 3011000 to 3011004 | 1000 | 14.98 | 15.12 | 0.991 |
| pfet_01v8 1/0.15 | lower | pfet_01v8 1x0.15 | 3011000 to 3011004 | 1000 | 15.10 | 15.12 | 0.998 |
| pfet_01v8 1/0.15 | long | pfet_01v8 1x0.3 | 3012000 to 3012004 | 1000 | 10.58 | 10.69 | 0.990 |
| nfet_01v8 5/1 | upper | nfet_01v8 5x1 | 3021000 to 3021004 | 1000 | 1.66 | 1.62 | 1.021 |
| nfet_01v8 5/1 | lower | nfet_01v8 5x1 | 3021000 to 3021004 | 1000 | 1.66 | 1.62 | 1.021 |
| nfet_01v8 5/1 | long | nfet_01v8 5x2 | 3022000 to 3022004 | 1000 | 1.13 | 1.11 | 1.021 |
| pfet_01v8 5/1 | upper | pfet_01v8 5x1 | 3031000 to 3031004 | 1000 | 2.59 | 2.62 | 0.990 |
| pfet_01v8 5/1 | lower | pfet_01v8 5x1 | 3031000 to 3031004 | 1000 | 2.66 | 2.62 | 1.015 |
| pfet_01v8 5/1 | long | pfet_01v8 5x2 | 3032000 to 3032004 | 1000 | 1.87 | 1.85 | 1.008 |

### Kit Monte Carlo and nominal currents

Sigma is the standard deviation of ln I_D over the instances, in percent, with its 95 % bootstrap interval. The pair's i_f is read back from its nominal current with the W/2L parameters, and V_mid is the nominal middle-node voltage (magnitude).

| circuits | region | target level | V_G (V) | pair i_f | V_mid (mV) | pair sigma (%) | pair std/mean (%) | long sigma (%) | long std/mean (%) | pair over long | pair I_D (A) | long I_D (A) | pair I_D over long I_D |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 0.2577 | 1.709e-05 | 8.36 | 63.71 (60.83 to 66.41) | 70.83 | 40.89 (39.05 to 42.65) | 41.72 | 1.558 (1.463 to 1.658) | 2.3388e-12 | 2.3841e-11 | 0.098 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 0.3437 | 0.0001756 | 8.39 | 63.70 (60.80 to 66.39) | 70.42 | 40.32 (38.50 to 42.06) | 41.03 | 1.580 (1.483 to 1.681) | 2.4033e-11 | 2.3685e-10 | 0.101 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 0.4298 | 0.001773 | 8.43 | 62.77 (59.92 to 65.40) | 68.66 | 38.71 (36.96 to 40.39) | 39.13 | 1.622 (1.522 to 1.725) | 2.4268e-10 | 2.2264e-09 | 0.109 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 0.5167 | 0.01713 | 8.50 | 59.99 (57.28 to 62.47) | 64.00 | 35.03 (33.47 to 36.54) | 35.03 | 1.713 (1.607 to 1.823) | 2.3404e-09 | 1.8424e-08 | 0.127 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 0.6102 | 0.1646 | 8.68 | 52.89 (50.51 to 55.08) | 54.05 | 28.08 (26.81 to 29.30) | 27.65 | 1.884 (1.768 to 2.006) | 2.2116e-08 | 1.3001e-07 | 0.170 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 0.7456 | 2.493 | 9.13 | 34.99 (33.37 to 36.49) | 34.05 | 14.53 (13.86 to 15.20) | 14.24 | 2.408 (2.254 to 2.571) | 2.7661e-07 | 8.4305e-07 | 0.328 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 1.0480 | 64.27 | 9.80 | 7.99 (7.62 to 8.32) | 7.92 | 4.00 (3.82 to 4.18) | 3.99 | 1.996 (1.872 to 2.126) | 2.6556e-06 | 3.6229e-06 | 0.733 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | 1.9000 | not run (gate voltage 1.9000 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 0.2376 | 1.456e-05 | 70.02 | 73.40 (69.87 to 76.60) | 79.62 | 40.61 (38.78 to 42.35) | 41.41 | 1.807 (1.694 to 1.919) | 5.4515e-12 | 6.8088e-11 | 0.080 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 0.3236 | 0.0001473 | 68.18 | 73.22 (69.65 to 76.42) | 78.85 | 40.04 (38.23 to 41.76) | 40.72 | 1.829 (1.713 to 1.942) | 5.5178e-11 | 6.6723e-10 | 0.083 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 0.4097 | 0.001476 | 66.53 | 71.98 (68.46 to 75.14) | 76.69 | 38.49 (36.76 to 40.16) | 38.92 | 1.870 (1.751 to 1.986) | 5.5272e-10 | 6.1940e-09 | 0.089 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 0.4965 | 0.01437 | 65.75 | 69.19 (65.78 to 72.24) | 71.97 | 35.36 (33.78 to 36.89) | 35.48 | 1.957 (1.831 to 2.077) | 5.3805e-09 | 5.1300e-08 | 0.105 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 0.5901 | 0.1445 | 67.40 | 62.92 (59.80 to 65.68) | 63.04 | 30.84 (29.46 to 32.17) | 30.70 | 2.041 (1.908 to 2.166) | 5.4100e-08 | 3.9393e-07 | 0.137 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 0.7254 | 2.46 | 75.93 | 47.92 (45.55 to 50.04) | 45.58 | 20.33 (19.40 to 21.23) | 19.96 | 2.357 (2.199 to 2.507) | 9.2145e-07 | 3.9461e-06 | 0.234 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 1.0279 | 64.99 | 127.80 | 13.45 (12.82 to 14.03) | 13.28 | 6.68 (6.38 to 6.98) | 6.64 | 2.013 (1.888 to 2.143) | 2.4338e-05 | 3.8927e-05 | 0.625 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | 1.8799 | not run (gate voltage 1.8799 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 0.3265 | 0.1012 | 8.97 | 15.58 (14.90 to 16.24) | 15.62 | 30.52 (29.21 to 31.82) | 31.41 | 0.510 (0.480 to 0.542) | 4.5218e-10 | 2.0963e-12 | 215.701 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 0.4056 | 0.3307 | 9.04 | 14.27 (13.65 to 14.88) | 14.33 | 29.08 (27.83 to 30.30) | 29.76 | 0.491 (0.462 to 0.521) | 1.4426e-09 | 1.9947e-11 | 72.324 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 0.4848 | 1.065 | 9.08 | 13.74 (13.15 to 14.33) | 13.81 | 25.78 (24.68 to 26.87) | 26.16 | 0.533 (0.502 to 0.566) | 4.3363e-09 | 1.5980e-10 | 27.136 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 0.5646 | 3.767 | 9.11 | 13.45 (12.87 to 14.02) | 13.51 | 21.25 (20.34 to 22.15) | 21.43 | 0.633 (0.596 to 0.672) | 1.2815e-08 | 9.5693e-10 | 13.392 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 0.6506 | 17.99 | 9.17 | 12.78 (12.23 to 13.32) | 12.82 | 17.74 (16.97 to 18.49) | 17.89 | 0.720 (0.678 to 0.765) | 3.9852e-08 | 4.6625e-09 | 8.547 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 0.7750 | 201.2 | 9.39 | 9.57 (9.15 to 9.97) | 9.54 | 15.66 (14.99 to 16.32) | 15.79 | 0.611 (0.575 to 0.649) | 1.6735e-07 | 3.3505e-08 | 4.995 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 1.0530 | 4837 | 9.79 | 2.94 (2.80 to 3.06) | 2.93 | 5.82 (5.56 to 6.06) | 5.81 | 0.505 (0.475 to 0.536) | 8.8727e-07 | 6.3523e-07 | 1.397 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | 1.8362 | not run (gate voltage 1.8362 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 0.2047 | 0.1841 | 145.85 | 24.00 (22.90 to 25.15) | 23.96 | 27.20 (26.02 to 28.38) | 28.31 | 0.882 (0.828 to 0.941) | 2.7225e-10 | 2.3673e-13 | 1150.035 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 0.2837 | 0.7086 | 145.31 | 20.26 (19.34 to 21.22) | 20.25 | 30.59 (29.27 to 31.90) | 31.54 | 0.662 (0.621 to 0.706) | 1.0480e-09 | 2.1713e-12 | 482.684 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 0.3629 | 2.331 | 145.49 | 18.37 (17.54 to 19.23) | 18.42 | 29.96 (28.68 to 31.23) | 30.77 | 0.613 (0.575 to 0.654) | 3.4479e-09 | 2.1468e-11 | 160.602 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 0.4427 | 7.251 | 146.33 | 17.79 (16.98 to 18.63) | 17.88 | 27.62 (26.42 to 28.78) | 28.14 | 0.644 (0.604 to 0.687) | 1.0725e-08 | 1.9420e-10 | 55.226 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 0.5287 | 24.46 | 147.58 | 18.11 (17.28 to 18.96) | 18.24 | 23.07 (22.08 to 24.04) | 23.30 | 0.785 (0.737 to 0.836) | 3.6182e-08 | 1.5663e-09 | 23.100 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 0.6531 | 153.9 | 149.60 | 19.21 (18.34 to 20.10) | 19.32 | 17.68 (16.92 to 18.43) | 17.84 | 1.086 (1.019 to 1.157) | 2.2762e-07 | 1.6841e-08 | 13.516 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 0.9311 | 4176 | 165.43 | 7.42 (7.06 to 7.78) | 7.35 | 13.67 (13.08 to 14.24) | 13.70 | 0.543 (0.509 to 0.579) | 6.1764e-06 | 1.2336e-06 | 5.007 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | 1.7144 | 1.552e+05 | 350.08 | 1.61 (1.54 to 1.68) | 1.61 | 2.34 (2.24 to 2.44) | 2.34 | 0.689 (0.649 to 0.731) | 7.4213e-05 | 6.5947e-05 | 1.125 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.2070 | 8.384e-05 | 8.27 | 3.15 (3.02 to 3.27) | 3.15 | 3.04 (2.91 to 3.17) | 3.04 | 1.035 (0.974 to 1.096) | 2.0241e-11 | 3.8620e-11 | 0.524 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.2924 | 0.0008717 | 8.30 | 3.12 (2.99 to 3.24) | 3.12 | 3.01 (2.88 to 3.13) | 3.00 | 1.037 (0.976 to 1.098) | 2.1042e-10 | 3.7952e-10 | 0.554 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.3779 | 0.008718 | 8.35 | 3.03 (2.90 to 3.14) | 3.03 | 2.90 (2.78 to 3.03) | 2.90 | 1.042 (0.980 to 1.103) | 2.1025e-09 | 3.5600e-09 | 0.591 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.4642 | 0.07964 | 8.48 | 2.79 (2.67 to 2.90) | 2.79 | 2.67 (2.56 to 2.79) | 2.67 | 1.043 (0.981 to 1.105) | 1.9054e-08 | 3.0116e-08 | 0.633 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 0.5571 | 0.6746 | 8.77 | 2.27 (2.17 to 2.36) | 2.27 | 2.17 (2.07 to 2.26) | 2.16 | 1.048 (0.986 to 1.110) | 1.5187e-07 | 2.2548e-07 | 0.674 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 0.6915 | 7.178 | 9.38 | 1.15 (1.10 to 1.19) | 1.15 | 1.02 (0.97 to 1.06) | 1.02 | 1.129 (1.062 to 1.196) | 1.1224e-06 | 1.4457e-06 | 0.776 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.9918 | 73.17 | 9.84 | 0.31 (0.30 to 0.32) | 0.31 | 0.28 (0.27 to 0.29) | 0.28 | 1.095 (1.030 to 1.159) | 5.0514e-06 | 5.4651e-06 | 0.924 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | 1.8379 | not run (gate voltage 1.8379 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 0.2185 | 8.03e-05 | 22.54 | 3.18 (3.04 to 3.30) | 3.18 | 3.04 (2.91 to 3.17) | 3.04 | 1.045 (0.983 to 1.107) | 6.0340e-11 | 1.2471e-10 | 0.484 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 0.3040 | 0.0008356 | 22.82 | 3.14 (3.01 to 3.26) | 3.15 | 3.00 (2.87 to 3.12) | 3.00 | 1.049 (0.986 to 1.110) | 6.2791e-10 | 1.2209e-09 | 0.514 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 0.3895 | 0.008344 | 23.36 | 3.05 (2.92 to 3.16) | 3.05 | 2.89 (2.77 to 3.01) | 2.89 | 1.054 (0.992 to 1.116) | 6.2699e-09 | 1.1354e-08 | 0.552 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 0.4757 | 0.07586 | 24.57 | 2.82 (2.71 to 2.93) | 2.82 | 2.69 (2.58 to 2.80) | 2.69 | 1.049 (0.987 to 1.110) | 5.7008e-08 | 9.5550e-08 | 0.597 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 0.5686 | 0.6392 | 27.65 | 2.41 (2.31 to 2.50) | 2.41 | 2.38 (2.28 to 2.48) | 2.38 | 1.011 (0.952 to 1.071) | 4.8032e-07 | 7.7532e-07 | 0.620 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 0.7030 | 6.493 | 43.10 | 1.54 (1.48 to 1.60) | 1.54 | 1.42 (1.36 to 1.48) | 1.42 | 1.086 (1.021 to 1.152) | 4.8793e-06 | 7.6030e-06 | 0.642 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.0033 | 67.47 | 113.37 | 0.58 (0.55 to 0.60) | 0.58 | 0.48 (0.46 to 0.50) | 0.48 | 1.191 (1.120 to 1.265) | 5.0697e-05 | 6.1934e-05 | 0.819 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | 1.8495 | not run (gate voltage 1.8495 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 0.4903 | 8.001e-06 | 8.14 | 5.51 (5.29 to 5.74) | 5.52 | 5.85 (5.58 to 6.10) | 5.86 | 0.942 (0.886 to 0.998) | 9.9788e-13 | 6.6872e-13 | 1.492 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 0.6206 | 0.000369 | 8.26 | 5.26 (5.04 to 5.48) | 5.27 | 5.43 (5.18 to 5.66) | 5.43 | 0.969 (0.911 to 1.026) | 4.6027e-11 | 3.5664e-11 | 1.291 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 0.7510 | 0.01091 | 8.56 | 4.20 (4.02 to 4.37) | 4.20 | 4.06 (3.88 to 4.23) | 4.06 | 1.033 (0.971 to 1.094) | 1.3592e-09 | 1.0022e-09 | 1.356 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 0.8826 | 0.1413 | 8.91 | 3.09 (2.97 to 3.22) | 3.10 | 3.19 (3.04 to 3.33) | 3.19 | 0.970 (0.912 to 1.028) | 1.7347e-08 | 1.1963e-08 | 1.450 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 1.0243 | 1.26 | 9.22 | 2.28 (2.19 to 2.38) | 2.29 | 2.58 (2.47 to 2.69) | 2.58 | 0.884 (0.831 to 0.937) | 1.3927e-07 | 1.1080e-07 | 1.257 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 1.2294 | 10.14 | 9.69 | 0.93 (0.89 to 0.96) | 0.93 | 1.01 (0.97 to 1.05) | 1.01 | 0.915 (0.860 to 0.970) | 7.4359e-07 | 7.0849e-07 | 1.050 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 1.6876 | 61.65 | 9.91 | 0.30 (0.29 to 0.32) | 0.30 | 0.32 (0.31 to 0.33) | 0.32 | 0.945 (0.888 to 1.002) | 2.3610e-06 | 2.3939e-06 | 0.986 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | 2.9784 | not run (gate voltage 2.9784 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 0.5369 | 1.277e-05 | 18.59 | 5.49 (5.27 to 5.72) | 5.50 | 5.79 (5.53 to 6.04) | 5.80 | 0.949 (0.892 to 1.005) | 7.8513e-12 | 5.1811e-12 | 1.515 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 0.6672 | 0.0005458 | 19.55 | 5.03 (4.82 to 5.24) | 5.04 | 5.02 (4.79 to 5.23) | 5.02 | 1.003 (0.942 to 1.062) | 3.3571e-10 | 2.3790e-10 | 1.411 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 0.7976 | 0.01275 | 22.46 | 3.85 (3.69 to 4.01) | 3.85 | 3.66 (3.49 to 3.81) | 3.66 | 1.052 (0.990 to 1.115) | 7.8419e-09 | 4.7511e-09 | 1.651 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 0.9292 | 0.1433 | 26.32 | 3.13 (3.00 to 3.26) | 3.13 | 3.30 (3.15 to 3.44) | 3.31 | 0.947 (0.891 to 1.005) | 8.8133e-08 | 5.1370e-08 | 1.716 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1 | 1.0709 | 1.295 | 36.93 | 2.57 (2.46 to 2.68) | 2.57 | 2.95 (2.81 to 3.07) | 2.95 | 0.872 (0.819 to 0.926) | 7.9638e-07 | 5.8861e-07 | 1.353 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 10 | 1.2760 | 10.05 | 76.35 | 1.36 (1.30 to 1.42) | 1.36 | 1.41 (1.35 to 1.47) | 1.41 | 0.964 (0.905 to 1.025) | 6.1805e-06 | 5.7892e-06 | 1.068 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.7342 | 67.42 | 193.09 | 0.55 (0.53 to 0.57) | 0.55 | 0.55 (0.53 to 0.57) | 0.55 | 1.000 (0.940 to 1.064) | 4.1468e-05 | 4.1545e-05 | 0.998 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1000 | 3.0250 | not run (gate voltage 3.0250 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

### Methods b and c

The ratio is the pair's sigma over the long device's. "Inside" says whether the ratio lies inside the kit ratio's interval, and the pair's and the long device's figures inside the kit's intervals of the same circuit. Method c's ratio uses the long device through the injection, and the ratio against Eq. 6 uses Eq. 6 at W/2L evaluated directly.

| circuits | region | target level | b pair (%) | b long (%) | b ratio | b step error (%) | b ratio inside | b inside (pair, long) | c pair (%) | c long (%) | Eq. 6 long (%) | c ratio | c ratio against Eq. 6 | c ratio inside | c inside (pair, long) | lower i_f over long i_f |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.0001 | 67.88 | 66.56 | 1.020 | 0.0004 | no | no, no | 57.12 | 57.21 | 57.21 | 0.998 | 0.998 | no | no, no | 0.142 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.001 | 67.72 | 65.63 | 1.032 | 0.0003 | no | no, no | 57.20 | 57.19 | 57.19 | 1.000 | 1.000 | no | no, no | 0.132 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.01 | 66.68 | 63.00 | 1.058 | 0.0005 | no | no, no | 57.19 | 57.01 | 57.01 | 1.003 | 1.003 | no | no, no | 0.123 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 0.1 | 63.64 | 56.97 | 1.117 | 0.0012 | no | no, no | 56.97 | 55.24 | 55.24 | 1.031 | 1.031 | no | no, no | 0.117 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1 | 55.90 | 45.61 | 1.226 | 0.0032 | no | no, no | 54.72 | 43.36 | 43.36 | 1.262 | 1.262 | no | yes, no | 0.129 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 10 | 36.95 | 23.39 | 1.580 | 0.0057 | no | no, no | 33.05 | 18.92 | 18.92 | 1.747 | 1.747 | no | no, no | 0.262 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 100 | 8.83 | 6.48 | 1.363 | 0.0022 | no | no, no | 8.17 | 6.46 | 6.46 | 1.264 | 1.264 | no | yes, no | 0.589 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | linear | 1000 | not run (gate voltage 1.9000 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.0001 | 83.88 | 66.09 | 1.269 | 0.0179 | no | no, no | 70.27 | 57.21 | 57.21 | 1.228 | 1.228 | no | yes, no | 0.0843 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.001 | 83.63 | 65.17 | 1.283 | 0.0194 | no | no, no | 70.20 | 57.20 | 57.20 | 1.227 | 1.227 | no | yes, no | 0.0785 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.01 | 82.29 | 62.64 | 1.314 | 0.0210 | no | no, no | 69.85 | 57.07 | 57.07 | 1.224 | 1.224 | no | yes, no | 0.0732 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 0.1 | 79.03 | 57.49 | 1.375 | 0.0220 | no | no, no | 69.43 | 55.86 | 55.86 | 1.243 | 1.243 | no | yes, no | 0.0696 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1 | 71.52 | 50.15 | 1.426 | 0.0216 | no | no, no | 67.98 | 47.66 | 47.66 | 1.427 | 1.427 | no | no, no | 0.0774 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 10 | 54.23 | 32.89 | 1.649 | 0.0182 | no | no, no | 50.55 | 28.11 | 28.11 | 1.798 | 1.798 | no | no, no | 0.18 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 100 | 14.65 | 10.83 | 1.353 | 0.0044 | no | no, no | 15.22 | 12.56 | 12.56 | 1.212 | 1.212 | no | no, no | 0.521 |
| nfet_01v8 0.65/0.15 pair against 0.65/0.3 | saturation | 1000 | not run (gate voltage 1.8799 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.0001 | 15.01 | 30.46 | 0.493 | 0.0005 | yes | yes, yes | 14.63 | 14.64 | 14.64 | 0.999 | 0.999 | no | no, no | 30.6 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.001 | 13.79 | 29.03 | 0.475 | 0.0002 | yes | yes, yes | 14.59 | 14.64 | 14.64 | 0.997 | 0.997 | no | yes, no | 10.2 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.01 | 13.30 | 25.74 | 0.517 | 0.0001 | yes | yes, yes | 14.47 | 14.59 | 14.59 | 0.992 | 0.992 | no | no, no | 3.36 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 0.1 | 13.02 | 21.19 | 0.615 | 0.0001 | yes | yes, yes | 14.09 | 14.14 | 14.14 | 0.997 | 0.997 | no | no, no | 1.11 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1 | 12.38 | 17.69 | 0.700 | 0.0001 | yes | yes, yes | 12.96 | 11.09 | 11.09 | 1.168 | 1.168 | no | yes, no | 0.384 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 10 | 9.25 | 15.63 | 0.591 | 0.0005 | yes | yes, yes | 9.44 | 4.80 | 4.80 | 1.966 | 1.966 | no | yes, no | 0.188 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 100 | 2.84 | 5.79 | 0.491 | 0.0003 | yes | yes, yes | 3.62 | 1.51 | 1.51 | 2.395 | 2.395 | no | no, no | 0.179 |
| pfet_01v8 1/0.15 pair against 1/0.3 | linear | 1000 | not run (gate voltage 1.8362 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.0001 | 23.62 | 27.24 | 0.867 | 0.0023 | yes | yes, yes | 18.83 | 14.64 | 14.64 | 1.286 | 1.286 | no | no, no | 4.8 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.001 | 19.92 | 30.54 | 0.652 | 0.0002 | yes | yes, yes | 18.83 | 14.64 | 14.64 | 1.286 | 1.286 | no | no, no | 1.6 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.01 | 18.07 | 29.91 | 0.604 | 0.0001 | yes | yes, yes | 18.82 | 14.61 | 14.61 | 1.288 | 1.288 | no | yes, no | 0.531 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 0.1 | 17.51 | 27.57 | 0.635 | 0.0001 | yes | yes, yes | 18.76 | 14.30 | 14.30 | 1.312 | 1.312 | no | no, no | 0.178 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1 | 17.82 | 23.01 | 0.775 | 0.0001 | yes | yes, yes | 18.54 | 12.19 | 12.19 | 1.521 | 1.521 | no | yes, no | 0.065 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 10 | 18.96 | 17.63 | 1.075 | 0.0002 | yes | yes, yes | 17.25 | 7.17 | 7.17 | 2.406 | 2.406 | no | no, no | 0.0398 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 100 | 7.17 | 13.64 | 0.525 | 0.0007 | yes | yes, yes | 9.31 | 3.15 | 3.15 | 2.960 | 2.960 | no | no, no | 0.0805 |
| pfet_01v8 1/0.15 pair against 1/0.3 | saturation | 1000 | 1.57 | 2.34 | 0.672 | 0.0001 | yes | yes, yes | 4.55 | 1.22 | 1.22 | 3.736 | 3.736 | no | no, no | 0.171 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 9.51 | 9.34 | 1.019 | 0.0001 | yes | no, no | 2.99 | 2.99 | 2.99 | 1.000 | 1.000 | yes | no, yes | 0.581 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 9.42 | 9.23 | 1.021 | 0.0000 | yes | no, no | 2.99 | 2.99 | 2.99 | 1.000 | 1.000 | yes | yes, yes | 0.611 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 9.15 | 8.92 | 1.026 | 0.0000 | yes | no, no | 2.98 | 2.98 | 2.98 | 1.001 | 1.001 | yes | yes, yes | 0.643 |
| nfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 8.43 | 8.21 | 1.027 | 0.0001 | yes | no, no | 2.92 | 2.89 | 2.89 | 1.011 | 1.011 | yes | no, no | 0.682 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1 | 6.86 | 6.65 | 1.031 | 0.0001 | yes | no, no | 2.41 | 2.28 | 2.28 | 1.058 | 1.058 | yes | no, no | 0.753 |
| nfet_01v8 5/1 pair against 5/2 | linear | 10 | 3.47 | 3.12 | 1.111 | 0.0001 | yes | no, no | 1.09 | 1.04 | 1.04 | 1.052 | 1.052 | no | no, yes | 0.886 |
| nfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.94 | 0.87 | 1.077 | 0.0000 | yes | no, no | 0.48 | 0.48 | 0.48 | 1.003 | 1.003 | no | no, no | 0.986 |
| nfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 1.8379 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 9.59 | 9.33 | 1.028 | 0.0044 | yes | no, no | 3.01 | 2.99 | 2.99 | 1.008 | 1.008 | yes | no, yes | 0.798 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 9.50 | 9.21 | 1.032 | 0.0001 | yes | no, no | 3.01 | 2.99 | 2.99 | 1.008 | 1.008 | yes | no, yes | 0.839 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 9.20 | 8.87 | 1.037 | 0.0001 | yes | no, no | 3.01 | 2.98 | 2.98 | 1.008 | 1.008 | yes | yes, yes | 0.883 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 8.52 | 8.26 | 1.032 | 0.0001 | yes | no, no | 2.94 | 2.92 | 2.92 | 1.009 | 1.009 | yes | no, no | 0.931 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1 | 7.28 | 7.31 | 0.996 | 0.0002 | yes | no, no | 2.53 | 2.50 | 2.50 | 1.014 | 1.014 | yes | no, no | 0.985 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 10 | 4.66 | 4.36 | 1.067 | 0.0002 | yes | no, no | 1.52 | 1.50 | 1.50 | 1.013 | 1.013 | no | yes, no | 1.03 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 100 | 1.74 | 1.49 | 1.168 | 0.0000 | yes | no, no | 0.76 | 0.74 | 0.74 | 1.027 | 1.027 | no | no, no | 1.04 |
| nfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 1.8495 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.0001 | 5.46 | 5.73 | 0.953 | 0.0006 | yes | yes, yes | 4.70 | 4.72 | 4.72 | 0.997 | 0.997 | yes | no, no | 0.264 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.001 | 5.21 | 5.32 | 0.980 | 0.0000 | yes | yes, yes | 4.72 | 4.72 | 4.72 | 1.000 | 1.000 | yes | no, no | 1.29 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.01 | 4.16 | 3.98 | 1.045 | 0.0000 | yes | yes, yes | 4.62 | 4.70 | 4.70 | 0.982 | 0.982 | yes | no, no | 6.23 |
| pfet_01v8 5/1 pair against 5/2 | linear | 0.1 | 3.07 | 3.13 | 0.981 | 0.0000 | yes | yes, yes | 2.94 | 4.56 | 4.56 | 0.645 | 0.645 | no | no, no | 20.8 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1 | 2.27 | 2.53 | 0.895 | 0.0000 | yes | yes, yes | 1.13 | 3.57 | 3.57 | 0.317 | 0.317 | no | no, no | 18.9 |
| pfet_01v8 5/1 pair against 5/2 | linear | 10 | 0.92 | 0.99 | 0.926 | 0.0000 | yes | yes, yes | 0.51 | 1.55 | 1.55 | 0.327 | 0.327 | no | no, no | 9.25 |
| pfet_01v8 5/1 pair against 5/2 | linear | 100 | 0.30 | 0.31 | 0.956 | 0.0000 | yes | yes, yes | 0.21 | 0.49 | 0.49 | 0.440 | 0.440 | no | no, no | 5.03 |
| pfet_01v8 5/1 pair against 5/2 | linear | 1000 | not run (gate voltage 2.9784 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.0001 | 5.45 | 5.67 | 0.960 | 0.0153 | yes | yes, yes | 4.71 | 4.72 | 4.72 | 0.999 | 0.999 | yes | no, no | 1.06 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.001 | 4.99 | 4.92 | 1.015 | 0.0002 | yes | yes, yes | 4.69 | 4.72 | 4.72 | 0.994 | 0.994 | yes | no, no | 5.18 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.01 | 3.82 | 3.58 | 1.066 | 0.0001 | yes | yes, yes | 4.04 | 4.71 | 4.71 | 0.858 | 0.858 | no | no, no | 24 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 0.1 | 3.11 | 3.24 | 0.961 | 0.0000 | yes | yes, yes | 2.15 | 4.61 | 4.61 | 0.466 | 0.466 | no | no, no | 51.3 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1 | 2.56 | 2.89 | 0.886 | 0.0000 | yes | yes, yes | 1.18 | 3.93 | 3.93 | 0.301 | 0.301 | no | no, no | 30.1 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 10 | 1.36 | 1.38 | 0.981 | 0.0000 | yes | yes, yes | 0.73 | 2.31 | 2.31 | 0.316 | 0.316 | no | no, no | 11.8 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 100 | 0.55 | 0.54 | 1.018 | 0.0000 | yes | yes, yes | 0.43 | 1.01 | 1.01 | 0.426 | 0.426 | no | no, no | 5.64 |
| pfet_01v8 5/1 pair against 5/2 | saturation | 1000 | not run (gate voltage 3.0250 V lies above the 1.8 V supply) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

### Devices of method c

Each device's i_f and i_r follow from the nominal middle-node voltage with the ACM parameters named in the fifth column, and s is Eq. 6's relative sigma of each term. The sensitivity is the device's share of the pair's sigma of ln I_D over its own s, which is one half for two equal devices that obey the ACM model. The last column is method b's d ln I_D / d V_T in 1/mV.

| circuits | region | target level | device | parameters | i_f | i_r | s of N_oi (%) | s of B_ISQ (%) | sensitivity, N_oi | sensitivity, B_ISQ | method b, d ln I_D / d V_T (1/mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | upper | linear | 1.026e-05 | 6.52e-06 | 80.82 | 3.76 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | lower | linear | 1.42e-05 | 1.026e-05 | 80.82 | 3.76 | 0.499 | 0.500 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 57.15 | 2.66 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | upper | linear | 9.542e-05 | 6.073e-05 | 80.82 | 3.76 | 0.499 | 0.498 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | lower | linear | 0.0001323 | 9.542e-05 | 80.82 | 3.76 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 0.65/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 57.13 | 2.66 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | upper | linear | 0.000889 | 0.0005666 | 80.79 | 3.76 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | lower | linear | 0.001234 | 0.000889 | 80.78 | 3.76 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 56.94 | 2.66 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | upper | linear | 0.008418 | 0.005385 | 80.55 | 3.76 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | lower | linear | 0.01171 | 0.008418 | 80.42 | 3.76 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 0.65/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 55.17 | 2.66 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | linear | 1 | upper | linear | 0.09267 | 0.06012 | 77.91 | 3.76 | 0.499 | 0.500 | -0.011 |
| nfet_01v8 0.65/0.15 | linear | 1 | lower | linear | 0.1288 | 0.09267 | 76.69 | 3.76 | 0.501 | 0.500 | -0.011 |
| nfet_01v8 0.65/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 43.28 | 2.66 | 1.000 | 1.000 | -0.018 |
| nfet_01v8 0.65/0.15 | linear | 10 | upper | linear | 2.037 | 1.481 | 48.74 | 3.76 | 0.499 | 0.500 | -0.008 |
| nfet_01v8 0.65/0.15 | linear | 10 | lower | linear | 2.62 | 2.037 | 44.36 | 3.76 | 0.501 | 0.500 | -0.007 |
| nfet_01v8 0.65/0.15 | linear | 10 | long | linear | 10 | 6.806 | 18.73 | 2.66 | 1.000 | 1.000 | -0.009 |
| nfet_01v8 0.65/0.15 | linear | 100 | upper | linear | 53.86 | 48.91 | 11.17 | 3.76 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | lower | linear | 58.87 | 53.86 | 10.67 | 3.76 | 0.500 | 0.500 | -0.002 |
| nfet_01v8 0.65/0.15 | linear | 100 | long | linear | 100 | 86.45 | 5.89 | 2.66 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | upper | saturation | 3.237e-06 | 1.851e-35 | 80.82 | 3.76 | 0.139 | 0.131 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | lower | linear | 8.428e-06 | 5.523e-07 | 80.82 | 3.76 | 0.857 | 0.865 | -0.024 |
| nfet_01v8 0.65/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 57.15 | 2.66 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | upper | saturation | 3.239e-05 | 1.724e-34 | 80.82 | 3.76 | 0.144 | 0.135 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | lower | linear | 7.849e-05 | 5.526e-06 | 80.82 | 3.76 | 0.856 | 0.864 | -0.024 |
| nfet_01v8 0.65/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 57.14 | 2.66 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | upper | saturation | 0.0003222 | 1.609e-33 | 80.82 | 3.76 | 0.149 | 0.140 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | lower | linear | 0.0007324 | 5.497e-05 | 80.81 | 3.76 | 0.851 | 0.860 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.756e-33 | 57.01 | 2.66 | 1.000 | 1.000 | -0.025 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | upper | saturation | 0.003159 | 1.531e-32 | 80.76 | 3.76 | 0.154 | 0.143 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | lower | linear | 0.006957 | 0.0005392 | 80.67 | 3.76 | 0.846 | 0.856 | -0.022 |
| nfet_01v8 0.65/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 55.79 | 2.66 | 1.000 | 1.000 | -0.023 |
| nfet_01v8 0.65/0.15 | saturation | 1 | upper | saturation | 0.03327 | 1.732e-31 | 80.16 | 3.76 | 0.156 | 0.145 | -0.004 |
| nfet_01v8 0.65/0.15 | saturation | 1 | lower | linear | 0.07738 | 0.005715 | 79.21 | 3.76 | 0.843 | 0.854 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 47.58 | 2.66 | 1.000 | 1.000 | -0.020 |
| nfet_01v8 0.65/0.15 | saturation | 10 | upper | saturation | 0.6874 | 5.804e-30 | 70.51 | 3.76 | 0.168 | 0.163 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 10 | lower | linear | 1.801 | 0.1331 | 59.53 | 3.76 | 0.824 | 0.836 | -0.015 |
| nfet_01v8 0.65/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 27.99 | 2.66 | 1.000 | 1.000 | -0.013 |
| nfet_01v8 0.65/0.15 | saturation | 100 | upper | saturation | 20.43 | 1.482e-26 | 31.31 | 3.76 | 0.350 | 0.350 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | lower | linear | 52.08 | 9.967 | 15.64 | 3.76 | 0.653 | 0.650 | -0.003 |
| nfet_01v8 0.65/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 12.28 | 2.66 | 1.000 | 1.000 | -0.004 |
| pfet_01v8 1/0.15 | linear | 0.0001 | upper | linear | 0.002159 | 0.001405 | 20.69 | 0.00 | 0.501 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | lower | linear | 0.003059 | 0.002159 | 20.68 | 0.00 | 0.499 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 14.64 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 1/0.15 | linear | 0.001 | upper | linear | 0.007149 | 0.004669 | 20.65 | 0.00 | 0.502 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 1/0.15 | linear | 0.001 | lower | linear | 0.01016 | 0.007149 | 20.62 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 14.64 | 0.00 | 1.000 | none, s below 0.0001 % | 0.027 |
| pfet_01v8 1/0.15 | linear | 0.01 | upper | linear | 0.02367 | 0.0155 | 20.51 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | lower | linear | 0.03362 | 0.02367 | 20.42 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 14.59 | 0.00 | 1.000 | none, s below 0.0001 % | 0.024 |
| pfet_01v8 1/0.15 | linear | 0.1 | upper | linear | 0.07845 | 0.05169 | 20.07 | 0.00 | 0.502 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | lower | linear | 0.111 | 0.07845 | 19.79 | 0.00 | 0.498 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 14.14 | 0.00 | 1.000 | none, s below 0.0001 % | 0.020 |
| pfet_01v8 1/0.15 | linear | 1 | upper | linear | 0.2757 | 0.1848 | 18.67 | 0.00 | 0.501 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 1 | lower | linear | 0.3842 | 0.2757 | 17.96 | 0.00 | 0.499 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 1/0.15 | linear | 1 | long | linear | 1 | 0.5102 | 11.09 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 1/0.15 | linear | 10 | upper | linear | 1.42 | 1.018 | 13.92 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 10 | lower | linear | 1.876 | 1.42 | 12.74 | 0.00 | 0.500 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | linear | 10 | long | linear | 10 | 6.806 | 4.80 | 0.00 | 1.000 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 1/0.15 | linear | 100 | upper | linear | 15.47 | 13.16 | 5.30 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | lower | linear | 17.92 | 15.47 | 4.93 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | linear | 100 | long | linear | 100 | 86.45 | 1.51 | 0.00 | 1.000 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | upper | saturation | 1.924e-05 | 2.105e-33 | 20.71 | 0.00 | 0.094 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | lower | linear | 0.0004804 | 1.645e-06 | 20.71 | 0.00 | 0.904 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 1/0.15 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 14.64 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 1/0.15 | saturation | 0.001 | upper | saturation | 6.532e-05 | 7e-33 | 20.71 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.001 | lower | linear | 0.001597 | 5.587e-06 | 20.70 | 0.00 | 0.905 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 14.64 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 1/0.15 | saturation | 0.01 | upper | saturation | 0.000216 | 2.33e-32 | 20.71 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.01 | lower | linear | 0.005312 | 1.847e-05 | 20.68 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 14.61 | 0.00 | 1.000 | none, s below 0.0001 % | 0.028 |
| pfet_01v8 1/0.15 | saturation | 0.1 | upper | saturation | 0.0007032 | 7.839e-32 | 20.71 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 0.1 | lower | linear | 0.01782 | 6.016e-05 | 20.62 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 14.30 | 0.00 | 1.000 | none, s below 0.0001 % | 0.026 |
| pfet_01v8 1/0.15 | saturation | 1 | upper | saturation | 0.002473 | 2.896e-31 | 20.70 | 0.00 | 0.095 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1 | lower | linear | 0.06504 | 0.0002116 | 20.38 | 0.00 | 0.905 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 1/0.15 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 12.19 | 0.00 | 1.000 | none, s below 0.0001 % | 0.022 |
| pfet_01v8 1/0.15 | saturation | 10 | upper | saturation | 0.0151 | 1.919e-30 | 20.63 | 0.00 | 0.098 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 10 | lower | linear | 0.3982 | 0.001296 | 18.99 | 0.00 | 0.902 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 7.17 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 1/0.15 | saturation | 100 | upper | saturation | 0.4973 | 1.311e-28 | 18.66 | 0.00 | 0.226 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 1/0.15 | saturation | 100 | lower | linear | 8.051 | 0.04729 | 10.75 | 0.00 | 0.772 | none, s below 0.0001 % | 0.004 |
| pfet_01v8 1/0.15 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 3.15 | 0.00 | 1.000 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 1/0.15 | saturation | 1000 | upper | saturation | 11.37 | 1.935e-23 | 9.74 | 0.00 | 0.429 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1000 | lower | linear | 171 | 2.965 | 3.10 | 0.00 | 0.577 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 1/0.15 | saturation | 1000 | long | saturation | 1000 | 4.647e-16 | 1.22 | 0.00 | 1.000 | none, s below 0.0001 % | 0.002 |
| nfet_01v8 5/1 | linear | 0.0001 | upper | linear | 4.21e-05 | 2.667e-05 | 4.19 | 0.52 | 0.500 | 0.500 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | lower | linear | 5.808e-05 | 4.21e-05 | 4.19 | 0.52 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 2.97 | 0.37 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.0004424 | 0.0002806 | 4.19 | 0.52 | 0.501 | 0.501 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.0006111 | 0.0004424 | 4.19 | 0.52 | 0.499 | 0.499 | -0.014 |
| nfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 2.96 | 0.37 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.00465 | 0.002956 | 4.19 | 0.52 | 0.501 | 0.501 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.006434 | 0.00465 | 4.18 | 0.52 | 0.499 | 0.499 | -0.013 |
| nfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 2.95 | 0.37 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | linear | 0.1 | upper | linear | 0.04924 | 0.03159 | 4.11 | 0.52 | 0.501 | 0.501 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | lower | linear | 0.06819 | 0.04924 | 4.08 | 0.52 | 0.499 | 0.499 | -0.012 |
| nfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 2.86 | 0.37 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | linear | 1 | upper | linear | 0.5585 | 0.376 | 3.46 | 0.52 | 0.501 | 0.501 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | lower | linear | 0.7532 | 0.5585 | 3.26 | 0.52 | 0.499 | 0.499 | -0.010 |
| nfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 2.25 | 0.37 | 1.000 | 1.000 | -0.019 |
| nfet_01v8 5/1 | linear | 10 | upper | linear | 7.387 | 5.93 | 1.52 | 0.52 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | lower | linear | 8.86 | 7.387 | 1.39 | 0.52 | 0.500 | 0.500 | -0.005 |
| nfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 0.97 | 0.37 | 1.000 | 1.000 | -0.009 |
| nfet_01v8 5/1 | linear | 100 | upper | linear | 91.86 | 85.17 | 0.44 | 0.52 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | lower | linear | 98.6 | 91.86 | 0.43 | 0.52 | 0.500 | 0.500 | -0.001 |
| nfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.31 | 0.37 | 1.000 | 1.000 | -0.003 |
| nfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 3.012e-05 | 2.714e-35 | 4.19 | 0.52 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 7.976e-05 | 3.317e-05 | 4.19 | 0.52 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 2.97 | 0.37 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.0003135 | 2.856e-34 | 4.19 | 0.52 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.0008391 | 0.0003453 | 4.19 | 0.52 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 2.96 | 0.37 | 1.000 | 1.000 | -0.027 |
| nfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 0.003235 | 3.011e-33 | 4.19 | 0.52 | 0.436 | 0.436 | -0.012 |
| nfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.00883 | 0.003562 | 4.18 | 0.52 | 0.563 | 0.563 | -0.015 |
| nfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 2.96 | 0.37 | 1.000 | 1.000 | -0.026 |
| nfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 0.03296 | 3.24e-32 | 4.16 | 0.52 | 0.440 | 0.440 | -0.011 |
| nfet_01v8 5/1 | saturation | 0.1 | lower | linear | 0.09307 | 0.03627 | 4.06 | 0.52 | 0.559 | 0.559 | -0.013 |
| nfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 2.90 | 0.37 | 1.000 | 1.000 | -0.024 |
| nfet_01v8 5/1 | saturation | 1 | upper | saturation | 0.3502 | 4.188e-31 | 3.88 | 0.52 | 0.461 | 0.461 | -0.010 |
| nfet_01v8 5/1 | saturation | 1 | lower | linear | 0.9849 | 0.3828 | 3.25 | 0.52 | 0.539 | 0.539 | -0.011 |
| nfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 2.47 | 0.37 | 1.000 | 1.000 | -0.021 |
| nfet_01v8 5/1 | saturation | 10 | upper | saturation | 3.991 | 1.7e-29 | 2.66 | 0.52 | 0.464 | 0.464 | -0.008 |
| nfet_01v8 5/1 | saturation | 10 | lower | linear | 10.29 | 4.234 | 1.49 | 0.52 | 0.536 | 0.536 | -0.005 |
| nfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 1.45 | 0.37 | 1.000 | 1.000 | -0.013 |
| nfet_01v8 5/1 | saturation | 100 | upper | saturation | 38.86 | 6.667e-26 | 1.29 | 0.52 | 0.465 | 0.465 | -0.003 |
| nfet_01v8 5/1 | saturation | 100 | lower | linear | 104.4 | 39.89 | 0.51 | 0.52 | 0.535 | 0.535 | -0.002 |
| nfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 0.64 | 0.37 | 1.000 | 1.000 | -0.004 |
| pfet_01v8 5/1 | linear | 0.0001 | upper | linear | 1.92e-05 | 1.21e-05 | 6.68 | 0.00 | 0.499 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | lower | linear | 2.635e-05 | 1.92e-05 | 6.68 | 0.00 | 0.498 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | linear | 0.0001 | long | linear | 0.0001 | 4.591e-05 | 4.72 | 0.00 | 1.000 | none, s below 0.0001 % | 0.031 |
| pfet_01v8 5/1 | linear | 0.001 | upper | linear | 0.000935 | 0.000592 | 6.67 | 0.00 | 0.498 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 0.001 | lower | linear | 0.001289 | 0.000935 | 6.67 | 0.00 | 0.502 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 0.001 | long | linear | 0.001 | 0.0004592 | 4.72 | 0.00 | 1.000 | none, s below 0.0001 % | 0.029 |
| pfet_01v8 5/1 | linear | 0.01 | upper | linear | 0.04487 | 0.02886 | 6.56 | 0.00 | 0.500 | none, s below 0.0001 % | 0.012 |
| pfet_01v8 5/1 | linear | 0.01 | lower | linear | 0.06234 | 0.04487 | 6.50 | 0.00 | 0.500 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | linear | 0.01 | long | linear | 0.01 | 0.004597 | 4.70 | 0.00 | 1.000 | none, s below 0.0001 % | 0.022 |
| pfet_01v8 5/1 | linear | 0.1 | upper | linear | 1.607 | 1.144 | 4.34 | 0.00 | 0.502 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | linear | 0.1 | lower | linear | 2.081 | 1.607 | 3.96 | 0.00 | 0.498 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | linear | 0.1 | long | linear | 0.1 | 0.04652 | 4.56 | 0.00 | 1.000 | none, s below 0.0001 % | 0.017 |
| pfet_01v8 5/1 | linear | 1 | upper | linear | 16.53 | 13.99 | 1.66 | 0.00 | 0.500 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 5/1 | linear | 1 | lower | linear | 18.92 | 16.53 | 1.54 | 0.00 | 0.500 | none, s below 0.0001 % | 0.006 |
| pfet_01v8 5/1 | linear | 1 | long | linear | 1 | 0.5102 | 3.57 | 0.00 | 1.000 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | linear | 10 | upper | linear | 86.05 | 79.51 | 0.73 | 0.00 | 0.500 | none, s below 0.0001 % | 0.003 |
| pfet_01v8 5/1 | linear | 10 | lower | linear | 92.46 | 86.05 | 0.70 | 0.00 | 0.500 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | linear | 10 | long | linear | 10 | 6.806 | 1.55 | 0.00 | 1.000 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | linear | 100 | upper | linear | 486.1 | 469.7 | 0.31 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | linear | 100 | lower | linear | 502.5 | 486.1 | 0.30 | 0.00 | 0.500 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | linear | 100 | long | linear | 100 | 86.45 | 0.49 | 0.00 | 1.000 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 0.0001 | upper | saturation | 0.0009199 | 7.108e-34 | 6.67 | 0.00 | 0.502 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | lower | linear | 0.0001059 | 5.137e-05 | 6.67 | 0.00 | 0.497 | none, s below 0.0001 % | 0.015 |
| pfet_01v8 5/1 | saturation | 0.0001 | long | saturation | 0.0001 | 3.747e-35 | 4.72 | 0.00 | 1.000 | none, s below 0.0001 % | 0.031 |
| pfet_01v8 5/1 | saturation | 0.001 | upper | saturation | 0.04292 | 3.478e-32 | 6.61 | 0.00 | 0.506 | none, s below 0.0001 % | 0.014 |
| pfet_01v8 5/1 | saturation | 0.001 | lower | linear | 0.005175 | 0.00242 | 6.66 | 0.00 | 0.494 | none, s below 0.0001 % | 0.013 |
| pfet_01v8 5/1 | saturation | 0.001 | long | saturation | 0.001 | 3.748e-34 | 4.72 | 0.00 | 1.000 | none, s below 0.0001 % | 0.027 |
| pfet_01v8 5/1 | saturation | 0.01 | upper | saturation | 1.399 | 1.708e-30 | 5.28 | 0.00 | 0.521 | none, s below 0.0001 % | 0.011 |
| pfet_01v8 5/1 | saturation | 0.01 | lower | linear | 0.24 | 0.1035 | 6.17 | 0.00 | 0.479 | none, s below 0.0001 % | 0.010 |
| pfet_01v8 5/1 | saturation | 0.01 | long | saturation | 0.01 | 3.757e-33 | 4.71 | 0.00 | 1.000 | none, s below 0.0001 % | 0.020 |
| pfet_01v8 5/1 | saturation | 0.1 | upper | saturation | 12.87 | 8.673e-29 | 3.02 | 0.00 | 0.535 | none, s below 0.0001 % | 0.009 |
| pfet_01v8 5/1 | saturation | 0.1 | lower | linear | 5.132 | 2.695 | 3.04 | 0.00 | 0.465 | none, s below 0.0001 % | 0.007 |
| pfet_01v8 5/1 | saturation | 0.1 | long | saturation | 0.1 | 3.841e-32 | 4.61 | 0.00 | 1.000 | none, s below 0.0001 % | 0.018 |
| pfet_01v8 5/1 | saturation | 1 | upper | saturation | 45.08 | 5.96e-27 | 1.95 | 0.00 | 0.504 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 1 | lower | linear | 30.08 | 18.6 | 1.34 | 0.00 | 0.496 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 1 | long | saturation | 1 | 4.697e-31 | 3.93 | 0.00 | 1.000 | none, s below 0.0001 % | 0.016 |
| pfet_01v8 5/1 | saturation | 10 | upper | saturation | 116.6 | 2.717e-24 | 1.35 | 0.00 | 0.464 | none, s below 0.0001 % | 0.005 |
| pfet_01v8 5/1 | saturation | 10 | lower | linear | 118.3 | 67.29 | 0.70 | 0.00 | 0.536 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 10 | long | saturation | 10 | 1.761e-29 | 2.31 | 0.00 | 1.000 | none, s below 0.0001 % | 0.008 |
| pfet_01v8 5/1 | saturation | 100 | upper | saturation | 373.6 | 2.367e-18 | 0.84 | 0.00 | 0.470 | none, s below 0.0001 % | 0.002 |
| pfet_01v8 5/1 | saturation | 100 | lower | linear | 564 | 275.6 | 0.33 | 0.00 | 0.530 | none, s below 0.0001 % | 0.001 |
| pfet_01v8 5/1 | saturation | 100 | long | saturation | 100 | 5.777e-26 | 1.01 | 0.00 | 1.000 | none, s below 0.0001 % | 0.003 |

### Points not run

- nfet_01v8 0.65/0.15 pair against 0.65/0.3, linear, target level 1000: gate voltage 1.9000 V lies above the 1.8 V supply
- nfet_01v8 0.65/0.15 pair against 0.65/0.3, saturation, target level 1000: gate voltage 1.8799 V lies above the 1.8 V supply
- pfet_01v8 1/0.15 pair against 1/0.3, linear, target level 1000: gate voltage 1.8362 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 1.8379 V lies above the 1.8 V supply
- nfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 1.8495 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, linear, target level 1000: gate voltage 2.9784 V lies above the 1.8 V supply
- pfet_01v8 5/1 pair against 5/2, saturation, target level 1000: gate voltage 3.0250 V lies above the 1.8 V supply
