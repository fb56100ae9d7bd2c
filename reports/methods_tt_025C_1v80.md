# Methods at tt_025C_1v80

Method b takes one A_VT for each device type from the device stage and gives each device sigma_VT = A_VT / sqrt(W L). At every table point and side state the cell is run with mismatch off, once at nominal and once with each device's `delvto` at plus and minus its sigma_VT, with runs at twice that where a logarithm moves by more than 0.1.

Method c runs the same points with each device's channel current scaled by exp(z s) at z = +1 and -1 (and twice that where a logarithm moves by more than 0.1), where s is the relative sigma of Eq. 6 of "MOSFET Mismatch Modeling: A New Approach" at the device's instantaneous inversion levels, with N_oi of its geometry from the device stage and B_ISQ at zero. The scaled current is the DC channel current of a static copy of the device, so the charge that the kit's threshold shift also moves is left out of method c, which the design review (row H2) puts at about 3 % of the delay move at inv_1's fastest point and under 0.5 % from 0.122 ns on.

For each method the logarithm of the output crossing time from the start of the input ramp, and of each slew, is fitted as a quadratic in each device's z, the devices add independently, and 100,000 draws of that surrogate go through the same estimator as the Monte Carlo.

Method a is the kit Monte Carlo of seeds 1 to 200 with method b's control variate: the sample estimate, less the surrogate's estimate over the drawn `delvto` of the same samples, plus the surrogate's exact value under the kit's own sigma of each instance. The exact value is the estimator's limit for infinitely many draws, computed in closed form from the surrogate's moments. Errors below are a sigma over its reference, less one, and a comparison lies outside where it differs by more than 10 % or 1 ps.

Method b's error against method a has two parts. The propagation error is the exact value against method a: it measures the quadratic surrogate of method b's threshold runs with independent devices under the kit's own sigma of each instance. The model error is method b's sigma against that exact value. Method b's model error measures the lumped sigma_VT against the kit's own sigma of each instance. Method c's surrogate comes from its own injection runs, so method b's exact value does not split method c's error, and method c is compared with method a alone.

The table points come from `python -m odspreadbench lib --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 --out build/ci/lib on commit 91e96fe and python -m odspreadbench lib --corner tt_025C_1v80 --out lib on commit 91e96fe and python -m odspreadbench method-c --corner tt_025C_1v80 on commit 91e96fe`, the check points from `python -m odspreadbench check-sigma lib/odspreadbench__tt_025C_1v80.lib --sample build/ci/lib/odspreadbench__tt_025C_1v80.lib on commit 91e96fe` and the choice from `python -m odspreadbench check-sigma lib/odspreadbench__tt_025C_1v80.lib --seeds 201-400 --score --report build/verify/sigma_seeds on commit 91e96fe`. This file and `methods_tt_025C_1v80.png` are written by `python -m odspreadbench methods` from those runs.

## Method b against method a

| arc class | comparisons (table, check) | median error | median magnitude | worst error | worst at | outside 10 % or 1 ps |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 920 (880, 40) | +7.8 % | 7.8 % | +10.0 % (+0.183 ps) | sky130_fd_sc_hd__nand3_1 B fall 0.0531329 ns 0.00128858 pF (grid) | 0 |
| delay late | 920 (880, 40) | +8.4 % | 8.4 % | +11.5 % (+4.791 ps) | sky130_fd_sc_hd__nand3_1 B fall 0.0531329 ns 0.146494 pF (grid) | 162 |
| transition early | 920 (880, 40) | +7.7 % | 7.7 % | +36.9 % (+0.024 ps) | sky130_fd_sc_hd__inv_1 A fall 0.0531329 ns 0.00356533 pF (grid) | 0 |
| transition late | 920 (880, 40) | +8.7 % | 8.7 % | +22.6 % (+0.006 ps) | sky130_fd_sc_hd__inv_1 A fall 0.0230506 ns 0.0005 pF (grid) | 171 |

The median error of each cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | +9.0 % | +9.0 % | +8.9 % | +9.1 % |
| sky130_fd_sc_hd__inv_1 | rise | -1.2 % | -1.8 % | -1.3 % | -1.8 % |
| sky130_fd_sc_hd__nand3_1 | fall | +8.6 % | +10.2 % | +7.8 % | +11.1 % |
| sky130_fd_sc_hd__nand3_1 | rise | -1.3 % | -0.9 % | -1.2 % | -0.8 % |

## Method c against method a

