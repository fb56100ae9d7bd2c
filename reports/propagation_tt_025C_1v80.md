# Surrogate variants at tt_025C_1v80

Methods b and c share one surrogate: the logarithm of each crossing time from the ramp start and of each slew, quadratic in each device's shift, with the devices independent. Its error against the kit Monte Carlo is the propagation error of the methods report, the same for both methods. At each point below, the cell is run with every device alone at z = +-1, +-2 and +-3 and with every pair of devices at (+-1, +-1), z in units of the lumped sigma_VT. Each variant is evaluated at the drawn `delvto` of seeds 1 to 200 of a Monte Carlo of that point alone, and its early and late sigma are compared with the Monte Carlo's own, so that both see the same draws. The interval is the 95 % paired bootstrap interval of the difference.

| variant | description |
| --- | --- |
| quadratic | the project's surrogate: z = +-1, and +-2 where its rule asks |
| cubic | a cubic in each device through z = +-1, +-2 and +-3 by least squares |
| quadratic with pairs | the quadratic with a cross term for every pair of devices |
| cubic with pairs | the cubic with a cross term for every pair of devices |

This file is written by `python -m odspreadbench propagation --point sky130_fd_sc_hd__inv_1,A,fall,0.0531329,0.00356533 --point sky130_fd_sc_hd__nand3_1,A,fall,0.0531329,0.0005 --point sky130_fd_sc_hd__nand3_1,B,rise,0.4286163,0.0005 --point sky130_fd_sc_hd__nand3_1,C,rise,0.650743,0.0005 on commit afb4d98`.

## Largest error of early and late

| cell | arc | edge | slew (ns) | load (pF) | quantity | Monte Carlo late (ps) | quadratic | cubic | quadratic with pairs | cubic with pairs | closest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | A | fall | 0.0531329 | 0.00356533 | delay | 1.8900 | +0.0 % | +0.0 % | -0.0 % | +0.0 % | cubic with pairs |
| sky130_fd_sc_hd__inv_1 | A | fall | 0.0531329 | 0.00356533 | transition | 0.1148 | +32.4 % | +1.8 % | +32.8 % | +2.0 % | cubic |
| sky130_fd_sc_hd__nand3_1 | A | fall | 0.0531329 | 0.0005 | delay | 1.7512 | +0.1 % | +0.1 % | +0.0 % | +0.0 % | cubic with pairs |
| sky130_fd_sc_hd__nand3_1 | A | fall | 0.0531329 | 0.0005 | transition | 0.3691 | -15.9 % | -13.0 % | -9.7 % | -11.9 % | quadratic with pairs |
| sky130_fd_sc_hd__nand3_1 | B | rise | 0.428616 | 0.0005 | delay | 4.8589 | -2.4 % | -2.5 % | +0.1 % | -0.1 % | quadratic with pairs |
| sky130_fd_sc_hd__nand3_1 | B | rise | 0.428616 | 0.0005 | transition | 1.8190 | +1.2 % | +0.9 % | +0.8 % | +0.3 % | cubic with pairs |
| sky130_fd_sc_hd__nand3_1 | C | rise | 0.650743 | 0.0005 | delay | 7.7192 | -1.8 % | -1.8 % | +0.1 % | -0.1 % | cubic with pairs |
| sky130_fd_sc_hd__nand3_1 | C | rise | 0.650743 | 0.0005 | transition | 2.9776 | +2.0 % | +1.6 % | +1.2 % | +0.6 % | cubic with pairs |

## sky130_fd_sc_hd__inv_1 A fall delay at 0.0531329 ns, 0.00356533 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 1.7244 | 1.7242 | -0.0 % | -0.1 to +0.0 % |
| quadratic | late | 1.8900 | 1.8906 | +0.0 % | -0.0 to +0.1 % |
| cubic | early | 1.7244 | 1.7246 | +0.0 % | -0.0 to +0.1 % |
| cubic | late | 1.8900 | 1.8906 | +0.0 % | -0.0 to +0.1 % |
| quadratic with pairs | early | 1.7244 | 1.7240 | -0.0 % | -0.0 to -0.0 % |
| quadratic with pairs | late | 1.8900 | 1.8900 | +0.0 % | -0.0 to +0.0 % |
| cubic with pairs | early | 1.7244 | 1.7244 | -0.0 % | -0.0 to +0.0 % |
| cubic with pairs | late | 1.8900 | 1.8901 | +0.0 % | -0.0 to +0.0 % |

## sky130_fd_sc_hd__inv_1 A fall transition at 0.0531329 ns, 0.00356533 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 0.0565 | 0.0748 | +32.4 % | +15.4 to +40.7 % |
| quadratic | late | 0.1148 | 0.1256 | +9.4 % | +0.9 to +13.6 % |
| cubic | early | 0.0565 | 0.0573 | +1.4 % | -1.4 to +6.0 % |
| cubic | late | 0.1148 | 0.1169 | +1.8 % | +0.2 to +3.6 % |
| quadratic with pairs | early | 0.0565 | 0.0750 | +32.8 % | +15.9 to +40.9 % |
| quadratic with pairs | late | 0.1148 | 0.1258 | +9.5 % | +0.9 to +13.7 % |
| cubic with pairs | early | 0.0565 | 0.0575 | +1.7 % | -1.1 to +6.2 % |
| cubic with pairs | late | 0.1148 | 0.1171 | +2.0 % | +0.3 to +3.7 % |

