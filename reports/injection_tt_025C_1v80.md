# Method c injection levels

Written by `python -m odspreadbench injection on commit 45c672a`.

Method c injects, beside each moved device, a current that scales the device's channel current by exp(z s) - 1. The channel current is the drain current of a static copy of the device, whose models have BSIM4's intrinsic charge turned off (xpart below zero) and every overlap, fringing and junction capacitance at zero, less that of a channel-less twin of the copy, which carries the same junction leakage. Both copies are driven from the real terminals through unity voltage sources, so in a transient the channel current is the DC current at the instantaneous voltages and holds none of the moved device's own charge currents. The inversion levels of Eq. 6 of "MOSFET Mismatch Modeling: A New Approach" are read from that current through Eq. 1: i_f - i_r = I_ch / I_S together with F(i_f) - F(i_r) = V_DS / phi_t, which 4 Newton nodes solve in ngspice. The levels then need only I_S and phi_t of the saturation-region set, and the slope factor reaches s only through N_oi / N*^2, which is carried from the set that N_oi was fitted with.

The comparison runs each inverter device alone on a grid of 10 gate-source by 10 drain-source voltages over the inverter's input and output ranges (V_DS from 10 mV to the supply), at every supply of the corner file. At each point the injection's levels and the N_oi term of its s are set against those that the device's own BSIM drain current gives through the same two equations and the same I_S. The earlier form, which took the levels from the terminal voltages through Eq. 1 with the fitted V_T0 and n, is given beside it.

## Parameters

| device | V_T0 (V) | n | I_S (A) | N* (m^-2) | N_oi (m^-2) | N_oi / N*^2 (m^2) | weak-inversion s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | 0.6851 | 1.500 | 7.959e-07 | 2.0029e+15 | 2.5551e+17 | 6.369e-14 | 80.82 % |
| pfet_01v8 1x0.15 | 0.6571 | 2.561 | 1.227e-06 | 3.3529e+15 | 7.2319e+16 | 6.433e-15 | 20.71 % |

## Levels over the inverter's ranges

The level column gives i_f at V_GS = V_DS = V_DD. Each ratio column gives the point of the grid that lies furthest from 1, with V_GS and V_DS in volts.

| corner | device | points | i_f from BSIM's current | i_f from the channel current | i_f from the voltages | s from the channel current over BSIM's | at | s from the voltages over BSIM's, range | furthest at | i_f from the channel current over BSIM's | at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | nfet_01v8 0.65x0.15 | 100 | 372.1 | 372.1 | 763 | 1.0000006 | 0, 1.8 | 0.4392 to 1.0195 | 1.8, 0.4 | 0.04509 | 0, 0.6 |
| tt_025C_1v80 | pfet_01v8 1x0.15 | 100 | 149.1 | 149.1 | 275.2 | 1.0000006 | 0, 1.8 | 0.2367 to 1.0000 | 1.8, 0.01 | 0.9373 | 0, 0.4 |
| tt_025C_0v76 | nfet_01v8 0.65x0.15 | 100 | 5.137 | 5.137 | 9.043 | 1.0000002 | 0.169, 0.76 | 0.5249 to 1.0000 | 0.76, 0.01 | 0.04503 | 0, 0.676 |
| tt_025C_0v76 | pfet_01v8 1x0.15 | 100 | 2.402 | 2.402 | 7.494 | 1.0000002 | 0, 0.76 | 0.4166 to 0.9999 | 0.76, 0.01 | 0.9351 | 0, 0.338 |

Over both supplies and both devices, s from the channel current lies within 6.4e-07 of s from BSIM's current at every point (the furthest at tt_025C_1v80, pfet_01v8 1x0.15), and the command fails past 1e-04. The level itself departs from BSIM's only where the drain junction's leakage, which the channel-less twin takes out, is most of the drain current (gate at 0 V), and there s sits on its weak-inversion plateau. The voltage form gave s down to 0.237 of BSIM's (tt_025C_1v80, pfet_01v8 1x0.15).