| arc class | comparisons (table, check) | median error | median magnitude | worst error | worst at | outside 10 % or 1 ps |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 880 (880, 0) | +79.8 % | 79.8 % | +136.1 % (+33.564 ps) | sky130_fd_sc_hd__inv_1 A fall 0.01 ns 0.181284 pF (grid) | 778 |
| delay late | 880 (880, 0) | +84.3 % | 84.3 % | +142.5 % (+38.134 ps) | sky130_fd_sc_hd__inv_1 A fall 0.01 ns 0.181284 pF (grid) | 761 |
| transition early | 880 (880, 0) | +140.6 % | 140.6 % | +3146.9 % (+0.919 ps) | sky130_fd_sc_hd__inv_1 A fall 0.282311 ns 0.0005 pF (grid) | 729 |
| transition late | 880 (880, 0) | +141.3 % | 141.3 % | +1946.8 % (+1.073 ps) | sky130_fd_sc_hd__inv_1 A fall 0.282311 ns 0.0005 pF (grid) | 732 |

The median error of each cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | +81.1 % | +84.6 % | +171.5 % | +180.1 % |
| sky130_fd_sc_hd__inv_1 | rise | +100.0 % | +97.7 % | +142.2 % | +141.3 % |
| sky130_fd_sc_hd__nand3_1 | fall | +65.4 % | +67.6 % | +88.0 % | +96.1 % |
| sky130_fd_sc_hd__nand3_1 | rise | +97.6 % | +97.6 % | +141.5 % | +141.9 % |

![Errors of each method and of the propagation against corrected method a](methods_tt_025C_1v80.png)

## Propagation error

The surrogate's exact value under the kit's own sigma of each instance against corrected method a.

| arc class | comparisons (table, check) | median error | median magnitude | worst error | worst at | outside 10 % or 1 ps |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 920 (880, 40) | -0.1 % | 0.1 % | -2.6 % (-0.133 ps) | sky130_fd_sc_hd__nand3_1 B rise 0.428616 ns 0.0005 pF (grid) | 0 |
| delay late | 920 (880, 40) | +0.1 % | 0.2 % | +1.6 % (+0.132 ps) | sky130_fd_sc_hd__nand3_1 C rise 0.650743 ns 0.0005 pF (grid) | 0 |
| transition early | 920 (880, 40) | -0.1 % | 0.6 % | +27.8 % (+0.018 ps) | sky130_fd_sc_hd__inv_1 A fall 0.0531329 ns 0.00356533 pF (grid) | 0 |
| transition late | 920 (880, 40) | +0.2 % | 0.6 % | -16.2 % (-0.059 ps) | sky130_fd_sc_hd__nand3_1 A fall 0.0531329 ns 0.0005 pF (grid) | 0 |

The median propagation error of each cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | +0.0 % | -0.1 % | +0.1 % | -0.2 % |
| sky130_fd_sc_hd__inv_1 | rise | -0.0 % | +0.0 % | -0.0 % | -0.0 % |
| sky130_fd_sc_hd__nand3_1 | fall | -0.3 % | +0.5 % | -0.9 % | +1.1 % |
| sky130_fd_sc_hd__nand3_1 | rise | -0.1 % | +0.0 % | -0.0 % | +0.0 % |

Comparisons outside 10 % or 1 ps, by cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | rise | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | fall | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | rise | 0 | 0 | 0 | 0 |

## Model error of method b

Method b's sigma against the surrogate's exact value.

| arc class | comparisons (table, check) | median error | median magnitude | worst error | worst at | outside 10 % or 1 ps |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 920 (880, 40) | +8.3 % | 8.3 % | +9.8 % (+0.379 ps) | sky130_fd_sc_hd__nand3_1 B fall 0.122474 ns 0.00128858 pF (grid) | 0 |
| delay late | 920 (880, 40) | +8.6 % | 8.6 % | +10.0 % (+3.024 ps) | sky130_fd_sc_hd__nand3_1 B fall 0.428616 ns 0.0912535 pF (grid) | 23 |
| transition early | 920 (880, 40) | +8.1 % | 8.1 % | +13.1 % (+0.004 ps) | sky130_fd_sc_hd__inv_1 A fall 0.282311 ns 0.0005 pF (grid) | 0 |
| transition late | 920 (880, 40) | +8.6 % | 8.6 % | +13.9 % (+0.008 ps) | sky130_fd_sc_hd__inv_1 A fall 0.282311 ns 0.0005 pF (grid) | 20 |

