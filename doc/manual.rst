odspreadbench
=============

odspreadbench measures the delay and slew spread that local mismatch gives a small set of sky130A standard cells, and writes it as LVF sigma tables (``ocv_sigma``) on plain NLDM tables in a Liberty file that OpenSTA reads. The cells are the project's own SPICE netlists, drawn from ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, and every table value comes from ngspice runs of those netlists with the PDK's own device models. The nominal tables are run with mismatch off. The early and late sigma tables come from Monte Carlo with the kit's local mismatch switched on (method a), with the sampling error taken out by a control variate built from method b, the lumped threshold model.

Each netlist carries the name, port order and device sizes of its ``sky130_fd_sc_hd`` twin, so that ``signoff run`` can compare its nominal tables with the kit's. The twins use ``pfet_01v8_hvt`` where these cells use ``pfet_01v8``, so rise delays differ from the kit's tables. This release holds the following cells at the corner ``tt_025C_1v80``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices (W/L in um)
   * - ``sky130_fd_sc_hd__inv_1``
     - ``Y = !A``
     - nfet 0.65/0.15, pfet 1/0.15
   * - ``sky130_fd_sc_hd__nand3_1``
     - ``Y = !(A & B & C)``
     - three parallel pfets 1/0.15, a stack of three nfets 0.65/0.15 with A next to the output
   * - ``sky130_fd_sc_hd__inv_4``
     - ``Y = !A``
     - four nfet fingers 0.65/0.15, four pfet fingers 1/0.15
   * - ``sky130_fd_sc_hd__nor2_1``
     - ``Y = !(A | B)``
     - two parallel nfets 0.65/0.15, a stack of two pfets 1/0.15 with B next to the output
   * - ``sky130_fd_sc_hd__a21oi_1``
     - ``Y = !((A1 & A2) | B1)``
     - nfets 0.65/0.15 (A1 over A2 in a stack, A1 next to the output, and B1 alone), pfets 1/0.15 (A1 and A2 in parallel from the supply, B1 between them and the output)

Each netlist has a test that holds one nominal delay to a second simulation (``tests/test_cells_netlists.py``). The netlist of a transmission-gate ``sky130_fd_sc_hd__mux2_1`` (``X = (A0 & !S) | (A1 & S)``) is built and tested the same way but is not listed, because its Monte Carlo on the table grid was not run. It uses transmission gates, as the specification asks, where its twin uses clocked inverters. Its select inverter, input inverters and gates are 0.42/0.15 and its output inverter is the twin's 0.65/0.15 and 1/0.15. The Liberty form of its select pin, the check points of a pin with a timing group for each sense and ``designs/select.v`` are ready for it. ``signoff run`` on a mux Liberty from the project's writer, with nominal tables of the project's runs and made-up sigma, passed its liberty and arcs checks for both groups of S.

The cell list, with output pins and functions, is ``cells/cells.toml``, and each netlist is ``cells/<cell>.spice``. Every device is a separate instance, so every device draws its own mismatch.

Each device is a subcircuit instance of the kit device on one line, with its width ``w`` and length ``l`` in um and no other instance parameter. The netlist reader refuses a device without both, with any other parameter, or with a continuation line, and it refuses any other element inside the cell. A missing length is not an error in ngspice, which takes the model's default instead. In ``tests/test_inputs.py`` the typo ``i=0.15`` for ``l=0.15`` on the nfet of inv_1 raises its fall delay at the middle of the twin grid from 80.4 ps to 194.6 ps, with no word from ngspice.

Flow
----

Data moves in one direction, from the PDK to the written library, and each stage writes its results under ``build/`` before the next stage reads them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Reads
     - Writes
   * - kit
     - the header of ``sky130_fd_sc_hd__tt_025C_1v80.lib``, index grid and LEF size of the twin, model files of the PDK
     - ``build/kit/header_<corner>.json``, ``build/kit/models/tt_nominal.spice``, ``build/kit/models/tt_mismatch.spice``
   * - nominal
     - cell list and netlist, ``decks/arc.sp``, nominal models
     - ``nominal.csv``, ``capacitance.csv``
   * - Monte Carlo (method a)
     - cell list and netlist, ``decks/arc.sp``, mismatch models
     - ``mc.csv``, ``delvto.csv``
   * - estimator
     - ``nominal.csv``, Monte Carlo samples
     - ``sigma_a.csv``
   * - method b
     - cell list and netlist, ``decks/arc.sp``, nominal models, ``cells/mismatch.toml``
     - ``sigma_b.csv``, ``instances.csv``, ``runs.json``
   * - control variate
     - Monte Carlo samples, ``delvto.csv``, method b's surrogate
     - ``sigma_a_corrected.csv``
   * - Liberty
     - nominal, capacitance and sigma results of every cell
     - ``lib/odspreadbench__<corner>.lib`` (or the folder given by ``--out``)
   * - sigma check
     - listed Liberty files, ``verify/points.toml``
     - ``build/verify/sigma.md``, ``.csv`` and ``.json``
   * - mapping
     - listed Liberty files, ``designs/``, ``synth/``
     - ``build/map/<library>.<design>.v``
   * - timed paths
     - listed Liberty files, mapped designs, ``sta/paths.tcl``
     - ``build/verify/paths.csv`` and ``.json``

The per-cell files are placed in ``build/cells/<corner>/<cell>/``.

Kit stage
~~~~~~~~~

Thresholds, units and operating conditions are read from the header of the tt Liberty of ``sky130_fd_sc_hd`` and copied into the written library. The only other values taken from a shipped Liberty are the twin's ``index_1`` and ``index_2`` of ``cell_rise``. No table value is copied. The area is the ``SIZE`` of the twin in the LEF of the PDK.

The combined model library of the PDK is slow to parse, so the kit stage writes pruned copies that hold the corner's parameter files, ``models_global.spice`` and only the ``nfet_01v8`` and ``pfet_01v8`` subcircuits, with ``MC_MM_SWITCH`` at 0 (nominal) or 1 (mismatch). Each instance draws its ``delvto`` when it is instantiated, so the pruned and the full library give the same draw for a given seed. ``tests/test_kit.py`` holds the two to equal operating points and draws at two seeds.

Runs
~~~~

Every simulation is a job with one deck and one ngspice process, run in the folder of its worker (``build/runs/worker-<pid>/``). Each run folder contains a ``.spiceinit`` holding ``set num_threads=1``. The installed ngspice ignores ``OMP_NUM_THREADS``, and parallel workers slow down badly without this line.

The job key is the SHA-256 of the ngspice version, the deck text and the files that the deck includes. A finished job's parsed measurements are kept under ``build/cache/`` by that key, written to a temporary name and renamed, so an interrupted run loses nothing that finished. A stage runs only the jobs whose results are missing. A cache entry that does not read as a table of the job's measurements stops the stage with its path, and deleting it runs the job again. A deck that ngspice rejects, or a measurement that is missing or not a number, stops the stage with the job's label (cell, stage and seed), the first error line of the ngspice log and the path of a copy of the deck and its log under ``build/runs/failed/``. No failed measurement is replaced by a default.

Each transient run holds one rising and one falling input edge. The step limit and the settling time after each edge are set in two passes. A first nominal pass uses a step of a fortieth of the slower of the input ramp and 2 ns/pF times the load, and settles for 0.3 ns plus 60 ns/pF times the load. The second nominal pass and every Monte Carlo run then take a step of a fortieth of the shortest output transition that the pass before measured at that point (times 0.8 or 0.9), and settle for 1.5 delays plus eight of the longest output transitions. A slow ramp into a small load gives an output edge far shorter than the ramp, so a step set by the ramp alone is too coarse for that edge. The pulse corners are breakpoints, so the input crossing needs no steps of its own.

Nominal NLDM tables
~~~~~~~~~~~~~~~~~~~

Arcs are enumerated from the function string. For each related pin, every assignment of the other inputs under which the output follows that pin is a side state, and ``timing_sense`` follows from the function. The timing group without ``when`` carries, for each output edge, the delay, transition and sigma tables of one side state: the arc's only state, or of several its reference state, the one whose nominal delay summed over the whole table is largest (``arcs.reference_state``). A sum over the table does not change state on a tie of delays at one entry, where a choice entry by entry would mix one state's transition with another's between two rows. An arc of several side states (AOI21's B1) also carries each state in a timing group of its own, with ``when`` and ``sdf_cond``, whose tables are that state's alone, so its group without ``when`` repeats the group of the reference state. In the committed library (``make lib`` on commit a7c9db6) B1's reference state is A1&!A2 on both output edges. It is the slowest state at all 120 Y rise entries and at 115 of the 120 Y fall entries, and at the other five another state is slower by at most 0.98 ps. OpenSTA 3.1 uses every group whose ``when`` can hold: a max path takes the largest delay and slew of them and a min path the smallest, so a min path through B1 gets its fastest state. Where the side inputs are held by case analysis, only the group whose ``when`` holds gives the delay, while the output slew is still the largest (max path) or the smallest (min path) of every group of the output and of the arcs from the held pins. The states of AOI21's B1 differ by up to 2 times (39.95 against 20.04 ps at 0.01 ns and 0.5 fF). A non-unate arc (the mux's S) is written as one timing group for each sense, as the kit writes its own mux: the positive unate group holds the states in which the output follows the pin (!A0&A1) and the negative unate group the others (A0&!A1). Each input edge then keeps its own delay, slew and sigma. One group holding the slowest state would give S rising, at 0.08 ns and 6 fF, the 140.2 ps of S falling where the cell gives 107.5 ps, so a min path through S rising would be over 30 ps late.