## sky130_fd_sc_hd__nand3_1 A fall delay at 0.0531329 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 1.7130 | 1.7133 | +0.0 % | -0.2 to +0.3 % |
| quadratic | late | 1.7512 | 1.7522 | +0.1 % | -0.1 to +0.2 % |
| cubic | early | 1.7130 | 1.7130 | +0.0 % | -0.2 to +0.2 % |
| cubic | late | 1.7512 | 1.7522 | +0.1 % | -0.1 to +0.2 % |
| quadratic with pairs | early | 1.7130 | 1.7138 | +0.0 % | +0.0 to +0.1 % |
| quadratic with pairs | late | 1.7512 | 1.7515 | +0.0 % | -0.0 to +0.0 % |
| cubic with pairs | early | 1.7130 | 1.7135 | +0.0 % | +0.0 to +0.1 % |
| cubic with pairs | late | 1.7512 | 1.7515 | +0.0 % | -0.0 to +0.0 % |

## sky130_fd_sc_hd__nand3_1 A fall transition at 0.0531329 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 0.3549 | 0.3347 | -5.7 % | -11.3 to +0.2 % |
| quadratic | late | 0.3691 | 0.3104 | -15.9 % | -18.9 to -12.2 % |
| cubic | early | 0.3549 | 0.3258 | -8.2 % | -10.5 to -6.1 % |
| cubic | late | 0.3691 | 0.3212 | -13.0 % | -15.2 to -10.4 % |
| quadratic with pairs | early | 0.3549 | 0.3278 | -7.6 % | -13.8 to -1.4 % |
| quadratic with pairs | late | 0.3691 | 0.3332 | -9.7 % | -12.3 to -7.1 % |
| cubic with pairs | early | 0.3549 | 0.3128 | -11.9 % | -14.5 to -8.9 % |
| cubic with pairs | late | 0.3691 | 0.3430 | -7.1 % | -9.2 to -5.0 % |

## sky130_fd_sc_hd__nand3_1 B rise delay at 0.428616 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 5.0100 | 4.8890 | -2.4 % | -3.1 to -1.6 % |
| quadratic | late | 4.8589 | 4.9021 | +0.9 % | +0.2 to +1.5 % |
| cubic | early | 5.0100 | 4.8857 | -2.5 % | -3.1 to -1.7 % |
| cubic | late | 4.8589 | 4.8958 | +0.8 % | +0.1 to +1.3 % |
| quadratic with pairs | early | 5.0100 | 5.0088 | -0.0 % | -0.1 to +0.0 % |
| quadratic with pairs | late | 4.8589 | 4.8626 | +0.1 % | +0.0 to +0.1 % |
| cubic with pairs | early | 5.0100 | 5.0054 | -0.1 % | -0.1 to -0.0 % |
| cubic with pairs | late | 4.8589 | 4.8562 | -0.1 % | -0.1 to -0.0 % |

## sky130_fd_sc_hd__nand3_1 B rise transition at 0.428616 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 1.8492 | 1.8710 | +1.2 % | +0.8 to +1.5 % |
| quadratic | late | 1.8190 | 1.8316 | +0.7 % | +0.3 to +1.0 % |
| cubic | early | 1.8492 | 1.8660 | +0.9 % | +0.5 to +1.3 % |
| cubic | late | 1.8190 | 1.8213 | +0.1 % | -0.1 to +0.4 % |
| quadratic with pairs | early | 1.8492 | 1.8596 | +0.6 % | +0.4 to +0.7 % |
| quadratic with pairs | late | 1.8190 | 1.8337 | +0.8 % | +0.4 to +1.2 % |
| cubic with pairs | early | 1.8492 | 1.8547 | +0.3 % | +0.1 to +0.4 % |
| cubic with pairs | late | 1.8190 | 1.8234 | +0.2 % | +0.1 to +0.4 % |

## sky130_fd_sc_hd__nand3_1 C rise delay at 0.650743 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 7.3731 | 7.2400 | -1.8 % | -2.5 to -0.9 % |
| quadratic | late | 7.7192 | 7.8512 | +1.7 % | +0.7 to +2.5 % |
| cubic | early | 7.3731 | 7.2382 | -1.8 % | -2.5 to -0.9 % |
| cubic | late | 7.7192 | 7.8352 | +1.5 % | +0.4 to +2.4 % |
| quadratic with pairs | early | 7.3731 | 7.3688 | -0.1 % | -0.1 to +0.0 % |
| quadratic with pairs | late | 7.7192 | 7.7308 | +0.1 % | -0.0 to +0.5 % |
| cubic with pairs | early | 7.3731 | 7.3671 | -0.1 % | -0.1 to -0.0 % |
| cubic with pairs | late | 7.7192 | 7.7136 | -0.1 % | -0.2 to +0.0 % |

## sky130_fd_sc_hd__nand3_1 C rise transition at 0.650743 ns, 0.0005 pF

| variant | sigma | Monte Carlo (ps) | surrogate (ps) | error | paired interval |
| --- | --- | --- | --- | --- | --- |
| quadratic | early | 2.6583 | 2.7110 | +2.0 % | +0.8 to +3.2 % |
| quadratic | late | 2.9776 | 2.9792 | +0.1 % | -0.5 to +0.6 % |
| cubic | early | 2.6583 | 2.7008 | +1.6 % | +0.6 to +2.4 % |
| cubic | late | 2.9776 | 2.9611 | -0.6 % | -1.0 to -0.1 % |
| quadratic with pairs | early | 2.6583 | 2.6770 | +0.7 % | +0.0 to +1.6 % |
| quadratic with pairs | late | 2.9776 | 3.0146 | +1.2 % | +0.6 to +1.9 % |
| cubic with pairs | early | 2.6583 | 2.6673 | +0.3 % | +0.0 to +0.7 % |
| cubic with pairs | late | 2.9776 | 2.9964 | +0.6 % | +0.3 to +1.0 % |