The median model error of each cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | +9.0 % | +9.1 % | +8.9 % | +9.3 % |
| sky130_fd_sc_hd__inv_1 | rise | -1.3 % | -1.8 % | -1.3 % | -1.8 % |
| sky130_fd_sc_hd__nand3_1 | fall | +8.9 % | +9.7 % | +8.8 % | +9.9 % |
| sky130_fd_sc_hd__nand3_1 | rise | -1.2 % | -0.7 % | -1.2 % | -0.7 % |

Comparisons outside 10 % or 1 ps, by cell and output edge:

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | rise | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | fall | 0 | 23 | 0 | 20 |
| sky130_fd_sc_hd__nand3_1 | rise | 0 | 0 | 0 | 0 |

## Cause

The kit draws each device's `delvto` with a sigma that carries width and length factors for the nfet, which the area law of method b does not follow, so its sigma_VT is off by the amounts below at the cell geometries. A delay that one device moves linearly carries that device's sigma_VT error exactly, so a falling output, which the nfets pull down, should carry the nfet's and a rising output the pfet's.

| geometry | A_VT / sqrt(W L) (mV) | kit expression (mV) | method b against the kit |
| --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | 35.16 | 32.19 | +9.2 % |
| pfet_01v8 1/0.15 | 14.93 | 15.12 | -1.3 % |

Method b: The model's error is the larger part of the median error in every class. On falling outputs the model's median error lies between +8.8 and +9.9 % against the nfet's sigma_VT error of +9.2 % at the cells' geometries. On rising outputs the model's median error lies between -1.8 and -0.7 % against the pfet's sigma_VT error of -1.3 % at the cells' geometries.

Method c: Its median error is +79.8 to +84.3 % on delays and +140.6 to +141.3 % on transitions, and reaches +3146.9 % on a transition. Eq. 4a lies above the kit's Monte Carlo in strong-inversion saturation, as the device report shows. The injection scales the channel current at each bias, which changes the rate of the output edge, while the kit's threshold shift moves the current along the input ramp and so moves the edge in time at nearly its own rate, so transitions carry the larger error.

## Choice of method

Each method's grid tables are interpolated at the check points and compared with the corrected Monte Carlo of seeds 201 to 400, which built no table, within the sigma check's class bound. An arc (cell, related pin, output edge and quantity) meets the bound where both its early and its late sigma do at every check point. Method a enters with its plain tables of seeds 1 to 200, because its corrected tables share the reference's surrogate.

| method | arcs that meet the bound | comparisons outside | median error magnitude | worst error | worst at |
| --- | --- | --- | --- | --- | --- |
| method a (plain, seeds 1 to 200) | 15 of 16 | 1 of 160 | 5.6 % | +176.3 % | sky130_fd_sc_hd__inv_1 A fall transition early at 0.08 ns, 0.006 pF |
| method b | 10 of 16 | 19 of 160 | 7.4 % | +222.6 % | sky130_fd_sc_hd__inv_1 A fall transition early at 0.08 ns, 0.006 pF |
| method c | 0 of 16 | 160 of 160 | 94.6 % | +1073.0 % | sky130_fd_sc_hd__inv_1 A fall transition early at 0.08 ns, 0.006 pF |

The choice is method a (plain, seeds 1 to 200), and the library at this corner carries method a with method b's control variate. Method c is not chosen, and the pending list names it with its figures.

## Plain and corrected Monte Carlo

The median relative half-width of the 95 % bootstrap interval at the table points, its two parts, and the median change that the control variate makes. The residual part is the interval of the sample estimate less the surrogate's estimate on the same draws. The exact-value part is the draw error of the exact value, which is zero in closed form.

| arc class | estimates | plain half-width | corrected half-width | residual part | exact-value part | corrected over plain, less one |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 880 | 11.6 % | 0.20 % | 0.20 % | 0.00 % | -1.1 % |
| delay late | 880 | 11.0 % | 0.18 % | 0.18 % | 0.00 % | -0.6 % |
| transition early | 880 | 12.3 % | 0.58 % | 0.58 % | 0.00 % | -1.0 % |
| transition late | 880 | 12.2 % | 0.55 % | 0.55 % | 0.00 % | -2.7 % |

## Transient runs

| cell | table points | method a runs (decks) | method b runs (decks) | method a over method b | method c runs (decks) | method a over method c |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | 110 | 22000 (200) | 590 (129) | 37.3 | 660 (70) | 33.3 |
| sky130_fd_sc_hd__nand3_1 | 110 | 66000 (200) | 4406 (135) | 15.0 | 4426 (184) | 14.9 |