The input is a straight ramp whose time between the header's lower and upper slew thresholds equals the table slew. The load is an ideal capacitor. Delays are measured between the header's input and output thresholds, and slews between its slew thresholds.

The table grid is the twin's grid with one geometric midpoint added in each of the upper three slew intervals, and with geometric midpoints added twice over in the upper two load intervals (10 slews by 11 loads for every cell). In these intervals the output edge turns from following the input ramp to charging the load, and the nominal values bend sharply. The Monte Carlo, method b and the pin capacitance run on this grid.

The nominal tables start from the table grid and gain points where the bound between points needs them (``flow.nldm_grid``). In each round every side state is run at the geometric middle of every table cell and of each of its four sides. A side of constant load (a slew middle at a grid load) that lies past 0.9 of 5 % or 2 ps splits the slew interval that it lies across at its geometric middle, and a side of constant slew splits its load interval in the same way. A table cell whose middle lies past 0.9 of the bound splits the interval of each of its sides that reaches 0.45 of the bound, and both intervals where neither side does. The grown grid's middles are judged again, for at most six rounds, and a cell whose tables still lie past 0.9 of the bound after them stops the build with its worst middle. The margin of a tenth is kept because in intervals of a ratio of 2.3 to 3.2 the geometric middle lies at 0.36 to 0.40 of the interval and reads down to 0.92 of the error at the arithmetic middle, where a smooth bend peaks. The build also stops where the reference state of a timing group (below) lies more than 5 % or 2 ps below the group's slowest state at a grid point. With a slow input ramp into a light or middle load, the delay is set by the time at which the input crosses the switching device's threshold, and it bends in load faster than a straight line between two grid loads follows. With a ramp near 0.08 ns into the lightest loads, the output of a stack of two pfets whose switching pfet lies next to the output (NOR2's B, and AOI21's B1 with A1 low and A2 high) follows the input ramp, and its rise transition bends sharply in slew along the table's edge of the lightest load, where the middle of the table cell reads only part of the bend. Each cell's tables carry their own ``index_1`` and ``index_2``. In ``make lib`` on commit a7c9db6 the added loads were light ones, each the geometric middle of a table-grid interval (inv_1 2.18 and 5.83 fF, NOR2 1.81 fF, AOI21 1.75 fF, inv_4 9.34 and 30.1 fF), and inv_1, inv_4, NOR2 and AOI21 gained the slew 0.0807 ns, the middle of the third slew interval. For NOR2 and AOI21 the middles of that interval's table cells lie within 0.9 of the bound on the grid without it. The middles of its sides at the lightest load do not: ``make check-between`` on commit e7eef45, with the library of ``make lib`` on 2e08a7e, read NOR2 B's ``rise_transition`` there at 1.35 times the bound and AOI21 B1's under ``!A1&A2`` at 1.29 times. The committed nominal tables are thus 11 slews by 13 loads for inv_1 and inv_4, 11 by 12 for NOR2 and AOI21, and 10 by 11 for NAND3.

The sigma tables keep the table grid, on a template of their own. The plan put them on the twin's 7 by 7 grid with points added only where the sigma check between points needs them, and that was tried on the sigma tables of inv_1, NAND3, inv_4 and NOR2 of the full grid (``make lib`` on commit 53cb033). Each smaller grid of twin points and added midpoints was interpolated at the table points it leaves out, and at the check points against the score of seeds 201 to 400. The twin's 7 by 7 grid put 25 of the 280 check comparisons outside the bound, all of them transitions at the upper slews and loads. A grid of 8 slews by 9 loads met the bound at every check point, but missed it at 22 of the 2,128 table comparisons it leaves out (inv_1's rise transition late at 0.988 ns and 0.0415 pF by 57 %, design review row J1). Only the twin's slews with the upper two slew midpoints, by all 11 loads, met it at both, and that saves a tenth of the runs, so the sigma tables keep the whole table grid, which the nominal tables' added points do not change.

The two points where coarser grids missed (1.0 ns with 0.12 pF, and 1.5 ns with 0.14 pF) stay in the check list of inv_1 and NAND3 on both edges. Note that both lie close to points that the table grid added (0.988 ns, 0.111 pF and 0.142 pF for inv_1), so they test the interpolation little.

Method a: Monte Carlo
~~~~~~~~~~~~~~~~~~~~~

A sample is one ngspice process with one seed from the fixed list 1 to 200. Its deck holds one cell and every arc, side state and point of the table grid. The source ramps and the load are changed with ``alter`` between transient runs. ``alter`` keeps the instance parameters, so every measurement of a sample sees the same mismatch draw. The deck also prints the drawn ``delvto`` of every instance, which is kept in ``delvto.csv``.

Method b: lumped threshold mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each device gets sigma_VT = A_VT / sqrt(W L), with the A_VT of its device type from ``cells/mismatch.toml``, which ``make device`` writes from its fit to the extracted threshold shifts. At every point, one deck with the nominal models holds, for each arc and side state, a nominal run (z = 0) and one run for each device with its ``delvto`` altered to z sigma_VT at z = +1 and -1. ``alter`` keeps an instance parameter for the later runs of a deck, so every run sets the ``delvto`` of every device. Where the logarithm of a crossing time or slew moves by more than 0.1 at z = +1 or -1, the device gets runs at z = +2 and -2 in a second deck for that point. Method b runs at the same step and settling time as method a at each point.

For each arc, side state, edge, point and quantity, the logarithm of the output crossing time counted from the start of the input ramp, and of the slew, is fitted as a quadratic in z for each device, through the nominal run and by least squares over the other runs. The crossing time is used because a delay can be negative. The devices add independently. Early and late sigma come from the estimator below applied to 100,000 draws of this surrogate with a fixed seed, and are written to ``sigma_b.csv``, and the sigma check writes method b's sigma at the check points to ``build/verify/sigma_b.csv``. The build prints the transient runs of method b and of method a for the same table, with their ratio, and keeps them in ``runs.json``.

Method c: ACM current mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Method c moves a device by injecting, across its drain and source, a behavioural current of I_ch (exp(z s) - 1), where I_ch is the device's channel current and s the relative sigma of Eq. 6 of "MOSFET Mismatch Modeling: A New Approach" at the device's instantaneous inversion levels (``odspreadbench/methods/injection.py``). A weak-inversion device thus gets the lognormal current that a threshold shift gives it. The N_oi and B_ISQ terms are injected with z of their own, so that a change of B_ISQ scales stored results without a new run.

The injection must move the channel current alone. The sensed drain current of the moved device also carries its junction and overlap currents and its own intrinsic charge current, so the channel current is taken from two copies of the device instead. The static copy is the kit's subcircuit under the name ``<device>__static`` in ``build/kit/models/tt_static.spice``, which ``kit.static_models`` writes from the pruned nominal models: every one of the 48 binned models of each device type gets ``xpart = -1``, which turns BSIM4's intrinsic charge off in ngspice, and ``cgso``, ``cgdo``, ``cgbo``, ``cgsl``, ``cgdl``, ``cf``, ``cjs``, ``cjsws`` and ``cjswgs`` at zero (the drain's junction parameters default to the source's). The writer fails where a model does not give one of these, since a default would keep a capacitance. Under a gate ramp of 18 V/ns past 0.9 V, with the drain at 0.9 V, the static nfet 0.65/0.15 draws no gate current and a drain current within 4.2e-5 of its DC operating point, where the kit's own device draws 14.6 uA of gate current and a drain current 28.0 % low on the rising edge and 28.1 % high on the falling one (``tests/test_kit.py``). Its channel-less twin is the static copy with the threshold moved out of reach, and carries the same junction leakage. Both are driven from the real terminals through unity voltage-controlled sources so that they load none of them, each with a zero-volt sense of its own, and the channel current is the static copy's current less the twin's. Only the moved device of a run gets the copies, and a run at z = 0 holds the plain instance and its sense alone. The twin's threshold cannot be given on its instance line: the kit folds its ``AGAUSS`` parameter ``swx_vth`` into the instance, and ngspice drops a ``delvto`` or ``swx_vth`` given there without a warning. The twin is therefore placed inside a wrapper subcircuit whose ``.param`` sets the kit's ``sw_vth0_sky130_fd_pr__<device>`` to +5 V (nfet) or -5 V (pfet). That value shadows the global one for the twin alone, and the kit's width and length factors take it to a ``delvto`` of 14.98 V and -15.27 V at the inverter's geometries. The shift is part of the netlist, so it holds in every run of a deck, whatever ``alter`` does to the real devices. With the copies, the off nfet of inv_1 at the output-rise crossing (10 fF, 1.8 V, z = +1) injects 0.060 pA against the on pfet's 139.9 uA. The sensed drain current alone gave 4.6 uA there, and an earlier channel-less copy of the real device, which left its intrinsic charge in, gave -1.57 nA (``tests/test_methods_injection.py``).

With ``level="current"``, which the cell runs use, i_f and i_r come from the channel current through Eq. 1: i_f - i_r = I_ch / I_S together with F(i_f) - F(i_r) = V_DS / phi_t, F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1). In charges q = sqrt(1 + i) - 1 the pair reduces to one unknown, t = ln(q_f / q_r), with q_f - q_r = (I_ch / I_S) / (1 + sqrt(1 + (I_ch / I_S) / tanh(t/2))). Four Newton steps on ln t, each a behavioural node, start from the larger of the linear and saturation limits. The charges are held as logarithms and the Eq. 4a bracket is formed from them as 2 ln(1 + d) / (d (1 + q_r)^2 (2 + d)) with d = (q_f - q_r)/(1 + q_r), which keeps its digits where i_f and i_r are large and close. Every node is clamped where it is used, because between the circuit's Newton iterations a node holds its linear prediction, and an unclamped ``exp`` overflowed a derivative at the start of the input ramp. A channel current against the drain potential has no levels. The static copy's DC current takes the drain potential's sign, but near a potential of zero the two may part by roundoff, so magnitudes are taken, and the levels rise as the potential falls through zero from either side. When the channel current still held the moved device's intrinsic charge current, which flows at a drain potential of zero, the current was floored at 1e-20 I_S at first, and then s jumped from its weak-inversion value to zero there and six of inv_1's narrow decks stopped with a time step too small. The levels need only I_S and phi_t of the geometry's saturation-region set, and N_oi enters s as N_oi / N*^2 with the N* of the set that N_oi was fitted with, because weak-inversion s would otherwise move by the ratio of two slope factors. The ngspice form agrees with a Python solution of the same two equations within 3.4e-7 in i_f, a limit set by the operating point's own convergence, and four steps leave 2.8e-14 in i_f and 4.7e-13 in s in Python (``tests/test_methods_injection_levels.py`` on commit 886a47c). The earlier form, with the levels taken from the terminal voltages through Eq. 1 and the fitted V_T0 and n, remains as ``level="voltage"`` for the series study.

