# Methods at tt_025C_1v80

Method b takes one A_VT for each device type from the device stage and gives each device sigma_VT = A_VT / sqrt(W L). At every table point and side state the cell is run with mismatch off, once at nominal and once with each device's `delvto` at plus and minus its sigma_VT, with runs at twice that where a logarithm moves by more than 0.1. The logarithm of the output crossing time from the start of the input ramp, and of each slew, is fitted as a quadratic in the device's shift, the devices add independently, and 100,000 draws of that surrogate go through the same estimator as the Monte Carlo.

Method a is the kit Monte Carlo of seeds 1 to 200 with method b's control variate: the sample estimate, less the surrogate's estimate over the drawn `delvto` of the same samples, plus the surrogate's value under the kit's own sigma of each instance. Errors below are method b's early or late sigma over that corrected estimate, less one, and a comparison lies outside where it differs by more than 10 % or 1 ps.

The table points come from `python -m odspreadbench lib --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 --out build/ci/lib on commit 8a4a66f and python -m odspreadbench lib --corner tt_025C_1v80 --out lib on commit eb4e457` and the check points from `python -m odspreadbench check-sigma lib/odspreadbench__tt_025C_1v80.lib --sample build/ci/lib/odspreadbench__tt_025C_1v80.lib on commit 8a4a66f`. This file and `methods_tt_025C_1v80.png` are written by `python -m odspreadbench methods` from those runs.

## Method b against method a

| arc class | comparisons (table, check) | median error | median magnitude | worst error | worst at | outside 10 % or 1 ps |
| --- | --- | --- | --- | --- | --- | --- |
| delay early | 920 (880, 40) | +7.8 % | 7.8 % | +9.5 % | sky130_fd_sc_hd__nand3_1 B fall 0.0531329 ns 0.00128858 pF (grid) | 0 |
| delay late | 920 (880, 40) | +8.6 % | 8.6 % | +11.3 % | sky130_fd_sc_hd__nand3_1 B fall 0.0531329 ns 0.146494 pF (grid) | 127 |
| transition early | 920 (880, 40) | +7.7 % | 7.7 % | +37.3 % | sky130_fd_sc_hd__inv_1 A fall 0.0531329 ns 0.00356533 pF (grid) | 0 |
| transition late | 920 (880, 40) | +8.9 % | 8.9 % | +23.1 % | sky130_fd_sc_hd__inv_1 A fall 0.0230506 ns 0.0005 pF (grid) | 165 |

The median error of each cell and output edge shows where it comes from. A falling output of these cells is pulled down by nfets and a rising one by pfets, so method b over method a should be near the nfet's and the pfet's sigma_VT over the kit's, in the next section.

| cell | output edge | delay early | delay late | transition early | transition late |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | fall | +9.0 % | +9.4 % | +8.8 % | +9.5 % |
| sky130_fd_sc_hd__inv_1 | rise | -1.2 % | -1.2 % | -1.2 % | -1.3 % |
| sky130_fd_sc_hd__nand3_1 | fall | +8.7 % | +9.9 % | +7.9 % | +10.9 % |
| sky130_fd_sc_hd__nand3_1 | rise | -1.2 % | -1.2 % | -1.1 % | -1.1 % |

![Errors of method b against corrected method a](methods_tt_025C_1v80.png)

## Method b against the kit's own sigma

The kit draws each device's `delvto` with a sigma that carries width and length factors for the nfet, which the area law of method b does not follow, so its sigma_VT is off by the amounts below at the cell geometries. These errors are the expected cause of most of the difference above.

| geometry | A_VT / sqrt(W L) (mV) | kit expression (mV) | method b against the kit |
| --- | --- | --- | --- |
| nfet_01v8 0.65/0.15 | 35.16 | 32.19 | +9.2 % |
| pfet_01v8 1/0.15 | 14.93 | 15.12 | -1.3 % |

## Plain and corrected Monte Carlo

The median relative half-width of the 95 % bootstrap interval at the table points, and the median change that the control variate makes.

| arc class | estimates | plain half-width | corrected half-width | corrected over plain, less one |
| --- | --- | --- | --- | --- |
| delay early | 880 | 11.6 % | 0.6 % | -0.9 % |
| delay late | 880 | 11.0 % | 0.6 % | -0.7 % |
| transition early | 880 | 12.3 % | 0.7 % | -1.0 % |
| transition late | 880 | 12.2 % | 0.7 % | -2.6 % |

## Transient runs

| cell | table points | method a runs (decks) | method b runs (decks) | method a over method b | device and state sets with runs at twice sigma |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | 110 | 22000 (200) | 590 (129) | 37.3 | 20 |
| sky130_fd_sc_hd__nand3_1 | 110 | 66000 (200) | 4406 (135) | 15.0 | 58 |