The comparison is made at rest. In a transient the static copy still gives the DC current, and the injected-charge test bounds the charge that the injection carries up to the output crossing against a DC replay of the run's waveforms within 2 % at inv_1's fastest and middle points.

## Hand check

At V_GS = V_DS = 1.8 V the nfet_01v8 0.65x0.15 carries 296.2 uA, or 372.1 I_S. In saturation i_r is nil, so i_f is that current, 372.1, and the injection gives 372.1. From the voltages, V_P = (1.8 - 0.6851) / 1.500 puts (V_P - V_S) / phi_t at 28.92, and q + ln q = 29.92 gives q = 26.64 and i_f = 763. The N_oi term of s goes as sqrt(ln(1 + i_f) / i_f), so the voltage form's s is sqrt((ln 764 / 763) / (ln 373 / 372)) = 0.739 of BSIM's, as the table's 0.739.

## B_ISQ

The table sets Eq. 6 against the kit Monte Carlo of the device report ("Device mismatch of nfet_01v8 and pfet_01v8", section "Eq. 6 against the kit Monte Carlo") at the inverter's geometries and the target levels 10 and 100, with the report's own i_f and i_r, N_oi of the mismatch file and B_ISQ at zero, at its device type's fit and at the fit of the geometry alone.

| geometry | region | target level | i_f | Monte Carlo (%) | first-order threshold over Monte Carlo | Eq. 6 over Monte Carlo, B_ISQ zero | of the type | of the geometry |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 0.65x0.15 | linear | 10 | 10.73 | 31.38 | 0.975 | 0.816 | 0.825 | 0.821 |
| nfet_01v8 0.65x0.15 | linear | 100 | 109.2 | 8.38 | 0.989 | 0.951 | 1.051 | 1.012 |
| nfet_01v8 0.65x0.15 | saturation | 10 | 10.4 | 41.98 | 0.988 | 0.931 | 0.936 | 0.934 |
| nfet_01v8 0.65x0.15 | saturation | 100 | 94.77 | 12.89 | 0.989 | 1.376 | 1.406 | 1.394 |
| pfet_01v8 1x0.15 | linear | 10 | 9.654 | 5.73 | 1.010 | 1.204 | 1.204 | 1.204 |
| pfet_01v8 1x0.15 | linear | 100 | 67.06 | 1.58 | 1.013 | 1.658 | 1.658 | 1.658 |
| pfet_01v8 1x0.15 | saturation | 10 | 9.482 | 7.94 | 1.010 | 1.298 | 1.298 | 1.298 |
| pfet_01v8 1x0.15 | saturation | 100 | 69.48 | 2.54 | 1.012 | 2.018 | 2.018 | 2.018 |

B_ISQ is set to zero for both device types. The kit draws a threshold shift and nothing else, so it holds no current-factor mismatch for B_ISQ to describe. The nfet's fitted value (1.17 % um for the type) falls with the device's size when each geometry is fitted alone (2.22, 0.907, 0.243, 0 % um), so it is no device constant, and the type's value lies between the two cell geometries' own. At nfet_01v8 0.65x0.15 it moves Eq. 6 only at the linear point of target level 100, from 0.951 of the Monte Carlo at zero to 1.012 with the geometry's value and 1.051 with the type's. At the other three points the three choices lie within 0.031 of each other, far inside Eq. 4a's own departure from the kit. In saturation at target level 100, the region of the switching nfet at the output crossing at 1.8 V, Eq. 6 is already 1.376 of the Monte Carlo at zero, and every B_ISQ raises it. The pfet's fit is zero at every geometry, and Eq. 4a alone already lies above the kit at all four of its points.

The B_ISQ term stays in the injection as a variable of its own, so a later choice scales the stored sensitivity without a new run. With B_ISQ at zero the planted fault that drops it from Eq. 6 moves no sigma, and it stays on the pending list.