``python -m odspreadbench injection`` compares the levels and s of both forms with those that each inverter device's own BSIM current gives, on a grid over the inverter's input and output ranges at every supply of ``cells/corners.toml``, and writes the injection report. In the run that wrote the committed injection report, s from the channel current lay within 6.4e-7 of s from BSIM's current at every point at 1.8 V and 0.76 V. At V_GS = V_DS = 1.8 V the nfet 0.65/0.15 has i_f 372.1 from its current and 763 from its voltages, which put its s 26 % low, and over the grid the voltage form gave s down to 0.24 of BSIM's (pfet 1/0.15, V_SD 10 mV). The command fails when s from the channel current departs from BSIM's by more than 1e-4 anywhere.

``tests/test_methods_injection_charge.py`` bounds the charge injected up to the output crossing at z = +1 against a DC replay of the run's own voltages on a lone device, with s from Eq. 6 at the levels of its DC current, within 2 %:

.. list-table:: Injected charge up to the output crossing against the DC replay, static copies (commit 45c672a) and the earlier channel-less copy of the real device (commit 886a47c)
   :header-rows: 1

   * - Point (slew, load)
     - Output edge (moved device)
     - Static copies
     - Channel-less copy
   * - 0.01 ns, 0.5 fF
     - fall (nfet)
     - -0.0012 %
     - -24.8 %
   * - 0.01 ns, 0.5 fF
     - rise (pfet)
     - -0.0009 %
     - -61.4 %
   * - 0.122 ns, 9.52 fF
     - fall (nfet)
     - -0.0004 %
     - -3.0 %
   * - 0.122 ns, 9.52 fF
     - rise (pfet)
     - +0.0007 %
     - -6.6 %

The earlier copy was the kit's own device without a channel. It took out the junction and overlap currents but not the moved device's intrinsic drain charge, so while the channel formed the channel current was low by 0.17 to 0.22 fC for the nfet and 0.42 fC for the pfet, against a hand figure of 0.4 x 2/3 x C'ox W L (V_DD - V_T0) = 0.24 and 0.38 fC, and the four cases above were listed misses. The static copies' channel charge now lies within 1.6e-5 of the DC replay at all four.

B_ISQ is zero for both device types. The kit draws a threshold shift and nothing else, so it holds no current-factor mismatch for B_ISQ to describe. The fit of the nfet type (1.17 % um) falls with size when each geometry is fitted alone (2.22, 0.907, 0.243 and 0 % um from 0.42/0.15 to 5/4), so it is no device constant, and the pfet's fit is zero at every geometry. At nfet 0.65/0.15 it moves Eq. 6 against the kit Monte Carlo only at the linear point of target level 100, from 0.951 at zero to 1.012 with the geometry's own value and 1.051 with the type's, while in saturation at target level 100 Eq. 6 is already 1.376 at zero and every B_ISQ raises it. These figures come from the device report of ``make device`` on commit 2c60dc7 (sections "B_ISQ (method c)" and "Eq. 6 against the kit Monte Carlo"), and the injection report sets them out. With B_ISQ at zero, the planted fault that drops it from Eq. 6 moves no sigma and stays in ``signoff/pending``.

Method c on the cells (``odspreadbench/methods/current.py``) mirrors method b. At every point, with method a's step and settling time, the plain cell is run once, and each device is run at z = +1 and -1 with its instance replaced by its injection at z (``level="current"``). Its N_oi is that of its geometry in ``cells/mismatch.toml``, and its I_S, phi_t and N* come from the saturation-region set that the device stage extracts from its own nominal sweeps of that geometry, which the runner caches. A cell geometry without an N_oi entry stops the run before the first deck. The moved netlist is the cell netlist with that one device line replaced, written to ``build/cells/<corner>/<cell>/current/<instance>_z<z>.spice``. Each deck is a plain arc deck that includes it, and the job names it as an input, so its cache key follows the injection. One deck holds one moved device and z at one slew, with every load and side state of that slew, and a failed measurement names the device, z, side state and point. The wide rule of method b adds runs at z = +2 and -2. The surrogate is method b's. Since the injection's s is already the device's own relative sigma, each device's z is drawn as a unit normal. Only the N_oi term is run, because B_ISQ is zero, and a nonzero B_ISQ is refused with an error until its runs are built.

At inv_1's point (0.0531 ns, 9.52 fF) the nfet at z = +1 and -1 moves the fall delay by -4.26 and +4.59 ps. With the nfet's drain current scaled by a constant exp(±s) instead, s worked by hand from Eq. 4a with the levels of its DC current, the fall moves by -4.27 and +4.90 ps at the bias early in the fall (V_GS 1.32 V, V_DS 1.7 V, s = 0.137) and by -3.40 and +3.79 ps at the output crossing (V_GS 1.8 V, V_DS 0.9 V, s = 0.107). The injected moves lie inside both brackets, whose ends differ by less than a factor of 2, and the nfet moves the rise delay by 0.11 ps (``tests/test_methods_current.py``, run on commit 2a4a3d8). Method c's sigma at that point is about twice method a's corrected estimate (fall delay early and late 4.25 and 4.60 ps against 2.21 and 2.34 ps, rise delay 2.58 and 2.65 ps against 1.27 and 1.31 ps), which follows from Eq. 4a lying above the kit in strong-inversion saturation (1.41 times at target level 100 in the device report). Method c also leaves out the charge that the kit's threshold shift moves along with the current, which the design review (row H2) puts at about 3 % of the delay move at inv_1's fastest point and under 0.5 % from 0.122 ns on.

Method c runs as a stage of its own (``make method-c``), after ``make lib``, on each cell's table grid at method a's pacing. It writes ``sigma_c.csv`` and ``runs_c.json`` beside the cell's other tables, and neither ``lib`` nor the sigma check runs it. The runs stop where a moved device's runs at z = +1 leave every delay and transition of the cell exactly as the plain runs, because a channel-less twin whose threshold did not move cancels the static copy and the injection is then zero without an error.

Before the static copies, the stage did not finish on inv_1. Its level solve read a channel current that still held the moved device's intrinsic charge current, which flows at a drain potential near zero at the corner of an input ramp, so the level there was the ratio of that current to a vanishing potential. ngspice then cut its time step to 1e-25 s and stopped on inv_1's deck of xn at z = +1 at 0.01 ns and 0.5 fF and on the wide deck of xn at z = +2 at 0.122 ns and 1.34 fF. A gmin of 1e-15 S and floors of 1e-3 and 1e-2 phi_t on the drain potential each let these finish and stopped NAND3 decks instead (xnb at z = -1 at 0.186 ns and 35.4 fF, xna at z = -2 at 0.0531 ns and 0.5 fF). A capacitive lag of 1 fs on the solve's two inputs stopped three of inv_1's 80 decks and the same NAND3 deck, and which decks stopped changed with the lag and with the order of the netlist's lines, because the failure came from the level and not from the integration. With the static copies every deck of inv_1, NAND3 and inv_4 finishes, the two former decks among them (``tests/test_methods_current.py``). On NOR2 one wide deck still stops: the pfet next to the output (xpb) at z = -2 at 1.5 ns and 0.5 fF, at 9.59 ns, after the input ramp, where the output settles at the supply. The pfet's drain potential and its DC channel current then both vanish, so the level is again the ratio of two vanishing numbers, and ngspice names the level solve's log-charge node. The deck is a listed miss, NOR2 has no method c table, and ``make methods``, which reads every listed cell, does not run until it has one.

Control variate
~~~~~~~~~~~~~~~

The kit's mismatch is a threshold shift of each device, and each Monte Carlo sample records its drawn ``delvto``. The surrogate of method b is evaluated at each sample's own draws, in units of its sigma_VT. The corrected estimate of early or late sigma is the sample estimate, less the surrogate's estimate over the same 200 draws, plus the surrogate's exact value. The exact value is the surrogate's value under a device shift with the kit's own sigma of each instance, the kit expression with the nfet's width and length factors (``odspreadbench/device/fits.py``), never A_VT / sqrt(W L). It is the estimator's limit for infinitely many draws, computed in closed form. The logarithm of the surrogate is a sum of a u + b u^2 over independent unit normals u, whose moment function is (1 - 2 t b)^(-1/2) exp(t^2 a^2 / (2 (1 - 2 t b))), so the mean, standard deviation and skewness of the value follow exactly and go through the same lognormal fit as the samples. The third moment exists only while every b is below 1/6, and a key beyond that stops the stage with its device named. The 95 % interval comes from 2,000 bootstrap resamples that take each sample together with its surrogate value. The surrogate's own error shows up as the variance of the sample less the surrogate, so a poor surrogate widens the interval and does not bias the estimate.

The exact value was first the estimator applied to 100,000 draws with one fixed seed. That draw error is common to every table point and to the reference, so the sigma check cannot see it, and at an inv_1 point (0.0531 ns, 3.57 fF) it made up 0.45 of the 0.47 % median half-width of the fall delay early and 0.59 of the 0.60 % of the late, against about 0.04 % from the Monte Carlo residual (a review of commit c05628f). Raising the draws past the residual part needs about 13 million a key, which ``make lib`` cannot afford, so the closed form replaced them. ``tests/test_methods_exact.py`` holds it to hand figures for a lognormal and to 2,000,000 draws through the estimator. The methods report gives the residual part and the exact-value part of each median half-width side by side.

Tables and references that both carry the correction share the exact value, so an error in it would cancel. The exact value is held by itself in two ways. The drawn ``delvto`` of every geometry of the cells, over seeds 1 to 400 and every instance, with repeated values dropped (the kit draws the same value in two cells of the same seed), must lie within three standard errors of the sigma that the exact value uses. A unit test holds the exact value to the surrogate evaluated directly on recorded draws.

The Liberty carries the corrected estimate (``lib --sigma corrected``, the default). The plain estimate missed the specification's bound against the corrected reference at one check point (``python -m odspreadbench check-sigma`` on commit 6ccddb9 with the plain library of the earlier ``make lib``, 12.1 % at the inv_1 fall delay late at 1.22 ns, 0.16 pF). ``lib --sigma plain`` writes the plain estimate, and the opening comments of the Liberty name the method that the tables carry. Both estimates are kept in ``sigma_a_corrected.csv``. With the tables and the reference both corrected on seeds 1 to 200, the sigma check measures the interpolation of the tables and the change of the surrogate between points, not the sampling error, so the score against seeds 201 to 400 prints the error against the plain estimate of those seeds beside it.

Estimator
~~~~~~~~~

For each side state, output edge, point and quantity (delay or transition), the samples are fitted with a three-parameter lognormal matched to their mean, standard deviation and skewness. A negatively skewed set is fitted mirrored, and a skewness below 0.001 in magnitude takes the normal distribution.

Early sigma is the fitted median less the fitted 15.87 % point, and late sigma is the fitted 84.13 % point less the fitted median. The drawn shifts of a device over seeds 1 to 200 have a sample mean off zero, which moves the whole distribution of a cell. Taken about the median, early and late leave that error out. Taken about the nominal value, they carried it into the tables (review row F1). The fitted median is written beside the nominal value in ``sigma_a.csv``. OpenSTA applies the sigma around the nominal table value, so the shift of the median is not in the arrivals it reports, and writing it as ``ocv_mean_shift`` is not built (``spec:lvf:mean-shift``).

The fit fails, and the stage stops, when fewer than 20 samples lie on either side of the fitted median.

The fit is moment-matched, so a skewed set of 200 carries a small-sample bias in early and late. At the low supply it is large (plain early sigma 10 to 20 % high in numpy trials of the design review). At 1.8 V it is small but measurable on the skewed inv_1 fall transition at 0.0531 ns and 3.57 fF, where the corrected early sigma of seeds 1 to 200 was 3.9 % (0.003 ps, about 2.5 standard errors) above that of a plain 4,000-seed Monte Carlo of seeds 30001 to 34000 (a review of commit c05628f).

Methods report
~~~~~~~~~~~~~~

``make methods`` compares method b with corrected method a at every table point of ``build/cells/<corner>`` and at every check point of the last gated sigma check, and method c at every table point, which is whatever the last ``make lib``, ``make method-c``, ``make check-sigma`` and ``make check-seeds`` left there (the CI sample's inv_1 included). It stops where method c's tables are missing. Each comparison of method b is split in two. The propagation error is the surrogate's exact value under the kit's own sigma of each instance against corrected method a. It measures the quadratic surrogate of method b's threshold runs with independent devices. Method c's surrogate comes from its own injection runs, so this split is not made for method c. The model error is the method's sigma against that exact value, which for method b measures the lumped sigma_VT against the kit's. For every arc class, and for every cell and output edge, the report gives the median and worst of each error and the count outside 10 % or 1 ps, and its sentence on cause is written from those figures.

A class that the propagation error alone puts outside 10 % or 1 ps at any point must stand in ``signoff/pending`` as ``spec:propagation:<quantity>-<early or late>`` with its figures, and ``make methods`` stops, printing the rows it needs, when the list and the figures disagree. The runs record the SHA-256 of ``cells/mismatch.toml`` in each cell's ``runs.json`` and in the sigma check's record, and the report refuses runs of another mismatch file.

``python -m odspreadbench propagation --point CELL,RELATED,EDGE,SLEW,LOAD`` measures at one point whether a richer surrogate would mend the propagation error. The cell is run at the point with every device alone at z = ±1, ±2 and ±3 and every pair of devices at (±1, ±1), and a Monte Carlo of the point alone gives seeds 1 to 200 with their drawn ``delvto``. Four surrogates are fitted (the project's quadratic, a cubic in each device, and each of those with a cross term for every pair) and evaluated at the drawn shifts, so that each is compared with the Monte Carlo on the same draws, with a paired bootstrap interval of the difference. The report is ``reports/propagation_<corner>.md``.

The committed report takes the worst propagation error of each arc class in the methods report of commit c5625c1, where no class lies outside 10 % or 1 ps. At the inv_1 fall transition early (0.0531 ns, 3.57 fF, +32.4 % on 0.057 ps) the cubic term mends it to +1.8 %. At the NAND3 B and C rise delays (0.43 and 0.65 ns, 0.5 fF, -2.4 and -1.8 %) the pair terms mend it to 0.1 %. At the NAND3 A fall transition late (0.0531 ns, 0.5 fF, -15.9 % on 0.37 ps) no variant comes within 9 %, so the cause there is neither of them. Each of these lies under the 1 ps floor, and the surrogate keeps its quadratic form without pair terms.

Choice of method
~~~~~~~~~~~~~~~~

``make methods`` also chooses the method that the library carries (``odspreadbench/methods/choice.py``). Each method's grid tables, in the side state that the Liberty's timing group carries (see Nominal NLDM tables), are interpolated at the check points with OpenSTA's bilinear rule and compared with the corrected Monte Carlo of seeds 201 to 400 from ``make check-seeds``, which built no table, within the sigma check's class bound. An arc (cell, related pin, output edge and quantity) meets the bound where both early and late do at every check point. The method that meets it on the most arcs wins, and ties go to the smaller median error. Method a enters with its plain tables of seeds 1 to 200, because its corrected tables share the reference's surrogate and would win by construction. The report refuses a library whose opening comments name another method than the winner, and where method c loses, ``signoff/pending`` must name it under ``spec:method-c:choice:<corner>`` with its figures. ``lib --sigma b`` and ``lib --sigma c`` write method b's or c's tables when the choice names them. Method c's own Liberty, ``lib/odspreadbench__<corner>__method_c.lib``, holds only the cells whose method c sigma meets the bound at every check point, each other cell stands in the pending list under ``spec:method-c:liberty``, and the file is removed when no cell is kept. At tt_025C_1v80 the choice was run on the tables of ``make lib``, ``make method-c``, ``make check-sigma`` and ``make check-seeds`` on commit 91e96fe, and the committed methods report gives its figures. Method a with its plain tables meets the bound on 15 of 16 arcs, method b on 10 and method c on none, so the library carries method a with method b's control variate. Method a's count rests on its plain tables, which depend on the draw of seeds 1 to 200 (design review row G2).

Method c's sigma is a median 1.7 to 2.1 times corrected method a's on delays and 2.2 to 2.5 times on transitions over the table points of both cells, and up to 32 times on transitions. One case worked by hand shows where the transitions part. At inv_1's fall at 0.08 ns and 6 fF the output edge takes 36.45 ps, and the kit's Monte Carlo of seeds 201 to 400 gives it an early sigma of 0.16 ps, 0.43 %. The nfet's threshold shift moves its current along the input ramp, and the edge moves in time at nearly its own rate. Method c scales the nfet's channel current at each bias by exp(z s), with s = 0.107 at full gate drive and half the supply on the drain (the hand check above), and an edge that the nfet's current alone set would then shorten by 36.45 ps x (1 - exp(-0.107)) = 3.70 ps. Part of the edge is set by the input ramp and the pfet, and method c gives 1.85 ps, 5.1 %, inside that bound and 11.7 times the kit's. The error is that of the model, not of the runs.

Liberty writer
~~~~~~~~~~~~~~

One file is written for each corner. It contains the header values of the kit, ``pg_pin`` groups for VPWR, VGND, VPB and VNB, and for each cell its function, area, input capacitances and one ``timing`` group for each related pin and sense (``timing_type`` combinational). Each timing group has ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` on the table grid, and for each of them two ``ocv_sigma_*`` tables with ``sigma_type`` early and late on the same grid. All templates are ``lu_table_template`` groups (``nldm_<rows>x<columns>`` and ``lvf_<rows>x<columns>``), because OpenSTA looks LVF templates up there. The opening comments name the command, the ngspice version and the method, and say that the sigma is taken about the fitted Monte Carlo median. A copy of each cell group is written to ``lib/cells/<corner>/<cell>.lib``. Every file is written to a temporary name and renamed, so a killed build leaves the previous library whole.

Device layer
------------

``make device`` characterises single ``nfet_01v8`` and ``pfet_01v8`` devices and fits the mismatch parameters of methods b and c (``odspreadbench/device/``). The equations are those of "MOSFET Mismatch Modeling: A New Approach": Eq. 1 with the unified current-charge relation, Eq. 4a to 4c in its section Mismatch model for drain current, Eq. 5a to 5c in its section Interpreting the mismatch model for particular operating regions, and Eq. 6 in its section Measurements (``acm.py``). The inverse of the unified relation is written through the Lambert W function, and for ngspice as three Newton steps on q + ln q = v + 1, each an auxiliary behavioural node, which method c will use.

.. list-table:: Geometries (W/L in um)
   :header-rows: 1

   * - Device
     - Large
     - Medium
     - Used by the cells
   * - ``nfet_01v8``
     - 5/4
     - 2/1
     - 0.42/0.15, 0.65/0.15
   * - ``pfet_01v8``
     - 5/4
     - 2/1
     - 0.42/0.15, 1.0/0.15

Each geometry is swept in gate voltage from 0 to 1.8 V at a drain voltage of 20 mV (linear) and 1.8 V (saturation), with the source and bulk at 0 V and the pfet's gate and drain negative. V_T0, n and I_S are extracted in each region by the gm/I_D method. The slope factor comes from the weak-inversion plateau of gm/I_D, which is its last local maximum, because the kit's pfets show a higher hump at currents far below it. The i_f = 3 point, where V_P equals V_S, lies where gm/I_D falls to 2 / (sqrt(4) + sqrt(1 + i_r)) of the plateau, with i_r zero in saturation and taken from the drain potential in the linear region. There V_T0 is the gate voltage and I_S = I_D / (3 - i_r). The linear region needs its own figures, because the short devices' threshold at 1.8 V carries drain-induced lowering. N* follows from Eq. 4b with C'ox from the ``toxe`` and ``epsrox`` of the model bin.

The Monte Carlo of a geometry holds 1,500 instances, so that its sigma_VT carries less than 2 % sampling error, each instance a sample that draws its own ``delvto``. The instances are split into decks of 100, each with its own fixed seed, because the run time of one deck grows with the square of its instances. The gate is set at the nominal gate voltage of each target inversion level from 1e-4 to 1000, and a level whose gate voltage lies above 1.8 V is recorded as unreachable (i_f = 1000 at every geometry but nfet 2/1 in the last ``make device``). The specification's six decades, 1e-4 to 100, are reached at every geometry, and i_f = 1000 is a further decade. Both regions use the same seeds, so the same devices are measured twice, and the flow checks that the draws agree. At each point the sigma of ln I_D is taken, because the ACM mismatch model is a small-signal figure, with its 95 % bootstrap interval and the ratio of standard deviation to mean beside it. The threshold shift of each instance is extracted from its weak-inversion current in saturation through the threshold slope and compared with its drawn ``delvto``. The threshold slope, d ln I_D / d V_T at each point, comes from nominal runs with the device's ``delvto`` at 0, ±1 and ±2 mV, with the two central differences blended to fourth order. It is not gm/I_D of the sweep, because BSIM's mobility and drain terms see V_G and V_T apart in strong inversion (2.82 against 2.30 per volt for nfet 0.42/0.15 at i_f = 100 and 20 mV, ``tests/test_device_sweeps.py``).

The fits use lmfit on the relative residual of the variance. A_VT is fitted for each device type over the cells' geometries, as method b specifies, and its residual is reported at every geometry. N_oi is fitted for each geometry from the points at a target level of 0.1 or below through Eq. 5a. B_ISQ is fitted for each device type from the linear points at a target level of 10 or above through Eq. 6, held at zero or above, with the unconstrained B_ISQ^2 beside it. Every interval is a bootstrap over the instances. Method b's sigma_VT is compared both with the sample's own sigma_VT and with the kit expression. The report then holds Eq. 6 against the Monte Carlo at every point, in both regions, and lists each point outside the Monte Carlo interval as a miss. Beside it stands the first-order threshold figure, the kit expression's sigma_VT times the threshold slope at the point's bias, and at the linear points of the B_ISQ fit the report splits B_ISQ^2 into the Monte Carlo's excess over that figure and the figure's excess over Eq. 4a.

``make device`` writes ``reports/device.md`` and two plots beside it, and its data under ``build/device/``. ``make ci-device``, part of ``make check``, runs nfet 0.65/0.15 and pfet 1.0/0.15 at three levels into ``build/ci/device/``. Both fail when the drawn ``delvto`` sigma of a geometry lies more than four standard errors of a 1,500-sample standard deviation (7.3 %) from the kit's own expression, which catches a draw switched off, a wrong multiplier or a swapped geometry. The device report, the series report, their plots and the corner file are written to temporary names and renamed only when this check, the series study and the low supply have all passed, so a failed run leaves the committed files as they were.

Series consistency
~~~~~~~~~~~~~~~~~~

``make device`` also tests the paper's claim that its model is consistent for devices in series. The study lives in ``odspreadbench/series/`` and runs after the device stage has passed, on its fits. A pair of equal W/L devices in series is compared with one device of the same width at double length, for both device types at the cells' geometries (nfet 0.65/0.15, pfet 1.0/0.15) and at 5/1, where short-channel effects are small.

Each model is first judged on one ACM channel in Python, with one parameter set for all three devices, the long device at half the specific current and the middle node solved from current continuity. Eq. 6 reaches the pair through each device's current sensitivity, and the lumped threshold model through each device's d ln I_D / d V_T. A model is consistent where its pair over long ratio lies within 1e-3 of 1. Eq. 6 meets that everywhere, because each device carries a sensitivity of exactly one half and the logarithms of Eq. 4a add. The lumped model meets it in weak inversion and, to first order, in the linear region, and gives 1.031, 1.062 and 1.075 at i_f = 10, 100 and 1000 in saturation. Beside the sweep's levels each model is judged on a scan of eight levels a decade, which finds the lumped model's 1.0012 near i_f = 4 at 20 mV, between the sweep's levels 1 and 10.

The kit circuits then take the same gate and drain voltages, set by the ACM parameters of the W/2L device at each target level, in both regions. The kit Monte Carlo runs 1000 pairs and 1000 long devices in decks of 200, and the kit ratio of pair to long-device sigma carries a 95 % bootstrap interval with each set resampled on its own. Method b takes each device's d ln I_D / d V_T from nominal runs with its ``delvto`` at plus and minus a twentieth of sigma_VT, and the runs at twice that step show the step error, which must stay below 0.1 %. Method c runs each device with the current injection of ``odspreadbench/methods/injection.py`` at z = +1 and -1 for each term of Eq. 6, with i_f and i_r from the device's own node voltages through Eq. 1. The cells take the levels from the channel current instead (section Method c), and ``reports/series.md`` was written before the injection took its channel current from the static copies, which changes the injected current by the moved device's own junction, overlap and intrinsic charge currents; the series study was not run again. ``reports/series.md`` states where each method's ratio lies inside the kit ratio's interval, and where its pair and long-device sigma lie inside the kit's intervals of the same circuits. A weak-inversion hand check holds method c's pair to the long device's Eq. 5a sigma. The report and its plot are written to temporary names and renamed once their checks have passed.

Low supply
~~~~~~~~~~

``make device`` then chooses the low supply in ``odspreadbench/corners/``, which sits above both the device layer and the cell flow (the step that ``python -m odspreadbench supply`` also runs alone), from the saturation-region parameters of the inverter's own devices (nfet 0.65/0.15 and pfet 1.0/0.15). It is the highest multiple of 10 mV at which both stay below i_f = 10 with a gate-source voltage equal to the supply. A direct ngspice run of each device at that supply and at the next step, with i_f taken from its drain current and the fitted I_S, is reported beside the fitted level. Where the direct run puts a device at or above i_f = 10, the supply steps down. The direct runs never raise the supply, so a direct level below the limit at both steps shows that the devices stay below it at the chosen supply, not that this supply is the highest one. The corner is written to ``cells/corners.toml`` with its own slew axis, the 1.8 V twin axis scaled by the ratio of inv_1's mean delay at the two supplies at the middle of its twin grid, and the section Low supply is appended to ``reports/device.md``. The delays are measured with the arc deck and a settle of 100 ns, and a check that the output ends within 0.1 % of its rail stops the run where the settle is too short.

The command refuses fitted parameters that describe no device: a saturation-region V_T0 outside 0 to 1.8 V, or a slope factor n below 1. It also fails when the chosen supply differs from the low corner in ``cells/corners.toml``, naming both values, because ``signoff/pending`` and the reports name the committed one. ``--replace-supply`` writes the new supply and says so in the output and in ``supply.json``. The corner file, ``supply.json`` and the report are written to temporary names and renamed only after every check has passed, so a failed run leaves all three as they were.

.. list-table:: Files of the device stage
   :header-rows: 1

   * - File
     - Contents
   * - ``parameters.json``
     - V_T0, n, I_S, I_SQ, C'ox and N* of each geometry, the saturation figures at the top level and both regions under ``regions``
   * - ``points.csv``
     - each geometry, region and target level with its gate voltage, i_f and i_r, sigma of ln I_D with its interval, and reachability
   * - ``shifts.csv``, ``shift_summary.csv``
     - drawn and extracted threshold shift of every instance, and their comparison per geometry
   * - ``mc.csv``
     - every instance's current at every point
   * - ``supply.json``
     - the chosen supply, the fitted and direct levels, the delay ratio and the corner entry

Sigma check
-----------

``make check-sigma`` holds the sigma tables of every listed Liberty to a fresh Monte Carlo reference at the fixed check points of ``verify/points.toml``. The nominal tables are judged by ``signoff run`` (see ``signoff help models``) and between their grid points by the check below. The sigma tables are the project's own to check.

.. list-table:: Fields of a check point
   :header-rows: 1

   * - Field
     - Meaning
   * - ``cell``
     - cell name
   * - ``related``
     - related input pin
   * - ``edge``
     - output edge, ``rise`` or ``fall``
   * - ``slew``
     - input slew (ns)
   * - ``load``
     - output load (pF)
   * - ``why``
     - where the point lies on the grid
   * - ``sense``
     - the timing group of a non-unate arc (``positive_unate`` or ``negative_unate``), required on the mux's S and left out elsewhere

Each arc and output edge has five points: one between grid points in both axes (0.08 ns and the geometric middle of the third load interval of the twin's grid), one in the last interval of both axes, one at the last slew of the grid in the last load interval, and two in upper load intervals at 1.0 and 1.5 ns. For inv_1 and NAND3 the last two are the points where coarser grids once missed (1.0 ns with 0.12 pF, and 1.5 ns with 0.14 pF). The other cells place them on their own load axes, in the ninth and eighth load intervals of the table grid. A pin with a timing group for each sense needs these points for each sense. A point that misses stays in the list. No point is used to build a table. The rules are:

#. Every point must name a cell of ``cells/cells.toml``. Every cell of a listed Liberty must have check points, and a full library must hold every cell that the points name. A sample library, listed after ``--sample`` (the CI sample in ``make check-sigma``), is checked on the cells it holds.
#. Every point must lie within the index range of its tables. A point beyond the table is refused before any run, because its Liberty value would be an extrapolation.
#. The reference is run on the netlist as it stands, with its own nominal run, a Monte Carlo with the seeds of the tables and method b's runs at the check points. Its side state is the one that the point's timing group carries: the group's only state, or of several the reference state that the library's own groups name by the writer's rule (see Nominal NLDM tables), and its early and late sigma are the corrected estimates of the control variate. The plain estimate, its interval and method b's own sigma are printed beside it.
#. On an arc of several side states, each state's group under its ``when`` is compared as well, with the reference of that state at the same point, which the same Monte Carlo already holds.
#. The Liberty value is the ``ocv_sigma`` table interpolated by the bilinear rule of OpenSTA, extrapolated from the last interval outside the grid (``odspreadbench/interp.py``).
#. A comparison passes when the Liberty value lies within 10 % of the reference or 1 ps, whichever is larger.
#. The comparisons fall into four classes: delay or transition, early or late. For each comparison the 95 % bootstrap interval of the corrected reference is taken over 2,000 resamples with a fixed seed, each resample taking the samples with their surrogate values. The median relative half-width of a class is taken over the comparisons of all listed libraries. Where it exceeds 10 %, that class takes 20 % or 1 ps. No other bound is widened, and no bound is set for a single point. The median half-width of the plain reference is printed beside it.
#. The check fails on any miss. It also fails when a Liberty, a sigma table, the point list or a field of a point is missing or garbled, when a measurement fails, or when the estimator finds too few samples on a side.

The report prints each class with its measured half-width beside its bound, then one row for each comparison with the Liberty value, the reference, the error and the result. A miss is printed again on a line of its own starting ``MISS``, and the command exits with 1. Each run first deletes the figures of the run before. Its JSON record holds the verdict (passed or failed, with the reason) and the SHA-256 of every library it read, and it is written for a failed run as well, so that the failure is on record. The timed-path check writes the same two fields.

Nominal tables between grid points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-between`` (``python -m odspreadbench check-between``) reads every nominal table (``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``) of every timing group of the committed library, the groups with ``when`` included, as OpenSTA reads it, bilinear in slew and load. It judges each table at the geometric and at the arithmetic middle of every table cell and of each of its sides (a slew middle at a grid load, and a grid slew at a load middle) and at the rows of ``verify/between.toml``, against a direct ngspice run of the cell's netlist with the header's straight ramp into an ideal capacitor, the deck and the two passes of the nominal tables. A group with ``when`` is held to its own side state, and a group without ``when`` to the state that it carries (see Nominal NLDM tables), which the check names from the library's own groups by the writer's rule. A comparison passes within 5 % of the run or 2 ps, whichever is larger.

The rows of ``verify/between.toml`` are points where an earlier library missed: the first seven on the table grid of 10 slews by 11 loads, and the last five (NOR2 B and AOI21 B1 under ``!A1&A2``, ``rise_transition`` at 0.079 to 0.088 ns and 0.5 to 0.7 fF) on the grown grid of commit 31a634f, where NOR2 and AOI21 held 10 slews by 12 loads. They stay in the list whatever the grid. A row must lie inside its table, and it names its timing group by ``condition`` (the ``when`` of a group of one side state, empty for the group without ``when``) and, on a pin with a timing group for each sense, by ``sense``.

The check fails on any miss, and also where the library, a timing group, a table, the row list or a field of a row is missing or garbled, or where a run fails. Its report ``build/verify/between.md`` gives each cell's count of tables, rows and middles of each kind, with the worst share of the bound at each kind of middle and its misses, then every row and every miss with the Liberty value, the run, the error and the result. Its JSON record holds the verdict and the SHA-256 of the library, as the sigma check's does.

The geometric middles of the final grid's table cells and sides also decided where the grid stopped growing (see Nominal NLDM tables), so they test only the runs at the grid points. The arithmetic middles of the table cells and of their sides, where a smooth bend peaks under bilinear interpolation and where signoff places its own point between grid points, are judged as well, and the grid's growth never runs them. The report gives the worst share of the bound at each kind of middle apart, and the sign-off report gives the worst of all comparisons, and apart from it the worst at the arithmetic middles of the table cells and the worst at the middles of their sides of both kinds.

Score against unseen seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gated reference draws seeds 1 to 200 on the same instances as the tables, so the draws cancel and the check measures the tables and their interpolation. ``make check-seeds`` compares the committed library at the same check points with a Monte Carlo of seeds 201 to 400, which no table saw, and runs after every ``make lib``. Both sides carry the control variate, and the error against the plain estimate of seeds 201 to 400, which holds no surrogate, is printed beside the error against the corrected one. The error contains what is left of the sampling error of both seed sets. For each comparison the 95 % interval of the difference of the two corrected estimates is bootstrapped from both sets at once, and the report prints its median half-width for each class beside the class bound, which follows the rule of the gated check on the half-widths of the unseen-seed reference.

The score is not a gate. Every comparison outside its class bound stands in ``signoff/pending`` under ``spec:sigma-seeds:<cell>/<pin>/<edge>/<quantity>/<sigma type>/<slew>ns/<load>pF`` with its error (a point with a sense gives the pin as ``S(<sense>)``), and the command fails when the list and the score disagree in either direction.

Mapping
-------

``make map`` maps each design of ``designs/`` onto each listed Liberty with Yosys. ``designs/small.v`` needs inv_1, NAND3 and NOR2, ``designs/aoi.v`` needs AOI21 as well, and ``designs/select.v`` needs the mux, which the library does not hold yet. ABC maps them straight onto the Liberty's cells with ``abc -liberty`` (``synth/map_liberty.ys``). Given these six cells ABC builds every multiplexer from AOI21 cells and inverters and never picks the mux, so ``synth`` runs without its own ABC and ``synth/mux2.v`` places each of Yosys's ``$_MUX_`` cells as ``sky130_fd_sc_hd__mux2_1`` before ABC maps the rest. ABC refuses a Liberty of fewer than three cell classes, so ``designs/chain.v``, which the CI sample's inverter alone must map, takes the generic route of ``synth/map.ys``: ``abc -g NAND`` maps onto generic two-input nand and inverter gates, and ``synth/cells.v`` places them as ``sky130_fd_sc_hd__inv_1`` and ``sky130_fd_sc_hd__nand3_1`` with C tied high. Each Liberty maps every design whose cells it holds. The mapping fails when Yosys fails, when a mapped cell is not in the Liberty, when the netlist holds no cell, or when no design fits the Liberty.

Timed paths
-----------

``make check-paths`` reads each mapped design into OpenSTA with an input slew of 0.08 ns and an output load of 0.006 pF (``sta/paths.tcl``), and reports the worst max path to each output. Each timing group of a non-unate pin (the mux's S) also gets its worst max path for each input edge, through the pin with that edge and through the cell's output with the group's output edge, from up to eight that OpenSTA ranks. OpenSTA does not know the logic, so such a path can be false. The first one that a vector sensitises is timed, and every false one ranked above it is printed and kept in the JSON record by name. Where OpenSTA lists fewer than eight paths and all are false, the group has no true path in the design (the positive unate group of the mux that drives z in ``designs/select.v``, whose A0 and A1 come from a NAND3 and a NOR2 of the same input). Where it lists eight and all are false, the check stops. The same mapped netlist is then run in ngspice with the project's cell netlists. The path's start input is ramped, and the other inputs are held at one of the vectors under which every net of the path switches in the reported direction. Each of them is run nominally, and the vector with the longest path delay is kept for the comparison and the Monte Carlo. OpenSTA then times the same path again with that vector held by ``set_case_analysis``, so that each arc of several side states takes the state that the path holds, and this arrival is compared. The arrival without case analysis, which takes each arc's slowest state, is kept beside it in ``paths.csv`` and in the sign-off report. It may lie above ngspice's delay by any amount, but the path fails where it lies more than 10 % below. Note that a held stage still passes on the largest slew of its arcs, also of arcs whose inputs are held (0.5 % of the path of ``designs/aoi.v`` below, design review row K3). On the path of ``designs/aoi.v`` from a rising to z rising, B1 of the second AOI21 sees A1 low, so its slowest state (A1&!A2) cannot occur. With the first sensitising vector in binary order and no case analysis, OpenSTA's 169.5 ps lay 28.4 % above ngspice's 132.0 ps (``make check`` on commit f95764f), and with the slowest vector 10.5 % above its 153.3 ps (on commit f1abaaa). The path delay of ngspice and of OpenSTA must agree within 10 %.

With ``--monte-carlo`` the path is also run with seeds 1 to 200, and its early and late sigma, taken from the estimator, are compared with OpenSTA's. OpenSTA reports LVF-aware arrivals in ``pocv`` mode ``normal`` at a quantile of 1, where a max arrival is the mean plus one late sigma and a min arrival the mean less one early sigma. The late sigma is the difference of the same path's max arrivals in that mode and in the scalar mode, and the early sigma that of its min arrivals, because a min report merges the faster slews of every arc into a net. The sigma bound is 10 % or 1 ps, and a sigma type takes 20 % or 1 ps where the median bootstrap half-width of its path references exceeds 10 %, as in the sigma check. OpenSTA adds the stage variances as independent, and the measured error of this rule is in the report.

Commands
--------

The commands are run from the project's root. ``$PDK_ROOT`` must name the folder that holds ``sky130A``, and ngspice 45 must be on the path.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make lib``
     - characterises every cell of ``cells/cells.toml`` at ``CORNER``, overwrites ``lib/odspreadbench__<corner>.lib`` and ``lib/cells/``, appends the wall time and run counts to ``build/timing.jsonl``, then runs ``make check-seeds``
   * - ``make check-seeds``
     - the score of the committed library against seeds 201 to 400 at the check points
   * - ``make methods``
     - writes ``reports/methods_<corner>.md`` and its histogram from the last ``make lib`` and ``make check-sigma``
   * - ``make device``
     - the device stage with every geometry and level, writing ``reports/device.md``
   * - ``make ci-device``
     - the device stage's CI subset
   * - ``make deps``
     - makes the virtual environment ``.venv`` in the project and installs the package and its dependencies there in editable mode; every other target runs its Python
   * - ``make test``
     - the unit tests in ``tests/``
   * - ``make ci-lib``
     - rebuilds the CI sample (inv_1) with the same code into ``build/ci/lib``
   * - ``make check-sigma``
     - the sigma check on the committed ``lib/odspreadbench__<corner>.lib`` and, as a sample, on the CI sample in ``build/ci/lib``
   * - ``make check-between``
     - the check of every nominal table of the committed library between its grid points, at the geometric and the arithmetic middle of every table cell and of each of its sides and at the rows of ``verify/between.toml``
   * - ``make map``
     - the mapping of ``designs/`` onto the committed library and the CI sample
   * - ``make check-paths``
     - the timed-path check with Monte Carlo on both
   * - ``make signoff``
     - ``signoff run signoff/odspreadbench.toml`` on the committed library
   * - ``make check``
     - stamps ``build/verify/check.started``, then runs ``ci-device``, ``ci-lib``, ``check-sigma``, ``check-between``, ``map``, ``check-paths`` and ``signoff``, in that order
   * - ``make report``
     - writes ``reports/signoff_tt_025C_1v80.md`` from the results of the last ``make check`` and ``make check-seeds``, through a temporary name
   * - ``make lock``
     - copies the locked limits file into ``signoff/``, leaving ``signoff/pending`` alone
   * - ``make clean``
     - removes ``build/``

.. list-table:: Make variables
   :header-rows: 1

   * - Variable
     - Default
     - Use
   * - ``CORNER``
     - ``tt_025C_1v80``
     - corner of ``lib``, ``ci-lib`` and ``check-sigma``
   * - ``WORKERS``
     - number of cores
     - ngspice processes run at once, passed to Python as ``ODS_WORKERS``, which must be a whole number of 1 or more
   * - ``SYSTEM_PYTHON``
     - ``python3``
     - interpreter that makes ``.venv``

``make check-sigma`` and ``make map`` depend on ``make ci-lib``, and ``make check-paths`` on ``make map``.

Every command reads and checks its inputs before its first ngspice run, and a refusal is one line that starts with ``odspreadbench:`` and names the input. The worker count is checked first, also where every run is cached. ``cells/cells.toml`` must list at least one cell, and ``lib --cells`` must name at least one. A subset of the cells is never written into the committed ``lib`` folder, so the CI sample goes to ``build/ci/lib``. ``cells/mismatch.toml`` is read before the first run of ``lib`` and of the sigma check. It must give one A_VT for each of ``nfet_01v8`` and ``pfet_01v8`` as a number from 1 to 100 mV um, which refuses a value written in V um or uV um. The path check refuses a ``--slew`` or ``--load`` outside the index that every table of the libraries covers. A cache entry that is truncated, lacks a measurement, or holds a string or a value that is not finite stops the stage with its path. An edited ``cells/mismatch.toml`` or ``cells/corners.toml`` makes the run name of ``lib``, the sigma check and the path check say "with uncommitted changes", while the device stage, which writes both, leaves them out.

``make report`` writes nothing unless every input holds. The figure files of ``make check`` must be newer than its stamp. The sigma check, the score, the check between grid points and the timed-path check must each record a passed verdict and the SHA-256 of the committed library, and every library that such a record names must still have that SHA-256. The signoff verdict must be PASS or OPEN. A refusal names the file and the reason, and leaves the committed report as it was.

CI runs ``.ci/run``. It fails at once when ngspice, ``sta``, ``yosys``, ``signoff`` or ``make`` is missing or ``$PDK_ROOT`` does not hold ``sky130A``. It then runs ``make deps``, ``make test`` and ``make check``, prints ``signoff/pending``, and fails when a pending row key contains ``:reference``, ``:arcs``, ``spec:sigma-bound`` or ``spec:paths``, because those rows name an accuracy check. Its last line gives its run time.

Results
-------

Nothing under ``build/`` is committed. Figures measured by a run (run times, half-widths, errors) are left to that run's output and are not repeated here.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
     - Written by
   * - ``build/kit/``
     - kit header as JSON, pruned nominal and mismatch models
     - every command that runs ngspice
   * - ``build/cells/<corner>/<cell>/nominal.csv``
     - nominal delay and transition for each side state, edge and table grid point
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/capacitance.csv``
     - rise and fall capacitance of each input pin
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/mc.csv``
     - delay and transition of every sample at every table grid point
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/delvto.csv``
     - drawn ``delvto`` of every instance and seed
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/sigma_a.csv``
     - for each point and quantity: nominal value, fitted median, mean, standard deviation, skewness, semideviations below and above the sample median, early and late sigma
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/sigma_b.csv``
     - method b's early and late sigma at every side state, edge, point and quantity, in the columns of ``sigma_a.csv``
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/sigma_a_corrected.csv``
     - plain and corrected early and late with their 95 % intervals and relative half-widths, the surrogate's estimate over the samples and its exact value
     - ``make lib``, ``make ci-lib``
   * - ``build/cells/<corner>/<cell>/instances.csv``, ``runs.json``
     - kit and lumped sigma_VT of every instance, and the transient runs of methods a and b with the command that ran them
     - ``make lib``, ``make ci-lib``
   * - ``build/ci/lib/``
     - the CI sample library
     - ``make ci-lib``
   * - ``build/verify/sigma.md``
     - class table and comparison table of the sigma check
     - ``make check-sigma``
   * - ``build/verify/sigma.csv``
     - every comparison with all its columns
     - ``make check-sigma``
   * - ``build/verify/sigma_b.csv``
     - method b's early and late sigma at every check point, in the side state of the reference
     - ``make check-sigma``
   * - ``build/verify/sigma.json``
     - libraries, seeds, number of comparisons and misses, worst error, class bounds, the restored points
     - ``make check-sigma``
   * - ``build/verify/sigma_seeds.md``, ``.csv`` and ``.json``
     - the score against seeds 201 to 400, with the half-width of the difference and the comparisons outside their bound
     - ``make check-seeds``
   * - ``build/map/``
     - mapped netlists and Yosys logs
     - ``make map``
   * - ``build/verify/paths.csv``
     - each timed path with OpenSTA and ngspice delays, sigma and errors
     - ``make check-paths``
   * - ``build/signoff/odspreadbench/report.json``
     - verdict and figures of ``signoff run``
     - ``make signoff``
   * - ``build/timing.jsonl``
     - wall time of each library build
     - ``make lib``, ``make ci-lib``
   * - ``build/cache/``, ``build/runs/``
     - parsed results of finished jobs, the last deck and log of each worker, and under ``build/runs/failed/`` the deck and log of every failed job
     - every command that runs ngspice

``make ci-lib`` shares ``build/cells/`` and ``build/cache/`` with ``make lib``, so it overwrites the inv_1 results of a full build and reuses its finished jobs. On a clean clone, as in CI, everything is run afresh.

Committed files
---------------

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``lib/odspreadbench__tt_025C_1v80.lib``
     - the full library of every built cell
   * - ``lib/cells/tt_025C_1v80/<cell>.lib``
     - one cell group each, as written with the library
   * - ``cells/mismatch.toml``
     - A_VT and B_ISQ of each device type and N_oi of each cell geometry, written by ``make device``
   * - ``reports/methods_tt_025C_1v80.md`` and ``.png``
     - method b against corrected method a, with the propagation and model errors apart, written by ``make methods``
   * - ``reports/propagation_tt_025C_1v80.md``
     - surrogate variants against a Monte Carlo of one point on the same draws, written by ``python -m odspreadbench propagation``
   * - ``verify/points.toml``
     - check points of the sigma check
   * - ``signoff/odspreadbench.toml``
     - signoff configuration with the cells and their netlists
   * - ``signoff/odspreadbench.limits.toml``
     - the locked part from the specification, with kind, kit, corner and library
   * - ``signoff/pending``
     - one row for each item that is not built or not met, with its reason
   * - ``reports/signoff_tt_025C_1v80.md``
     - the figures of one ``make check`` run, written by ``make report``
   * - ``designs/``, ``synth/``, ``sta/``
     - the small designs, the Yosys script and techmap, the OpenSTA script
   * - ``tests/faults/``
     - the planted faults, each a patch whose first lines say it is a deliberate test bug

Planted faults
--------------

Each fault is a ``[[fault]]`` entry of ``signoff/odspreadbench.toml``. ``signoff run`` applies its patch to a copy of the project and its build, runs ``make check-sigma`` there, and requires it to fail with ``sigma check failed``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Where it is caught
   * - variance written where sigma belongs
     - ``tests/faults/variance_for_sigma.patch`` (Liberty writer)
     - the rebuilt CI sample, at every check point where the sigma exceeds 1 ps
   * - one nand3 stack device at double length
     - ``tests/faults/nand3_double_length.patch`` (the bottom nfet, driven by C)
     - the committed library's C to Y fall delay sigma, against a reference run on the patched netlist

Review row R4 names the C to Y arc as the one that the doubled device moves most, and every check point of that arc stays in ``verify/points.toml``. How far the fault moves each sigma is not recorded, because ``signoff run`` keeps only the verdict of a fault's command.

Items not built
---------------

The parts of the specification that are not built or not met stand in ``signoff/pending``, one row each under a key of the form ``spec:AREA:ITEM``. They are method c at the corner, which the choice does not take and whose sigma no cell's own Liberty can carry, the other four cells, the low supply, the slew-correlated path sigma, the CharLib peer check and the items of the next release. The library carries method a with method b's control variate, which the choice takes, and the opening comments of the Liberty say so. Two of the planted faults (early and late swapped on NOR2, B_ISQ dropped from Eq. 6) stand there too, because the parts they are planted in are not built.
