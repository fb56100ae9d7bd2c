Design review
=============

Each row below is a fault that was shown by working a concrete case through the design, with its severity, the fix or the reason for having none, and what covers it. Rows R1 to R15 come from the review of the plan, rows S1 to S6 from a second reading of the plan in which nothing was simulated, rows F1 to F4 from a review of the changes that the implementation made to the plan (sigma about the nominal value, the finer table grid, the transient pacing, the CI sample, the Yosys mapping and the timed paths), with its own ngspice and numpy runs, rows F5 to F8 from a review of main after that work, rows D1 to D3 from the first runs of the device stage, rows V1 to V11 from a review of the device layer, the series test and the low supply by a reviewer who had no part in them, with its own ngspice and numpy runs, rows W1 to W8 from a second review of the device layer, the series test, the low supply and method c's injection against the paper, with 31 mutations of the device code and 30 bad inputs, rows X1 to X7 from a review of the repair that followed, by a reviewer who had no part in it, with its own ngspice decks and numpy trials, and rows Y1 to Y10 from a review of method b's sensitivity runs and the control variate before the cell runs, by a reviewer who had no part in them, with its own ngspice runs (seeds 1 to 400 at nine points a cell, sensitivity sweeps to z = ±3, the NAND3 double-length fault on a copy) and numpy trials, and rows Z1 to Z20 from a review of main after method b and the control variate, with a clean-clone run of ``.ci/run``, 38 mutations of the code added since the device repair, its own ngspice decks at one inv_1 point, a plain 4,000-seed Monte Carlo and bad inputs tried on clones, and rows G1 to G8 from a review of the changes that followed (the closed-form exact value, the split of the methods report, the choice of method, method c's levels and its Liberty) by a reviewer who had no part in them, with its own numpy trials, hand calculations and ngspice runs, and rows H1 to H5 from an independent review of the static copies that method c's injection reads (commits 45c672a and ebb6917), with its own ngspice decks of single devices and of inv_1, and rows I1 to I6 from a review of the side states, the check points and the CI budget for inv_4, NOR2, AOI21 and the mux before they are listed (commit 75f2d85), by a reviewer who had no part in the design, with nominal runs of the project's own decks on the full grids of the mux's arcs and AOI21's B1, 100 seeds of the mux's select arc at four points, one-seed decks of all six cells for their run times and a mux Liberty from the project's writer with made-up sigma read in OpenSTA and Yosys, and rows J1 to J5 from a review of the sigma grid, the select pin's timing group for each sense and the mapping through the mux (commits 3ca1908, 89f8c38 and c10c89e), by a reviewer who had no part in them, who read the three commits, the specification, the plan and the manual and ran numpy interpolation of the 56 sigma tables of the four-cell 10 by 11 library scored against seeds 201 to 400, nominal runs of the project's decks for the mux on its 10 by 11 grid with one ngspice process at a time, OpenSTA 3.1 on a mux Liberty with made-up numbers and on a six-cell Liberty from the project's writer with made-up sigma, Yosys on ``designs/small.v`` with the old and the new script and on ``designs/select.v``, and the path check's sensitisation and nominal ngspice decks on six paths of ``designs/select.v``, with no path Monte Carlo, make target, test or ``.ci/run``, and rows K1 to K5 from a review of the path check's slowest sensitising vector, the timing groups with ``when``, the path check's case analysis and AOI21's return to the cell list (commits f1abaaa and 114805f), by a reviewer who had no part in them, who read the two commits, the specification, the plan and the manual, ran OpenSTA 3.1 with and without case analysis, for max and min paths in the scalar and the LVF mode, on AOI21 and mux Liberty files with made-up numbers from the project's writer and on a five-cell Liberty that the writer made from the nominal tables and plain method a sigma that a running ``make lib`` had stored, each also with its groups with ``when`` taken out, mapped ``designs/aoi.v`` onto the latter with the project's Yosys script, ran ``signoff run`` with ``--only liberty,arcs`` on a copy holding that AOI21 alone and with ``--only liberty`` on a copy of the committed library under the commit's cell list, and ran the single test ``tests/test_mapping.py::test_aoi_design_maps_through_the_aoi21``, with no ngspice deck of its own, path Monte Carlo, make target, test suite or ``.ci/run``. No make target, test or ``.ci/run`` was run for rows I1 to I6. Row D4 comes from the first full run after that repair. Rows L1 to L3 record faults that were filed as issues against main after row K5, and row L4 one filed after row M4. Rows M1 to M4 come from a review of the grid growth of the nominal tables, the check between grid points and the reference state of a group without ``when`` (commits 13f1421, 0a8dd90 and a391736), by a reviewer who had no part in them, who read the three commits, the specification, the plan and the manual's sections on them, matched the check's comparisons with the build's last round of growth, ran the project's nominal decks one process at a time at 137 points in four table cells of inv_1 and inv_4 and at the quarter points and arithmetic middles of every table cell of inv_1 A, inv_4 A and NOR2 B (6,120 comparisons), ran ``flow.nldm_grid`` on made-up delay functions and two one-line mutations of the check against the tests that ``-k "between or inputs or flow_grid"`` selects, with no make target, full test suite, ``signoff run`` or ``.ci/run``, and no scan of AOI21 or NAND3 away from the middles. Where the part is built, the last column names the test or run. Where it is not, it names the row key in ``signoff/pending``.

The paper cited is "MOSFET Mismatch Modeling: A New Approach". Eq. 4a to 4c are in its section Mismatch model for drain current, Eq. 5a to 5c in section Interpreting the mismatch model for particular operating regions, and Eq. 6 in section Measurements.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 31 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. Method c overstates the kit's mismatch in saturation.
     - N_oi is set through Eq. 5a from 200 nfets at 0.65/0.15 (82.8 % sigma of ln I at VG 0.2 V). Eq. 5c then gives 4.92 % at VG 1.8 V in saturation against the kit's 4.16 %, and 5.58 % once B_ISQ takes up the gap in the linear region. A NAND3 point with 15.3 ps of Monte Carlo sigma would get 18 to 34 % too much.
     - high
     - The device stage reports Eq. 6 against the kit Monte Carlo in saturation and in the linear region at every inversion level of the sweep, before any cell uses method c, and lists each point outside the Monte Carlo interval as a miss. The library of each corner carries the method that meets the sigma bound on the most arcs. Until methods b and c exist it carries method a.
     - The Eq. 6 table of ``reports/device.md`` (``make device``), ``tests/test_device_fits.py::test_point_outside_the_interval_is_a_listed_miss``, ``spec:method:choice``
   * - R2. One N_oi per device type cannot fit the mux's narrow nfets.
     - The kit's width and length factors give 13.9 mV um at 0.42/0.15 against 10.05 mV um at 0.65/0.15, so an N_oi fitted at 0.65 um is 28 % low for the mux.
     - high
     - N_oi is fitted for each device geometry that the cells use, as the paper allows N_oi to absorb short-channel effects (section Mismatch model for drain current). Method b keeps one A_VT per device type, as specified, and its error per geometry is reported.
     - The N_oi and A_VT tables of ``reports/device.md``, ``tests/test_device_fits.py::test_kit_law_breaks_the_area_law_and_is_reported``, ``tests/test_device_sweeps.py`` (drawn delvto at both nfet widths against the kit expression)
   * - R3. Semideviations are too noisy for a 10 % bound.
     - Over 4,000 normal sets of 200 samples the 95 % half-width of a semideviation is 14 %, and an exact model misses 10 % at 16 % of points (4.5 % for the full-sample standard deviation).
     - high
     - Early and late sigma come from a three-parameter lognormal fitted to all samples by mean, standard deviation and skewness. Tables and reference use the same seeds at every point. The bootstrap half-width is printed for each arc class, and a class takes the wider bound only where that half-width exceeds 10 %. The control variate from method b is not built (see S1).
     - ``tests/test_stats.py`` (``test_normal_set_matches_known_points``, ``test_shifted_lognormal_matches_exact_quantiles``, ``test_hand_calculation``), ``tests/test_verify.py::test_class_bound_widens_only_past_ten_percent``, ``make check-sigma``, ``spec:method-b:control-variate``
   * - R4. Doubling the length of a NAND3 stack device moves the A to Y sigma too little.
     - With the bottom device at l = 0.30, at 50 fF and 120 ps, the nominal delay moves 16 % but sigma only 6 to 9 %. The C to Y arc moves 15 to 26 % at 20 fF and above.
     - medium
     - The fault doubles the bottom nfet (driven by C), whose C to Y arc the failing case names, so every check point of that arc is in ``verify/points.toml``. The reference takes its own nominal run of the netlist as it stands, and the estimator stops when fewer than 20 samples lie on either side of the fitted median.
     - The ``[[fault]]`` entry ``nand3_double_length`` of ``signoff/odspreadbench.toml``, caught in ``make check``. Side count: ``tests/test_stats.py::test_minimum_side_boundary``.
   * - R5. Dropping B_ISQ cannot move a sigma past its bound as planned.
     - The terms of Eq. 6 add in quadrature, so a term worth 10 % of a sigma moves it by 0.5 %, and a 10 % move needs a share of 44 %. With the figures of R1, dropping B_ISQ even improves the agreement.
     - medium
     - The change 1 - sqrt(1 - share^2) is computed at every point from stored results, and the fault is aimed at the largest. Where that change stays inside the bound plus the reference's half-width, the fault stays pending with its change, and a one-point hand calculation of Eq. 6 with a nonzero B_ISQ catches the code change in the unit tests.
     - ``tests/test_device_acm.py::test_eq_6_by_hand`` (the one-point hand calculation), ``spec:fault:b-isq-dropped``
   * - R6. A quadratic delay surrogate misses lognormal delays at the low supply.
     - At about 0.72 V and 5 fF, one kit sigma on the inv_1 nfet moves the fall delay from 1.438 ns to 2.365 ns and 0.944 ns, and a quadratic in z through those points gives a late sigma 49 % high and an early sigma 31 % low.
     - high
     - Method c injects I (exp(z s) - 1). The surrogate fits the logarithm of the output crossing time counted from the start of the input ramp, because a delay can be negative. A device whose logarithm moves by more than 0.1 at z = 1 also gets runs at z = +2 and -2.
     - ``spec:method-c:cells``, ``spec:corner:low-supply``
   * - R7. Semideviations fail worse at the low supply.
     - For a lognormal of shape 0.5 the late semideviation has a 23 % half-width, and an exact model misses 10 % at 40 % of points.
     - high
     - As R3.
     - As R3, and ``spec:corner:low-supply`` for the low corner.
   * - R8. B_ISQ fits to zero or below and then has no interval.
     - A pure threshold shift is the N_oi term alone, so B_ISQ^2 only measures where the ACM model and BSIM disagree. One reading gave B_ISQ^2 at -56 % of the N_oi term, and a fit stopped at zero has no Jacobian.
     - medium
     - B_ISQ is held at zero or above, as Eq. 6 adds it as a variance, and gets a bootstrap interval over the samples. The unconstrained B_ISQ^2 is reported beside it with its sign, with a note that this kit has no current-factor mismatch.
     - ``tests/test_device_fits.py::test_current_factor_zero_lands_at_zero``, ``tests/test_device_fits.py::test_negative_current_factor_is_held_at_zero_and_reported_signed``, the B_ISQ table of ``reports/device.md``
   * - R9. One N_oi per device type fails at the mux.
     - As R2, found separately.
     - high
     - As R2.
     - As R2.
   * - R10. Swapping early and late on NOR2 stays inside the bound at 1.8 V.
     - With plus and minus one sigma on all four devices the largest gap is 6 % or 0.65 ps (late 11.57 ps against early 10.92 ps at 50 fF and 500 ps). At the low supply late is about twice early.
     - medium
     - The fault is aimed at NOR2 at the low supply, which the fix of R6 keeps in the library.
     - ``spec:fault:early-late-swap``
   * - R11. ``make lib`` overruns 30 minutes on eight cores.
     - Method c needs 125 s a point for all cells and side states. That is 25.5 minutes for 49 points at two corners, 36 minutes at 70 points and 54 minutes with method b.
     - medium
     - Method b is kept out of ``make lib``, and the budget is 45 minutes. The sigma tables later gained the upper midpoints of F1, which raises the Monte Carlo cost of a cell by 1.8 times.
     - The wall time that ``make lib`` appends to ``build/timing.jsonl`` and ``reports/signoff_tt_025C_1v80.md`` prints. Method c: ``spec:method-c:cells``.
   * - R12. CI cannot build the full library in 60 minutes on two cores.
     - Nominal tables and method c for all six cells take 102 to 146 minutes on two cores, 69 of them for the mux.
     - high
     - ``make check`` rebuilds a fixed sample (inv_1) under ``build/ci/lib``. The committed full library is judged by ``signoff run`` without a rebuild, and its sigma tables are held to a fresh reference (S3).
     - ``.ci/run``, which prints its own run time, and ``make check``
   * - R13. Method c is not ten times cheaper than Monte Carlo for every cell.
     - At 1 + 4N runs it gains 4.1 times on the mux, 6.1 on inv_4 and 8.0 on NAND3 and AOI21.
     - low
     - None to the method, because the gain follows from the device count. The ratio is reported for each cell, B_ISQ runs are made only when its term is nonzero, parallel fingers share their runs, and extra runs are made only where a device is nonlinear.
     - ``spec:method-c:cells``
   * - R14. 200 samples cannot hold 10 % at the worst of many check points.
     - Over 36 independent comparisons an exact model passes all of them with a probability of 0.1 %, and the median worst error is 16.6 %.
     - high
     - The check list is short and fixed, with points off the grid in both axes and in the last interval for each arc and edge. Tables and reference share their seeds, the fitted estimator of R3 is used, and the class bound of R3 applies. No more samples are taken, because the specification fixes 200 samples for method a.
     - ``verify/points.toml``, ``make check-sigma``, ``tests/test_verify.py::test_judge_just_inside_and_just_past_the_bound``
   * - R15. The B_ISQ fault needs a share of 44 %.
     - As R5, found separately.
     - medium
     - As R5.
     - As R5.
   * - S1. The corrected Monte Carlo reference takes on the area-law error of method b.
     - The inv_1 fall arc depends on the nfet at 0.65/0.15, whose kit sigma_VT is 32.2 mV. A single A_VT over sqrt(WL) gives about 38 mV, 19 % high, and the control variate would carry that error into the exact value of the reference.
     - high
     - The exact value of the surrogate must use the kit's own sigma for each instance, width and length factors included, and is tested on both nfet widths. Not built.
     - ``spec:method-b:control-variate``
   * - S2. The class bound is doubled for noise that a corrected reference no longer has.
     - A half-width taken from the plain 200-sample estimate would widen a class whose corrected reference is far inside 10 %.
     - medium
     - The widening is decided from the bootstrap interval of the estimate that the check itself uses. Today that is the plain 200-sample estimate, as no control variate exists.
     - ``tests/test_verify.py::test_class_bound_widens_only_past_ten_percent``, and ``make check-sigma``, which prints the half-width beside each class bound
   * - S3. No CI check read the sigma tables of the committed full library.
     - A wrong sigma table of nand3_1, which is outside the CI sample, passed CI, because the sigma tables are the project's to check and only the CI sample went through the sigma check.
     - high
     - ``make check-sigma`` reads ``lib/odspreadbench__tt_025C_1v80.lib`` as well as the CI sample, and holds every built cell to a fresh Monte Carlo reference.
     - ``make check-sigma``, within ``make check`` in ``.ci/run``
   * - S4. Sigma is measured from the median but OpenSTA applies it to the nominal delay.
     - Where mismatch moves the median away from the nominal value, OpenSTA's one-sigma arrivals miss the Monte Carlo 15.87 % and 84.13 % points by that shift. The case named inv_4 at the low supply, where the median moves by about a third of a sigma.
     - medium
     - Measuring early and late about the nominal value was built and then taken back (F1), because it wrote the draw-mean error of seeds 1 to 200 into every table. Early and late stay about the fitted median, and the median is reported beside the nominal value. The shift belongs in ``ocv_mean_shift`` tables, which OpenSTA 3.1 reads. Still open.
     - ``spec:lvf:mean-shift``, ``tests/test_flow.py::test_sigma_is_measured_from_the_fitted_median``
   * - S5. OpenSTA adds stage variances as independent and leaves out the slew correlation.
     - A stage's mismatch also moves its output slew, which moves the next stage's delay the same way, so path sigma can miss 10 % with exact cell tables.
     - high
     - OpenSTA's path sigma is held to Monte Carlo of the same path at the sigma bound, with the class rule of F2. In the last ``make check`` the two 5-stage paths of ``designs/small.v`` gave late sigma 1.2 and 3.1 % low and early sigma 7.2 and 12.5 % low. A path sigma that carries each stage's slew change into the next stage's delay is not built. Still open.
     - ``make check-paths``, ``spec:sta:path-sigma-slew``
   * - S6. Method c's injected current also scales the device's capacitive current.
     - An off device whose drain is ramped carries only capacitive current through its sensed drain, and I (exp(z s) - 1) at z = 1 scales that current as if it were channel current.
     - high
     - The injected current must scale only the static channel current, so that an off device with a ramped drain injects practically nothing at z = 1. The injection built so far scales the sensed drain current and does not meet this.
     - ``tests/test_methods_injection.py::test_off_device_injects_practically_nothing`` (a listed miss), ``spec:method-c:static-current``
   * - F1. Early and late measured about the nominal value carry the draw-mean error of the fixed seeds.
     - The drawn shifts of a device over seeds 1 to 200 have a sample mean off zero. With early and late about the nominal value, that offset moves every table, and the sigma check cannot see it, because its reference draws the same seeds on the same instances.
     - high
     - Early and late are taken about the fitted median again, in the tables, the reference and the bootstrap, as the plan had them. The shift of the median is reported and left to S4. ``make check-seeds`` compares the committed tables with seeds 201 to 400 at the check points (F5).
     - ``tests/test_flow.py::test_sigma_is_measured_from_the_fitted_median``, ``make check-seeds``
   * - F2. The timed-path sigma bound fails by chance once path sigma exceeds 10 ps.
     - With 200 samples the early or late sigma of a path has a standard error of about 8.6 %, so an exact OpenSTA path sigma misses 10 % with a probability of about 0.24 per figure. The paths then measured (0.8 to 5.4 ps) passed on the 1 ps floor only. Their 17 to 22 % early error was taken about the nominal value and shares the cause of F1.
     - medium
     - Path sigma takes the class rule of the sigma check: 20 % or 1 ps where the median bootstrap half-width of the path references exceeds 10 %, printed beside the result.
     - ``tests/test_paths.py::test_path_sigma_bound_in_both_senses_and_at_the_floor``, ``make check-paths``
   * - F3. Splitting the upper load intervals once still leaves a 34 % miss.
     - With 10 slews by 9 loads, inv_1's fall transition early sigma at 1.5 ns and 0.14 pF interpolated far above the Monte Carlo with the same seeds, a pure interpolation error at the kink where the output edge stops following the ramp.
     - high
     - The upper two load intervals are split twice (11 loads), and each arc and edge gains a check point at the last slew of the grid in the last load interval. The points where the 7 by 7 grid and the 10 by 9 grid missed (1.0 ns with 0.12 pF, and 1.5 ns with 0.14 pF) are back in the list on both edges of every arc.
     - ``verify/points.toml``, ``make check-sigma``, the restored points in the sign-off report
   * - F4. The first pass's settle time only fits the nominal supply.
     - At 0.72 V the inv_1 delay at 0.5 ns and 5 fF is 1.60 ns, longer than the first pass's settle of 0.3 ns + 60 ns/pF, and at 0.05 ns and 5 fF every measurement fails.
     - medium
     - None yet, because the low supply is not built. The settle time must scale with the corner's drive before that corner is run.
     - ``spec:corner:low-supply``
   * - F5. No committed run compared the tables with draws that they never saw.
     - The gated reference shares seeds 1 to 200 with the tables, so the sampling error of the tables cancels in the sigma check. A draw with seeds 201 to 400 at off-grid points was only a scratch probe.
     - medium
     - ``make check-seeds`` runs seeds 201 to 400 at the check points after every ``make lib``, reports the error per arc class beside the gated one with the bootstrap half-width of the difference, and is a score, not a gate. A comparison outside its class bound stands in ``signoff/pending`` under ``spec:sigma-seeds``, and the command fails when the list disagrees.
     - ``make check-seeds``, ``tests/test_inputs.py::test_score_needs_every_outside_point_on_the_pending_list``
   * - F6. A check point beyond the table judged an extrapolation.
     - A point at 3 ns and 0.4 pF on a table that ends at 1.5 ns and 0.181 pF was simulated, and the extrapolated Liberty value read as a sigma miss.
     - low
     - Every point must lie within the index range of its tables, and one that does not is refused before any run.
     - ``tests/test_inputs.py::test_command_refuses_an_outside_point_before_any_run``
   * - F7. A report could print a failed check's predecessor as a pass.
     - After a failed ``make check-sigma``, the report took the figures of the previous run from ``build/verify/sigma.json`` and printed 0 misses.
     - medium
     - Each check deletes its figures when it starts, ``make check`` stamps its start, and the report refuses a figure file older than that stamp, or a score older than the committed library.
     - ``tests/test_inputs.py::test_report_refuses_figures_older_than_the_last_check``
   * - F8. A missing mapped design passed the path check.
     - With the mapped ``small`` netlist deleted, ``check-paths`` passed on ``chain`` alone.
     - medium
     - Every design whose cells the library holds must have its mapped netlist, and a missing one fails the check.
     - ``tests/test_inputs.py::test_command_fails_on_a_missing_mapped_design``
   * - D1. A threshold taken at 1.8 V biases the linear-region sweep far below its target level.
     - V_T0 of the short nfets extracted from the saturation sweep carries drain-induced lowering. In the first run of ``python -m odspreadbench device``, on the device stage before this fix, nfet 0.65/0.15 biased with it at 20 mV read back an i_f of 2.1 at a target of 10 from its own drain current, and the pfet cell geometries had no linear point at i_f of 10 or more for the B_ISQ fit.
     - high
     - Each region gets its own V_T0, n and I_S. In the linear region the gm/I_D crossing of i_f = 3 lies at 2 / (2 + sqrt(1 + i_r)) of the plateau, with i_r taken from the unified relation at -V_DS/phi_t, and I_S = I_D / (3 - i_r).
     - ``tests/test_device_extract.py::test_linear_curve_gives_back_its_parameters``, ``tests/test_device_extract.py::test_linear_crossing_share_by_hand``
   * - D2. The kit's pfets show a second gm/I_D hump far below moderate inversion.
     - Taking the highest gm/I_D as the weak-inversion plateau put the i_f = 3 crossing of pfet 5/4 in the dip between the humps and gave an I_S of 5e-10 A.
     - medium
     - The plateau is the last local maximum of gm/I_D before its final fall, and the slope factor from the highest value is kept beside it in ``parameters.json``.
     - ``tests/test_device_extract.py::test_later_plateau_sets_the_slope_whichever_hump_is_higher``
   * - D3. The fitted parameters do not give the plan's low supply.
     - The plan's first estimate was 0.70 to 0.72 V. With the saturation-region parameters of nfet 0.65/0.15 and pfet 1.0/0.15 (``make device``, with the solver tolerances of V8) the nfet's fitted level is 9.04 at 0.76 V and 10.21 at 0.77 V, so the rule gives 0.76 V. A direct run with the drain at the supply puts both devices far lower (nfet 5.14 and pfet 2.40 at 0.76 V), because the parameters carry the drain-induced lowering of a 1.8 V drain.
     - medium
     - The rule stays as specified, on the fitted parameters, which is the conservative side here. The corner is tt_025C_0v76, and both the fitted and the direct levels at the supply and at the next 10 mV step are reported. The failing cases of R6 and R10 were worked at about 0.72 V and stay valid in kind.
     - The low supply section of ``reports/device.md`` (``make device``), ``tests/test_corners_supply.py``
   * - D4. The z = 0 injection check of the series decks asked for a resolution below the solver's.
     - On the first full run after the repair, the z = 0 copy of the pfet 1/0.15 pair in saturation differed from the plain copy by 3.2e-9 of its 0.27 nA, that is 8.6e-19 A, and the series study stopped. The figure did not move with reltol 1e-8, abstol 1e-20 or vntol 1e-12, and moved with the layout of the deck.
     - low
     - The check holds the difference to 1e-9 of the plain copy's current or to the decks' abstol of 1e-16 A, whichever is larger, and a test holds the abstol to the decks' own option line. A real error of the injection moves the current by orders more.
     - ``tests/test_device_series.py::test_zero_injection_limit_is_relative_above_the_solver_abstol``, ``tests/test_device_series.py::test_solver_abstol_is_the_decks_own``
   * - V1. The last local maximum of gm/I_D has no answer for the kit's pfets at 20 mV.
     - At a drain-source voltage of 20 mV in magnitude the gm/I_D of pfet 1.0/0.15 falls steadily from V_G = 0, with no interior maximum, and on pfet 5/4 the last maximum is the low-current hump. Separate linear and saturation slope factors then gave linear I_S far from the saturation one and false Eq. 6 misses on the points that fit the pfet B_ISQ.
     - high
     - The linear region takes the saturation slope factor, and only V_T0 and I_S are extracted at 20 mV, at the last point where gm/I_D falls through its share of that plateau. The nfets' own linear plateaus agreed with saturation to 4 %. The long devices still give linear I_S below the saturation one (nfet 5/4 at 0.64 of it in ``make device`` with this fix), which the report shows.
     - ``tests/test_device_extract.py::test_linear_curve_gives_back_its_parameters``, the ACM parameter table of ``reports/device.md``
   * - V2. The sampling error of 200 draws enters A_VT and N_oi.
     - The drawn delvto sigma of a geometry lies 0.93 to 1.07 of the kit expression in ``make device``, and methods b and c would start from that error against the cell Monte Carlo, which draws other seeds.
     - high
     - The correction was dropped, because a fit corrected by the kit's own expression is no longer a fit to Monte Carlo (W3). The device stage draws 1,500 instances a geometry instead, in decks of 100 with seeds of their own, so that each sigma_VT carries 1.8 % sampling error, and the kit check holds the drawn sigma within four standard errors (7.3 %) of the kit expression. The control variate of method a takes the kit expression as its exact value, as S1 requires.
     - ``tests/test_device_sweeps.py::test_drawn_delvto_follows_the_kit_expression``, ``tests/test_device_flow.py``, the sigma_VT table of ``reports/device.md``
   * - V3. In saturation the short pairs' devices do not share the sensitivity equally.
     - With the full drain voltage the upper device of the nfet 0.65/0.15 pair, with drain-induced lowering, carries 0.71 to 0.87 of the pair's sensitivity, so even a model that is consistent device by device gives a pair-to-long ratio away from 1 in weak inversion.
     - high
     - The hand check of the pair is held in the linear region at 20 mV, where both devices carry one half. The series report lists each device's sensitivity beside the ratios, so the share that BSIM's drain-induced lowering causes is not read as a model's inconsistency.
     - The weak-inversion hand check and the parameter table of ``reports/series.md``, ``tests/test_device_series.py``
   * - V4. The pair and the long device at the same gate voltage sit at different inversion levels.
     - At equal V_G and 1.8 V the nfet 0.65/0.15 pair carries 0.09 to 0.21 of the long device's current, and even 5/1 against 5/2 carries 0.51 to 0.64 of it.
     - medium
     - None to the bias, because the issue asks for the same gate and terminal voltages. The kit's nominal current ratio stands beside every sigma ratio in the report.
     - The summary table of ``reports/series.md``
   * - V5. Method c's i_f and i_r depend on which region's parameters are used.
     - At the pair's middle node the lower nfet 0.65/0.15 device gets i_f = 7.4 with the linear set and 13.8 with the saturation set, 1.41 times apart in Eq. 6 sigma.
     - medium
     - The series test uses the linear set for the lower device, whose drain is the middle node, and the region's set for the others, and says so. The rule for cell devices, whose V_DS sweeps from 0 to the supply, is open until method c reaches the cells.
     - ``spec:method-c:cells``
   * - V6. The double-length devices have no N_oi of their own, and the verdict turns on the choice.
     - The kit's nfet factors give 15.8 mV at 0.65/0.30 where the area law gives 22.8 mV, so the kit's own pair-to-long ratio is about 1.44. With each geometry's own N_oi method c follows the kit, and with the pair's N_oi it is consistent by construction.
     - medium
     - The long device takes the N_oi and N* of the W/L geometry, which tests the model's consistency, and the report lists the N_oi used and the factor that the long device's own N* would give.
     - The constants table of ``reports/series.md``
   * - V7. The low supply is judged with parameters fitted at a 1.8 V drain.
     - With the drain at the supply the devices sit far lower (nfet 5.1 and pfet 2.4 at 0.76 V in ``make device``), and the confirmation only steps down, so it cannot see a supply chosen too low.
     - medium
     - The rule stays as the plan states it, on the fitted parameters, which is the conservative side here. The report gives the fitted and the direct levels at the supply and at the next step, with the drain at the supply and at 1.8 V (D3).
     - The low supply section of ``reports/device.md``
   * - V8. Solver noise in gm/I_D moves the extracted parameters with the sweep step.
     - With ngspice's default tolerances a 2 mV step gave nfet 0.65/0.15 a slope factor of 1.67 against 1.51 and I_S 57 % high, which moved the low supply from 0.76 V to 0.80 V.
     - medium
     - Every device and series deck sets reltol 1e-6, abstol 1e-16 and vntol 1e-10. With them ``make device`` moved the low supply from 0.75 V to 0.76 V.
     - ``make device``, the low supply section of ``reports/device.md``
   * - V9. The scaled slew axis of the low corner covers about half of its output slews.
     - At 0.76 V inv_1 into the largest twin load gives output transitions near twice the top of the scaled slew axis, and a settle of 100 ns is too short at the top corner of the grid.
     - medium
     - None yet, because the axis follows the issue's rule (the delay ratio at a middle point) and the low corner's cells come in release 2. That release must widen the axis to the output slews and scale the settle with each point.
     - ``spec:corner:low-supply``
   * - V10. N_oi fitted through Eq. 5a up to i_f = 0.1 reads low by construction.
     - In sigma, Eq. 4a at i_f = 0.1 is 0.965 of Eq. 5a in the linear region (V_DS = 20 mV, i_r = 0.047) and 0.976 in saturation. In variance the saturation figure is ln(1.1)/0.1 = 0.953.
     - low
     - None to the equation, because the specification names Eq. 5a. The sweeps now start at i_f = 1e-4, so the points below 0.1 outweigh it, and the report states the bias.
     - The N_oi table of ``reports/device.md``
   * - V11. Method b's sensitivities taken on I_D rather than ln I_D would miss the 1 % rule.
     - At x = 0.47 the error sinh(x)/x is 3.8 %.
     - low
     - Method b takes the derivative of ln I_D in delvto, at a step of sigma_VT/20 with its step error from a second deck at twice the step held below 0.1 % (W1).
     - ``tests/test_device_series.py::test_central_slope_and_step_error_by_hand``, ``tests/test_device_series.py::test_step_error_just_below_and_just_past_its_limit``
   * - W1. The series test judged two BSIM circuits, not the models.
     - Worked by hand, each device of a pair carries a sensitivity of exactly 1/2 in weak inversion, the lower device's drain conductance equals the upper device's source conductance in the linear region, and Eq. 4a's logarithms add in saturation, so Eq. 4a is consistent everywhere. The lumped model is consistent to first order except in saturation (1.031, 1.062 and 1.075 at i_f = 10, 100 and 1000). The report's verdicts came from the kit's own pair over long ratio (0.48 to 2.16), parameter sets that do not describe one channel, and a plus and minus one sigma step worth 2.3 to 2.8 %.
     - high
     - Each model is judged on one ACM channel (the long device at I_S/2 with the same N_oi and N*, the middle node from current continuity) with a rule of 1e-3, at the sweep's levels and on a scan of eight levels a decade. On the kit circuits each method's pair over long ratio is judged against the 95 % bootstrap interval of the kit's own ratio, pairs and long devices resampled each on their own. Method b takes a derivative at sigma_VT/20, not a one-sigma difference.
     - ``tests/test_device_series.py::test_acm_pair_equals_its_long_device``, ``::test_eq_6_pair_and_long_device_by_hand``, ``::test_lumped_model_in_saturation_by_hand``, ``::test_follows_needs_each_circuit_inside_its_own_interval``, ``::test_ratio_interval_resamples_each_set_on_its_own``, ``reports/series.md`` (``make device``)
   * - W2. B_ISQ does not follow Eq. 6's area law in this kit.
     - Fitted one geometry at a time the nfet's B_ISQ falls with size (2.16, 1.00, 0.26 and 0 % um), while a threshold-only kit should give 0 wherever Eq. 4a equals the first-order threshold model.
     - medium
     - The device report gives, at every point, the first-order threshold figure (the kit expression's sigma_VT times the threshold slope) beside the Monte Carlo and Eq. 6, and splits B_ISQ^2 at each linear point of its fit into the Monte Carlo's excess over first order and first order's excess over Eq. 4a. The B_ISQ that method c uses on the cells is chosen in the method c work from these figures.
     - ``tests/test_device_fits.py::test_comparison_by_hand_on_the_small_case``, ``tests/test_device_report.py::test_case_first_order_split``, ``spec:method-c:cells``
   * - W3. Method b's error against the kit was understated, and the planned draw correction would stop the fit being a fit.
     - The residual table compared A_VT / sqrt(W L) with the 200-draw sample (-11.0 % and +6.9 % at the cell nfets). Against the kit's own expression it is -17.4 % at 0.42/0.15, +14.4 % at 0.65/0.15 and +3.5 % for the pfet.
     - high
     - The residual against the kit expression is printed beside the sample residual. The draw correction is replaced by 1,500 instances a geometry (V2).
     - ``tests/test_device_fits.py::test_kit_residual_of_method_b_by_hand``, the method b table of ``reports/device.md``
   * - W4. No test read the reported figures.
     - A device report with N_oi in m^-2 under a cm^-2 heading, or with the Monte Carlo sigma in the Eq. 6 column, passed every test. Several tests compared the code with itself, the sympy limit tests ran on the test's own transcription of Eq. 4a, and the injection test passed with s doubled.
     - medium
     - Both reports are written from small cases in ``tests/cases/`` and one figure of each kind is held to a hand value. The self-comparisons are replaced by hand values, Eq. 4a gets the hand figure ln(9/4)/5 = 0.162186 at i_f = 8 and i_r = 3, and the injection speed-up is held between two runs with constant current factors.
     - ``tests/test_device_report.py`` (``test_case_*``), ``tests/test_device_series.py::test_report_figures_of_a_fixture_by_hand``, ``tests/test_device_acm.py::test_eq_4a_at_an_interior_point_by_hand``, ``tests/test_methods_injection.py::test_inverter_speed_up_lies_between_constant_factors_at_the_ends_of_the_fall``
   * - W5. A failed run rewrote committed files.
     - After a failed ``make check-seeds`` the sign-off report printed PASS with an earlier library's figures. A failed ``make device`` rewrote ``reports/device.md`` and both plots. The supply with a wrong vt0 moved ``cells/corners.toml`` to 0.79 V while ``signoff/pending`` named 0.76 V.
     - high
     - Every check records its verdict and the SHA-256 of each library it read, and the report refuses a failed check or another library. The device command stages the device report, the series report, the plots and the low supply, and renames them only after all passed. A low supply other than the committed one stops the run unless ``--replace-supply`` is given, and implausible fitted parameters are refused.
     - ``tests/test_inputs.py::test_report_refuses_a_failed_check``, ``::test_report_refuses_a_check_of_another_library``, ``tests/test_device_report.py::test_command_leaves_every_report_when_the_supply_step_fails``, ``tests/test_corners_supply.py::test_changed_supply_fails_and_leaves_every_file``, ``::test_implausible_parameter_fails_before_any_file_changes``
   * - W6. Bad input narrowed a check or changed a result without a word.
     - A check point naming ``inv_l`` was dropped, a Liberty without a cell of the points was checked on the rest, a netlist with ``i=0.15`` for ``l=0.15`` ran at ngspice's default length, and a corrupt cache entry, a level of 1e-30 and ``ODS_WORKERS=abc`` failed without naming their input.
     - medium
     - Each fails with an error that names its input. The netlist reader accepts only w and l on nfet_01v8 and pfet_01v8 device lines, and nothing outside the cell's subcircuit (X6).
     - ``tests/test_inputs.py::test_point_naming_an_unknown_cell_fails``, ``::test_full_library_must_hold_every_cell_of_the_points``, ``::test_netlist_device_fields_are_refused``, ``::test_corrupt_cache_entry_is_named``, ``::test_level_without_mismatch_names_geometry_and_level``, ``::test_bad_worker_count_names_the_variable``
   * - W7. Documents said more than the runs showed.
     - The row on level 1000 named every series pairing, while the pfet 1/0.15 saturation pairing reached it, and the specification's six decades (1e-4 to 100) are reached by every geometry. The direct runs at the low supply were said to confirm it, although they would accept a higher supply too. Row V10 gave 0.953 for the linear region. The pfet extracted-shift miss stood in no list.
     - low
     - The level-1000 row is dropped and the device report names level 1000 as a seventh decade. The supply section says what the direct runs show. V10 gives the linear and saturation figures in sigma. The pfet miss was traced to its cause (X1) and now passes.
     - ``tests/test_device_report.py::test_case_names_the_seventh_decade``, ``tests/test_corners_supply.py::test_section_says_what_the_direct_runs_show``
   * - W8. The device package and the series study imported each other.
     - The device flow took the series run, the series module took the device flow's functions, and the device package imported the methods above it. The series module held decks, Monte Carlo, both methods and the report in 1,100 lines.
     - low
     - The device layer (``odspreadbench/device/``) imports nothing above it, method c's injection (``odspreadbench/methods/``) sits above it, and the series study (``odspreadbench/series/``) above both, split into decks, rules, the ACM channel, the study and the report. The device command runs the device stage and then the series study.
     - ``tests/test_device_flow.py::test_device_modules_import_nothing_above_them``
   * - X1. The first-order column took gm/I_D of the sweep as the threshold slope.
     - In BSIM d ln I_D / d delvto is not gm/I_D in strong inversion: nfet 0.42/0.15 at i_f = 100 and 20 mV gives 2.816 /V against 2.296 /V, and pfet 1/0.15 at i_f = 10 gives 3.828 against 4.668 /V. The pfet extracted shifts, taken with the same slope, followed the drawn ones with a ratio of 0.90.
     - high
     - The threshold slope comes from nominal runs with delvto at 0, ±1 and ±2 mV (the two central differences blended to fourth order, with the estimated error printed), and the first-order figure and the extracted shifts take it. gm/I_D of the sweep is shown beside it. The pfet extracted shifts now follow the drawn ones.
     - ``tests/test_device_sweeps.py::test_threshold_slope_of_ngspice_against_a_second_deck``, ``::test_threshold_slope_by_hand_in_both_senses``, ``::test_extracted_shifts_agree_with_the_drawn_ones``
   * - X2. The committed reports predated the repair.
     - ``reports/series.md`` still judged against 1 ± 1 % and ``reports/device.md`` had no first-order column.
     - medium
     - Both reports and the corner file are written again by ``make device`` on the repaired code.
     - ``reports/device.md`` and ``reports/series.md``, each naming its run
   * - X3. The Eq. 4a channel test could not catch a wrong Eq. 4a.
     - Any bracket of the form (G(i_f) - G(i_r))/(i_f - i_r) is exactly series-consistent, so a square-root form in place of the logarithm kept the ratio at 1.0000000.
     - low
     - The pair's and the long device's Eq. 6 sigma are held to hand values, 30.224 % in saturation and 20.659 % at 20 mV at i_f = 10.
     - ``tests/test_device_series.py::test_eq_6_pair_and_long_device_by_hand``
   * - X4. The lumped model's verdict in the linear region depended on the level grid.
     - At 20 mV the lumped ratio peaks at 1.00116 near i_f = 3.9, past the 1e-3 rule, between the sweep's levels 1 and 10.
     - low
     - Each model is also judged on a scan of eight levels a decade from i_f = 1e-4 to 1000, and the report gives the scan's misses and its largest departure.
     - ``tests/test_device_series.py::test_lumped_model_departs_between_the_sweep_levels_at_20_mv``, ``::test_report_figures_of_a_fixture_by_hand``
   * - X5. The corner file was renamed before the reports.
     - A failure in renaming either report left a new ``cells/corners.toml`` beside the old reports.
     - low
     - The supply's files stay staged until both reports are renamed, and are renamed last.
     - ``tests/test_device_report.py::test_command_keeps_the_corner_file_when_a_report_cannot_be_renamed``
   * - X6. Lines outside the cell's subcircuit reached every deck unchecked.
     - An inverter file with ``.ends`` one line early and ``.option scale=2`` after it read as a cell of one device.
     - low
     - Any line outside the subcircuit, and any device model other than nfet_01v8 and pfet_01v8, is refused.
     - ``tests/test_inputs.py::test_netlist_device_fields_are_refused``
   * - X7. The device sweeps kept an instance count that nothing read.
     - ``sweeps.INSTANCES`` of 200 stayed beside the device stage's 1,500 with a comment that named the series study, which has its own count.
     - low
     - Removed.
     - None needed
   * - Y1. A run without shifts keeps the last ``delvto`` of its deck.
     - ``alter`` keeps an instance parameter, so a nominal run after a shifted one inherits the shift. A deck [xn at +sigma_VT, nominal] gave 1067.2 ps for both runs at inv_1 fall, 1.5 ns, 0.14 pF, against 1013.6 ps for the nominal run alone. In a NAND3 deck of all three side states, method b's C fall delay late at 1.5 ns, 0.13 pF would read 257.2 ps for 63.2 ps.
     - high
     - Method b's runs name every device, the nominal run with zeros, and a deck that mixes runs with and without shifts, or names only some devices, is refused.
     - ``tests/test_characterise.py::test_deck_with_shifted_runs_sets_every_device_in_every_run``, ``tests/test_methods_lumped.py`` (nominal rows equal a plain nominal pass)
   * - Y2. A control variate taken from the committed build would hide the NAND3 double-length fault.
     - With the fault applied, the corrected reference at three C fall points moves -21 to -30 % with sensitivity runs and sizes from the netlist as it stands, but only +5.8 to +9.5 % with runs and sizes from the committed build, inside 10 %.
     - high
     - The check runs method b and reads each instance's size from the netlist as it stands, in the same run as its own Monte Carlo and nominal runs.
     - the ``nand3_double_length`` fault of ``signoff run``
   * - Y3. The planned guards of the exact value could not tell the kit's sigma from A_VT / sqrt(W L) at the cells' nfet.
     - At nfet 0.65/0.15 the wrong exact value is 9.2 % high. A direct evaluation on the recorded draws of seeds 1 to 400 sat +9.9 % from the right value and +0.6 % from the wrong one, and inv_1 alone gives the pooled draw test a z of -1.3 against the wrong sigma. No built cell has a 0.42 um nfet.
     - high
     - A unit test holds the exact value of one device with a small linear slope to the kit sigma over the lumped one, computed by hand, at nfet 0.42/0.15 (1.2675), 0.65/0.15 (0.9155) and pfet 1/0.15 (1.0127) within 0.5 %. The pooled draw test takes both cells' draws of seeds 1 to 400 (z of -4.0 against the wrong sigma) and a test cell with 0.42 um nfets.
     - ``tests/test_methods_control.py::test_exact_value_of_one_device_is_its_kit_sigma_over_the_lumped_one``, ``::test_draw_check_holds_the_nfet_geometry``, ``::test_lumped_sigma_in_the_exact_value_is_caught_at_the_narrow_nfet``
   * - Y4. Corrected tables make method a's score a measure of interpolation alone.
     - The corrected estimates of seeds 1 to 200 and 201 to 400 agree within 0.4 % at check points above 1 ps, so method a with the control variate would win a choice scored on seeds 201 to 400 by construction, as it would on seeds 1 to 200 without it.
     - medium
     - The choice of method, built with method c, scores method a by its plain tables of seeds 1 to 200 against the corrected reference of seeds 201 to 400, and reports the corrected tables as method a with method b's control variate, not as a method of their own.
     - ``spec:method:choice``
   * - Y5. The corrected interval left out the exact value's own error.
     - The bootstrap half-width of the corrected reference is 0.17 % (median) at check points above 1 ps, while the exact value from 100,000 draws varies by 0.21 to 0.44 % over draw seeds, so the 95 % interval covered its target in 2 to 90 % of cases.
     - medium
     - The exact value's standard error is taken from twenty batches of its draws, and each bootstrap resample adds a normal draw of that size. A test with the surrogate equal to the sample holds the width to 1.96 times that error, and to zero when the error is zero.
     - ``tests/test_methods_control.py::test_exact_value_error_widens_the_interval_by_its_own_size``, ``::test_batch_errors_match_the_spread_of_independent_draws``
   * - Y6. The score's difference half-width resampled the plain samples.
     - Beside corrected comparisons with a joint half-width near 0.3 %, it would print the plain 16.2 to 18.8 %.
     - medium
     - The difference of the two corrected estimates is resampled, each seed set taking its samples with their surrogate values.
     - ``tests/test_verify.py::test_score_difference_takes_the_corrected_estimates_of_both_sets``
   * - Y7. Whether the tables needed the correction was left to the seeds.
     - Plain seeds 1 to 200 against the corrected reference reached 90 % of the 10 % bound before interpolation at NAND3 C fall transition late, and interpolation adds about 4.6 % at inv_1 fall delay late at 1.22 ns, 0.16 pF. The plan's half-widths (7 % plain, 2 to 4 % corrected) were also off: 12.0 % and 0.17 % were measured.
     - medium
     - The tables of every cell carry the correction, named in the Liberty's opening comments. The committed plain library missed at inv_1 fall delay late at 1.22 ns, 0.16 pF (12.1 %). The manual says that with both sides corrected the sigma check measures interpolation and the surrogate's change between points.
     - ``make check-sigma``, ``doc/manual.rst`` section Control variate
   * - Y8. The kit draws the same values in different cells for the same seed.
     - inv_1's xp equals NAND3's xpb at all 400 seeds, and inv_1's xn and NAND3's xpa share one normal draw, so the pooled pfet 1/0.15 set holds 1,200 distinct draws of 1,600 and errors of the two cells are correlated (-0.998 between inv_1 fall delay and NAND3 A rise delay).
     - low
     - The draw test drops repeated values and reports the pfet geometry as too few for a 2 % error, a listed miss until more cells draw it. Seeds stay 1 to 200 for every cell, because the corrected estimate leaves about 0.2 % of sampling error to correlate.
     - ``tests/test_methods_control.py::test_draw_check_on_inv_1_and_nand3`` (listed miss)
   * - Y9. The quadratic can turn back inside the draws.
     - The z = ±2 rule never fires at 1.8 V (largest log move 0.049 at z = 1), but four small transitions have their turning point within ``|z| < 2.4``, and there method b is up to 10.8 % off a spline through runs at z = ±0.5 to ±3 (inv_1 fall transition early at 0.08 ns, 6 fF, 0.145 against 0.163 ps).
     - low
     - A device also gets runs at z = ±2 where its quadratic turns within ``|z| < 3`` and it moves by more than 0.001 in the logarithm.
     - ``tests/test_methods_lumped.py::test_wide_rule_where_the_quadratic_turns``
   * - Y10. The corrected reference was described at 24 check points.
     - ``verify/points.toml`` holds 40 points (16 of them restored points), and class medians would mix plain and corrected references if only some were corrected.
     - low
     - Every check point takes the corrected reference.
     - ``odspreadbench/verify.py`` reference, ``build/verify/sigma.csv``
   * - Z1. Flipping the sign of method b's ``delvto`` shift passed every test.
     - With the sign flipped in ``lumped._shifts`` the xn z = +1 run of inv_1 is the faster one. Early and late sigma cannot see it, because the flip only relabels the z = +1 and z = -1 runs.
     - medium
     - A test holds the xn z = +1 fall delay to a hand deck's run with the nfet threshold raised by its sigma_VT.
     - ``tests/test_methods_lumped.py::test_raised_nfet_threshold_slows_the_fall``
   * - Z2. Dropping the quadratic term of the surrogate passed every test.
     - Centre 0, linear 0 and quadratic 0.01 at z = 2 must give exp(0.04) = 1.04081, and without the term gives 1.
     - medium
     - The hand value is tested, and the hand check of the delay sigma is now second order.
     - ``tests/test_methods_lumped.py::test_surrogate_value_at_z_2_by_hand``, ``::test_hand_check_of_the_delay_sigma``
   * - Z3. The wide-run rule passed with ``>=`` for ``>``.
     - A log move of exactly 0.1 at z = ±1 must not ask for runs at z = ±2.
     - low
     - ``needs_wide({0: 0, 1: 0.1, -1: -0.1})`` is tested to be False.
     - ``tests/test_methods_lumped.py::test_wide_rule_at_exactly_the_limit``
   * - Z4. The late batch error taken from the early side passed, because the test allowed 30 %.
     - For v = exp(N(0, 0.6)) at 100,000 draws the two errors are 3.608e-3 and 3.831e-3, 6 % apart.
     - low
     - ``batch_errors(-v)`` must be ``batch_errors(v)`` reversed, and the batch test requires late's error to exceed early's by more than 10 % on a skewed set.
     - ``tests/test_methods_control.py::test_batch_errors_of_a_mirrored_sample_trade_sides``, ``::test_batch_errors_match_the_spread_of_independent_draws``
   * - Z5. The methods report would accept a failed sigma check.
     - Removing the verdict test from ``methods/report.py`` left every test passing.
     - medium
     - A test writes a ``sigma.json`` whose verdict is failed and requires an error that names the file.
     - ``tests/test_methods_report.py::test_report_refuses_a_failed_sigma_check``
   * - Z6. A comparison at exactly 10.0 % would count as outside in the methods report.
     - Method a 0.625 ns against method 0.6875 ns is 10.0 % to the last bit, which the bound keeps inside.
     - low
     - Tested at exactly 10.0 % and just above.
     - ``tests/test_methods_report.py::test_exactly_ten_percent_lies_inside``
   * - Z7. The sigma check's reference could be the plain estimate.
     - With the stages stubbed to give corrected early 0.010 ns and plain 0.012 ns, the row's reference must be 0.010 ns.
     - high
     - Tested with the stubbed stages.
     - ``tests/test_verify.py::test_reference_is_the_corrected_estimate``
   * - Z8. The score's plain error could be taken against the corrected reference.
     - With Liberty 0.011, corrected 0.010 and plain 0.013 ns the plain error is 15.4 %, and the mutation gave 10.0 %.
     - low
     - Tested at that case.
     - ``tests/test_verify.py::test_score_class_takes_the_plain_error_against_the_plain_reference``
   * - Z9. A stale pending row could leave the score's recorded verdict passed.
     - One extra ``spec:sigma-seeds`` row with no miss failed the exit code, but a mutation that ignored it in the JSON record passed.
     - low
     - The recorded verdict is tested with a stale row.
     - ``tests/test_verify.py::test_score_verdict_fails_on_a_stale_pending_row``
   * - Z10. Seven tests compared the code with itself or at a tolerance that could not see a swap.
     - The nfet sigma test compared the function with itself, the table row by hand took its value from ``exact_spreads``, the delay sigma hand check was linear at 5 %, the method a columns test checked names only, ``DrawCheck.passed`` was reached only through a strict xfail, and the Eq. 6 curve test took its figures from the same ``acm`` code.
     - medium
     - Each now compares with a figure worked outside the code under test: the kit expression by hand, a lognormal surrogate's early and late by hand, a second-order hand figure from the hand deck within 1 %, the hand deck's nominal delay, direct tables for ``DrawCheck`` in both orders, and Eq. 6 in SI units by hand. Each was seen failing on a copy with a mutation.
     - ``tests/test_methods_control.py::test_instance_sigmas_at_both_nfet_widths``, ``::test_table_row_by_hand``, ``::test_draw_check_passes_only_when_every_geometry_passes``, ``tests/test_methods_lumped.py::test_hand_check_of_the_delay_sigma``, ``::test_sigma_table_has_method_a_columns``, ``tests/test_device_report.py::test_plotted_curve_passes_through_eq_6_at_the_points``
   * - Z11. The methods report blamed the area law for errors that the surrogate makes.
     - At inv_1 fall transition early (0.0531 ns, 3.57 fF), the report's worst at +37.3 %, the quadratic surrogate under the kit's own sigma already gave 0.0805 ps against the corrected 0.0636 ps (+27 %), and the law added about +7 %.
     - medium
     - The report splits each error into the propagation error (the exact value against corrected method a, shared by methods b and c) and the model error (the method against the exact value), by class and by cell and edge, and writes its sentence on cause from those figures. A class that the propagation error puts outside 10 % or 1 ps stands in the pending list. The propagation study measures cubic and pair terms at the worst point.
     - ``reports/methods_tt_025C_1v80.md``, ``reports/propagation_tt_025C_1v80.md``, ``tests/test_methods_report.py::test_model_error_of_a_one_device_delay_is_its_geometry_error``, ``tests/test_methods_propagation.py``
   * - Z12. The corrected half-width was mostly the draw error of the exact value.
     - At the same point 0.45 of the 0.47 % (fall delay early) and 0.59 of the 0.60 % (late) were 1.96 times the draw error of 100,000 draws with one fixed seed, common to every table point and the reference, against about 0.04 % from the Monte Carlo residual. About 13 million draws a key would bring it below the residual.
     - medium
     - The exact value is computed in closed form from the moments of the quadratic surrogate, so it carries no draw error, and the report gives the residual and exact-value parts of each median half-width.
     - ``tests/test_methods_exact.py``, the half-width table of ``reports/methods_tt_025C_1v80.md``
   * - Z13. The small-sample skew bias at 1.8 V was not stated.
     - On the skewed inv_1 fall transition the corrected early of seeds 1 to 200 lay 3.9 % (0.003 ps, about 2.5 standard errors) above a plain 4,000-seed Monte Carlo of seeds 30001 to 34000.
     - low
     - The manual states it beside the low-supply bias, with its run.
     - ``doc/manual.rst`` section Estimator
   * - Z14. A bad worker count or a cell subset could overwrite the committed library.
     - ``ODS_WORKERS=abc python -m odspreadbench lib --cells sky130_fd_sc_hd__inv_1`` with the runs cached wrote a Liberty of inv_1 alone over the committed one (602 lines gone) before it failed, and ``ODS_WORKERS=abc`` or ``WORKERS=0`` on a cached ``check-sigma`` exited 0.
     - high
     - The worker count is checked before every command that runs ngspice, and a subset of the cells is never written into the committed ``lib`` folder.
     - ``tests/test_inputs.py::test_bad_worker_count_stops_lib_before_the_library_is_written``, ``::test_bad_worker_count_fails_a_command_whose_runs_are_cached``, ``::test_cell_subset_never_replaces_the_committed_library``, ``::test_cell_subset_goes_to_the_ci_sample_folder``
   * - Z15. An empty cell list or ``--cells`` without names went ahead.
     - An empty ``cells/cells.toml`` wrote a Liberty with no cell over the committed one, and ``lib --cells`` with no names built every cell.
     - medium
     - Both are refused with the file or option named.
     - ``tests/test_inputs.py::test_cell_list_that_names_no_cell_is_refused``, ``::test_missing_cell_list_is_named``, ``::test_cells_option_without_names_is_refused``
   * - Z16. The mismatch file took values that no fit writes.
     - ``a_vt = true`` read as 1 mV um (method b sigma 0.020 against 0.196 ps, exit 0), ``device = "nfet_01v9"`` failed without naming the file, and 10980.1 ended in a traceback. A garbled file was found in ``lib`` only after 22,000 runs of inv_1.
     - medium
     - The file is read before the first run of ``lib`` and of the sigma check. A boolean, a foreign device type, a missing type and an A_VT outside 1 to 100 mV um (a value in V um or uV um) are refused, naming the file and the entry.
     - ``tests/test_inputs.py::test_bad_threshold_entry_names_file_and_entry``, ``::test_threshold_at_its_limits_reads``, ``::test_lib_reads_the_mismatch_file_before_any_run``, ``::test_sigma_check_reads_the_mismatch_file_before_any_run``
   * - Z17. The methods report mixed an edited mismatch file with runs of the old one.
     - With the nfet A_VT at 13.0 over runs of 10.98, the geometry row moved to +29.3 % while the comparisons came from the old runs, exit 0, and the run name did not show the edit.
     - medium
     - Each cell's ``runs.json`` and the sigma check's record carry the SHA-256 of the mismatch file, and the report refuses another. An edited mismatch or corner file makes the run name of every command but the device stage say "with uncommitted changes".
     - ``tests/test_methods_report.py::test_report_refuses_runs_of_another_mismatch_file``, ``::test_report_refuses_an_edited_mismatch_file``, ``tests/test_inputs.py::test_mismatch_hash_is_recorded_with_the_cell_runs``, ``::test_edited_mismatch_file_shows_in_the_run_name``
   * - Z18. A bad method b cache entry ended in a traceback or blamed a run.
     - A truncated entry, one without a measurement or with a string gave a ``LumpedError`` traceback, and one holding NaN an error that blamed the z = -1 run.
     - low
     - The command prints the project's own errors on one line, and a cache entry that does not read or holds a value that is not finite is named with its path.
     - ``tests/test_inputs.py::test_bad_method_b_cache_entry_is_named``, ``::test_failed_method_b_run_names_its_delvto``
   * - Z19. The path check ran at any load.
     - ``check-paths --load 1000`` ran a 30 us transient with no word, and ``--load -0.006`` failed with "OpenSTA failed or warned".
     - low
     - A slew or load outside the index that every table of the libraries covers is refused before any run, naming the option and the range.
     - ``tests/test_inputs.py::test_path_check_refuses_a_point_outside_the_index``, ``::test_path_check_index_edges_are_inside``, ``::test_path_check_index_is_the_range_every_table_covers``
   * - Z20. The set-up order had to be pieced together from three sections of the README.
     - A new user needed the clone beside the shared folder, ``PDK_ROOT``, ``make deps``, ``make test`` and ``make check`` in that order, and the tools make, git and rsync.
     - low
     - The README's Use section opens with that order and the tools, gives the measured times of ``.ci/run`` and ``make test``, names the listed misses, and says what ``make methods`` reads.
     - ``README.md``
   * - G1. Method c's injection still stops some decks with a time step too small.
     - After the reversed channel current took its magnitude, inv_1's deck of xn at z = +1 at 0.01 ns and 0.5 fF stopped at the corner of the falling input (1.5218e-10 s), with V_DS at 0.37 uV, the channel current at 3.3e-4 I_S, and i_f = i_r = 155.8. The wide deck of xn at z = +2 at 0.122 ns and 1.34 fF stops too.
     - high
     - Fixed. The injection reads and scales the DC channel current of a static copy of the moved device, which carries no intrinsic charge, so the level no longer divides a charge current by a vanishing drain potential. Both decks finish, and ``make method-c`` finished every deck of both cells' grids (70 for inv_1, 184 for NAND3) on commit 45c672a.
     - ``tests/test_methods_current.py::test_method_c_at_the_fastest_ramp_into_the_smallest_load``, ``::test_method_c_where_the_wide_run_stopped``
   * - G2. Scoring method a by its plain tables makes the choice depend on the draw of seeds 1 to 200.
     - Against the corrected reference of seeds 201 to 400 the plain tables met 15 of 16 arcs and method b 10. Over 300 bootstrap resamples of seeds 1 to 200, plain method a met a median of 9 arcs (5 to 15), and 10 or fewer in 60 % of them, while method b's count stays fixed.
     - high
     - None yet, because the choice cannot run without method c's tables. The fix to weigh is to score the tables the library would carry, with method a's measured propagation error added at each check point, or to score method a against the plain reference of seeds 201 to 400 with its own class bound.
     - ``spec:method:choice``
   * - G3. ``lib --sigma b`` or ``c`` writes every arc, including those that miss.
     - Method b's tables against the gated reference give 19 misses (inv_1 fall delay +12.9 % early at 1.22 ns, 0.16 pF, and NAND3 fall arcs at +10.1 to +11.1 %), so a library written with them would fail the gated sigma check.
     - medium
     - None yet, because no choice has named method b or c. Such a library must leave each missing cell out and list it before the option is used.
     - ``spec:method:choice``
   * - G4. The propagation error of method b's surrogate was credited to method c.
     - A one-device delay T0 (1 - dV/V_ov)^-1.3 with V_ov 0.20 V has a log-linear method c surrogate and so no propagation error of its own, but the report gave method c +7.7 % early and +0.6 % late of propagation error and a model error of +5.2 % and -12.6 %, against its whole error of +13.3 % and -12.1 %.
     - medium
     - The split is made for method b alone, and method c is compared with method a as a whole.
     - ``tests/test_methods_report.py::test_report_from_passed_runs_is_written``
   * - G5. Method c's own Liberty would be read by no tool, and a stale one would stay.
     - ``make methods`` writes ``lib/odspreadbench__<corner>__method_c.lib``, but no ``map``, ``check-paths`` or signoff configuration names it, and a later run that keeps no cell left the earlier file in place.
     - medium
     - The methods command removes the file when no cell is kept. Reading it in OpenSTA and Yosys stands in the pending list until the choice writes it.
     - ``tests/test_methods_report.py::test_methods_command_removes_a_method_c_library_that_no_cell_keeps``, ``spec:method-c:liberty``
   * - G6. Methods b and c still take their sigma from 100,000 draws while the exact value is in closed form.
     - With shared draws the model error carried 0.002 to 0.005 % of draw error. It now carries 0.25 to 0.39 % (one standard deviation), about the 0.29 points by which NAND3 C fall delay late misses in a choice trial.
     - low
     - None yet. The method's own sigma stays the estimator on draws, as the plan states, and the closed form at unit scale is the candidate when the choice is run.
     - ``spec:method:choice``
   * - G7. The choice interpolates the reference state's table where the Liberty takes the slowest state at each entry.
     - On a two-state arc with 10 ps of sigma in the state slowest at 0.1 ns and 20 ps in the one slowest at 0.4 ns, the choice reads 20 ps at 0.3 ns and 10 fF while the Liberty interpolates 16.7 ps. Today's arcs have one state each.
     - low
     - The choice takes, at each grid entry, the side state with the slowest nominal delay there, as the Liberty writer does, before it interpolates.
     - ``tests/test_methods_choice.py::test_grid_value_takes_the_slowest_state_at_each_entry_as_the_liberty_does``
   * - G8. The manual and the pending list described code that had changed.
     - The manual still floored a reversed current, called method c not part of ``lib``, and had no section on the choice or method c's Liberty, and ``signoff/pending`` called the choice not built.
     - medium
     - Both were rewritten from the code.
     - ``doc/manual.rst`` sections Method c, Choice of method and Items not built, ``signoff/pending``
   * - H1. The static copy carries the DC current, but its writer does not refuse the model terms that would break it.
     - Under ramps of up to 0.47 V/ps on gate, drain and bulk, the static nfet 0.65/0.15 and pfet 1/0.15 stay within 6e-6 of an operating point at the same voltages. The residue falls with the square of the output step (1.3e-4 at 0.05 ps), so it comes from the output's interpolation, while the kit's own nfet departs from the same operating points by up to 8.8 times where its channel is on. BSIM4 forms no charge in an operating point, so a negative ``xpart`` drops nothing that DC needs, and the two devices agree there within 1e-13. Gate tunnelling (``igcmod``, ``igbmod``) and both NQS modes are off in all 96 binned models, and none gives ``cjd``, ``cjswd`` or ``cjswgd``. The off pfet's GIDL (1.35 pA at 1.8 V) and its drain junction's gmin current (1.81 pA) are the same in the copy and its twin, and their difference of 278.9 pA is BSIM4's own channel current there. ``kit.static_models`` checks only the ten parameters that it sets, so a kit that turned gate tunnelling or NQS on, or gave the drain junction capacitances values of their own, would be written without an error. Gate tunnelling moves with the threshold, so the twin would not cancel it.
     - low
     - Fixed. The writer refuses a model whose ``igcmod``, ``igbmod``, ``trnqsmod``, ``acnqsmod`` or ``rgatemod`` is not given as zero, and zeroes ``cjd``, ``cjswd`` and ``cjswgd`` wherever a model gives them. The static models of the present kit are unchanged.
     - ``tests/test_kit.py::test_static_copy_carries_the_dc_current_and_no_charge``, ``::test_static_models_refuse_a_model_with_a_charge_or_tunnelling_switch_on``, ``::test_static_models_zero_a_drain_junction_capacitance_that_a_model_gives``
   * - H2. Method c cannot see the charge that a threshold shift moves, about 3 % of the delay move at inv_1's fastest point.
     - At inv_1's fastest point (0.01 ns, 0.5 fF, 1.8 V) a threshold shift of +32 mV and -32 mV on the nfet, given through the kit's ``sw_vth0`` parameter, moves the fall delay of 10.195 ps by +0.378 and -0.359 ps. The same shift given as its DC current change alone, the difference of two static copies with and without it, moves the delay by +0.390 and -0.370 ps, which is 3.1 % more. The pfet's rise moves 2.9 % more (+0.531 against +0.515 ps). The excess is 0.5 % at 0.122 ns and 9.52 fF and 0.05 % at 1.22 ns and 160 fF.
     - low
     - Noted in the manual's section Method c and in the methods report. Scaling the DC channel current and leaving the charge alone is a faithful reading of the specification's current sensitivities, as Eq. 4a of "MOSFET Mismatch Modeling: A New Approach" models the DC drain current only. The kit's mismatch is a threshold shift, which also lowers the channel charge, so against method a up to 3 % of method c's error at the fastest points is owed to the charge and not to Eq. 4a. The manual's section Method c and the methods report should say so with this figure. No correction is proposed, since the model gives no charge mismatch.
     - None.
   * - H3. At a drain potential near zero, s is right down to 26 pV and then climbs to its weak-inversion value.
     - The nfet 0.65/0.15 at V_GS 1.8 V with z = +1 and ``level="current"`` was run to an operating point. At V_DS 1 uV the channel current is 713.7 pA (c = 8.968e-4, u = 3.892e-5), i_f and i_r are 155.758 and 155.757, and s is 0.064555. By hand, Eq. 1 at V_DS near zero gives c/u = 2 (sqrt(1 + i) - 1), so c/u = 23.04 gives i = 155.76. The bracket of Eq. 4a is then 1/(1 + i), and N_oi / (W L N*^2) = 0.6533 gives s = 0.06456. At 1 mV, i_f and i_r are 156.01 and 155.11 and s is 0.064596, and at the grid's 10 mV s is 0.06497. The Newton steps agree to 12 digits by the third. Below u = 1e-9 (``DRAIN_FLOOR``, 25.7 pV) the potential is clamped and the current is not, so c/u falls and s reads 0.066 at 25 pV, 0.147 at 10 pV and 0.558 at 1 pV, toward 0.808 at zero.
     - low
     - Open. The window carries less than 0.03 pA of injection at z = +1, and after the fall the nfet's drain settles at about 0.4 uV (the pfet's 282 pA of leakage over 0.71 mS), outside it. No fix is needed for the present decks. If a deck ever stops there, flooring c/u instead of u would hold s at its value for zero potential through the window.
     - ``tests/test_methods_injection_levels.py::test_levels_rise_through_a_drain_potential_of_zero_from_either_side`` (continuity only). Nothing holds s at the floor.
   * - H4. The manual, the pending list and row G1 still say that method c stops two inv_1 decks.
     - The manual's section Method c says that the stage does not finish on inv_1 and lists xn at z = +1 at 0.01 ns, 0.5 fF and xn at z = +2 at 0.122 ns, 1.34 fF as listed misses, and ``spec:method-c:cells`` in ``signoff/pending`` gives the same two decks as the reason why method c has no table. Since 45c672a both are plain tests that must finish, and row G1 names ``::test_method_c_where_the_wide_run_stops``, which is now ``::test_method_c_where_the_wide_run_stopped``. Decks built with ``device_lines`` for this review, which are not the arc decks, finished at both points. At 0.01 ns and 0.5 fF the nfet at z = +1, +2 and -2 moved the fall delay by -0.722, -1.398 and +1.612 ps, and at 0.122 ns and 1.34 fF by -4.60, -9.36 and +8.98 ps.
     - medium
     - Fixed. The manual's section Method c, row G1 and ``signoff/pending`` were rewritten after ``make method-c`` finished on both grids, and ``spec:method-c:cells`` left the pending list.
     - ``doc/manual.rst`` section Method c, ``signoff/pending``
   * - H5. A twin whose threshold parameter took no effect would zero the injection without an error.
     - In a deck whose wrapper set a misspelt ``sw_vth0`` parameter, the twin and the static copy both drew 296.15 uA at V_GS = V_DS = 1.8 V, the channel current was exactly zero, and s read 0.808, the weak-inversion value, with no warning from ngspice. The injection then vanishes and the device would get zero sigma. The other ways tried fail loudly or hold. A deck without the static models stops with an unknown subcircuit. The unity sources load no node. The pfet's sign holds, as z = +1 speeds its rise by 0.373 ps at 0.01 ns and 0.5 fF just as it speeds the nfet's fall by 0.722 ps, and the level nodes take the magnitude of both the current and the potential.
     - low
     - Fixed. The twin's parameter name and the writer's check share one constant, the static models are refused for a device whose subcircuit does not use that parameter, and method c's sensitivity runs stop where a device's runs at z = +1 leave every delay and transition of the cell exactly as the plain runs.
     - ``tests/test_kit.py::test_static_models_refuse_a_device_whose_threshold_the_twin_cannot_move``, ``tests/test_methods_current.py::test_device_whose_injection_moved_nothing_fails``
   * - I1. The select arc carries its slower S-fall edge for both output edges, so the S-rise edge's own delay and sigma stand in no table.
     - ``arcs()`` gives inv_4 and NOR2 one side state an arc, AOI21's A1 and A2 one each and its B1 three (!A1&!A2, !A1&A2 and A1&!A2), all negative unate. The mux's A0 and A1 are positive unate with two states each, and S is non-unate with !A0&A1 (positive) and A0&!A1 (negative). The arc deck ramps S up and then down with A0 and A1 held at the state's levels, so X rises from S rising in !A0&A1 and from S falling in A0&!A1. Nominal runs of the project's decks on the mux's 10 by 11 grid put the S-fall state slowest at all 110 entries of each output edge, by 2.6 to 60.8 % for X rise and by 0.47 to 59.7 % for X fall. One timing group with ``timing_sense : "non_unate"`` and the slowest state for each output edge is thus what signoff's rule asks. A mux Liberty from the project's writer, with made-up sigma, was read by OpenSTA 3.1 without a warning and by Yosys, and OpenSTA gave S rise to X rise and S fall to X rise the same delay. In 100 seeds the faster edge has the larger sigma. At 0.08 ns and 6 fF, X rises from S rising in 107.5 ps with a late sigma of 5.15 ps, while the table's state gives 140.2 ps with 2.56 ps. At 1.0 ns and 0.12 pF the figures are 818.6 ps with 49.4 ps against 931.9 ps with 26.1 ps, and for X fall 582.4 ps with 45.4 ps against 770.7 ps with 30.7 ps. The table's nominal delay plus late sigma stayed above the faster state's at every point tried, also at 0.01 ns with 0.5 fF and 0.136 pF, where the two X fall states lie within 3.7 % and their 84.13 % points are 93.5 against 92.2 ps and 591.3 against 591.1 ps. A min path through S rising, however, gets 140.2 less 2.5 ps, or 137.7 ps, where the cell gives 107.5 less 4.9 ps, or 102.6 ps, which is 35 ps late. AOI21's B1 at 0.01 ns and 0.5 fF carries 39.95 ps (A1&!A2) where !A1&!A2 gives 20.04 ps.
     - medium
     - Fixed. The writer gives a non-unate arc a timing group for each sense, as the kit writes its own mux (commit 89f8c38), so S rising and S falling keep their own delay, slew and sigma, and signoff's liberty and arcs checks passed both groups of a mux Liberty with the project's nominal tables and made-up sigma. The mux is not listed yet (``spec:cells:sky130_fd_sc_hd__mux2_1``). An arc of several side states, such as AOI21's B1, also carries each state in a group of its own with ``when`` (commit 114805f). Without case analysis OpenSTA uses every group whose ``when`` can hold, so a min path takes the fastest state, and with the side inputs held it uses the group whose ``when`` holds (row K2).
     - ``tests/test_arcs.py``, ``tests/test_liberty.py`` (each sense, each state under its when), ``tests/test_paths.py::test_held_side_inputs_select_the_state_of_the_arc``.
   * - I2. The transition tables follow the delay's pick, which for S and B1 is not the state with the largest slew.
     - The writer takes each entry's transition from the state with the largest nominal delay there. At 1.5 ns and 0.5 fF the S-fall state gives X a rise transition of 17.9 ps, while X rises in 43.8 ps from S rising, so the table is 59 % short of the larger slew. At 1.5 ns and 9.3 fF the two are 84.4 and 105.9 ps. AOI21's B1 picks !A1&!A2 at the four X fall entries at 1.5 ns up to 6.09 fF, where the delays are negative (-4.84 ps against -5.01 and -12.05 ps), and the fall transition of that state is 24 % below the largest of the three there. Signoff's description of its arcs check names the slowest side state for delays only and does not say which state a slew is compared with. A comparison with the largest slew would miss its 5 % at both entries, and OpenSTA hands the next stage a slew 26 ps short at the mux entry.
     - medium
     - Settled. A signoff run on an AOI21 Liberty from the project's writer, with its nominal tables and made-up sigma, compared each slew with the range of the side states (B1's fall slew at 185.9 ps and 6.09 fF: table 65.26 ps, ngspice 59.69 to 65.45 ps) and passed, so the check takes any state's slew. Each entry keeps the transition and sigma of the state whose delay it carries, and the select pin's groups carry their own slews (row I1).
     - Signoff's arcs check in ``make check``.
   * - I3. The two side states of each mux data input are one arc, and cost a third of the mux's Monte Carlo.
     - The states of A0 (!A1&!S and A1&!S) differ in delay by at most 0.05 % (0.030 ps) over the 220 entries of the grid, and those of A1 by at most 0.008 % (0.013 ps), because the other data input only sets the far side of the gate that is off. The writer's pick flips between them at 14 of A0's and 25 of A1's 110 X fall entries on such differences, and the sigma check picks its state at a point in the same way. Two of the mux's six states thus add nothing, while the mux is already the dearest cell, with 6.1 s of one core a seed at five points against 0.49 s for inv_1.
     - low
     - Open. The cost stands, and the mux is not listed until its Monte Carlo is run (``spec:cells:sky130_fd_sc_hd__mux2_1``).
     - None.
   * - I4. The first two cells' check loads lie outside NOR2's and AOI21's tables, so copying their points stops the sigma check.
     - The table loads end at 0.0860695 pF for nor2_1 and at 0.0741677 pF for a21oi_1, so 0.12, 0.13, 0.14 and 0.16 pF lie beyond them, and ``library_points`` refuses the whole check before its first run. For inv_4, whose loads end at 0.563059 pF, 0.12 and 0.14 pF fall in the interval from 0.0972 to 0.1746 pF, which is split once, and not in its last interval from 0.4202 to 0.5631 pF. Its fourfold drive also moves the load at which the output edge stops following the ramp, the reason for the restored points, to roughly four times inv_1's. For mux2_1, whose loads end at 0.173045 pF, both loads stay in upper intervals. The off-grid load of 0.006 pF lies at 0.98 of a21oi_1's interval on a log scale, 1.5 % below its grid load of 0.00608965 pF, and at 0.90 of nor2_1's, so for those two cells it hardly tests interpolation. The slew of 0.08 ns lies at 0.49 of its interval for every cell.
     - high
     - Partly fixed. The points of inv_4 and NOR2 lie on their own axes: the off-grid point at 0.08 ns and the geometric middle of the third load interval, the last-interval points at 1.22 and 1.5 ns and the geometric middle of the last load interval, and two points in upper load intervals (1.0 ns in the ninth, 1.5 ns in the eighth) in place of the restored ones. Those two are not placed where the cell's own nominal tables show the output edge leaving the ramp, which is still open. AOI21 and the mux have no points, since they are not listed.
     - None.
   * - I5. On a non-unate arc the check points reach only the slower input edge.
     - A check point names the cell, the related pin and the output edge, and the reference takes the state with the largest nominal delay there, so on S it always measures S falling, as the writer does at every grid entry. The sigma of X rising from S rising, 2.0 times the table's at 0.08 ns and 6 fF and 1.9 times at 1.0 ns and 0.12 pF (I1), is compared with nothing, though OpenSTA applies the table to that edge too. The list cannot name an input edge or a side state, and ``verify.sigma_table`` refuses a library with more than one timing group for a related pin, so the remedy of I1 would stop the check. The rest holds for S, namely the output edge as key, the one timing group and the slowest-state choice.
     - medium
     - Fixed. A check point on a pin with a timing group for each sense names its sense (``sense`` in ``verify/points.toml``), the reference takes the slowest state of that group, the Liberty value comes from that group, and a point without a sense on such a pin is refused (commit 89f8c38).
     - ``tests/test_verify.py::test_select_pin_table_needs_the_point_sense``, ``test_point_group_of_a_select_pin``, ``test_state_is_the_slowest_of_its_group_in_both_orders``.
   * - I6. Six cells in the committed library put ``make check`` past 60 minutes on two workers, and NOR2 cannot join the CI sample.
     - The last clean-clone ``.ci/run`` on 8 workers (1677 s) spent about 521 s in ``make deps`` and ``make test``, 69 s in ``ci-device``, 258.5 s in ``ci-lib`` (331 decks), 95 s in ``check-sigma``, 89 s in ``map`` and ``check-paths`` and 634 s in ``signoff``. Of signoff's time, the Liberty and arcs checks took 3 s, the fault command on the clean copy 90 s, and the two faults, run at once with one worker each, 98 s and 534 s, since ``nand3_double_length`` re-runs NAND3's reference and finds the rest in the copied cache. The sigma check's reference runs every side state of a cell at every distinct slew and load of its points in each of 200 decks. At five distinct points a cell the runs of a seed go from 20 to 90, and one seed's deck took on one core 0.49 s for inv_1, 1.30 s for NAND3, 0.75 s for inv_4, 1.38 s for NOR2, 3.98 s for AOI21 and 6.12 s for the mux, 14.0 s in all against 1.8 s. Method b adds 1 + 2N runs a state and point, 750 for the mux. The inv_1 grid deck took 6.2 s here, 1,240 core-seconds for 200 seeds against the 1,650 that the plan measured on the CI machine, so this machine is about 1.33 times faster. The sigma check of six cells then needs about 3,700 core-seconds (200 seeds of 14.0 s, times 1.33) and a tenth more for method b, which is 34 minutes on two workers. Signoff's arcs check is one short deck a cell and grows by seconds, and the faults stay near 10 minutes. The rest of ``make check``, scaled by four where it simulates, comes to about 35 minutes on two workers, and ``make test`` adds at least 9. That gives some 78 minutes with six cells, against about 50 today. A NOR2 grid deck of two states at 110 points took 25.4 s, 4.1 times inv_1's, so NOR2's part of ``ci-lib`` alone is about 6,760 core-seconds (200 seeds of 25.4 s, times 1.33) and 1,980 runs of method b, or 58 minutes on two workers.
     - high
     - Partly met. AOI21 is listed and the mux is not, and NOR2 stays out of the CI sample. With five cells (100 check points, 560 sigma comparisons) a clean-clone ``.ci/run`` of commit 92ae8a4 took 1593 s on 8 workers, with ``make test`` at 394 s and signoff's faults at 487 s. A two-worker ``.ci/run`` was not timed.
     - The run time that ``.ci/run`` prints.
   * - J1. The 8 by 9 sigma grid misses the sigma bound between its points.
     - The 56 sigma tables of the four-cell library on the 10 by 11 grid, whose score against seeds 201 to 400 chose the new grid, were interpolated by OpenSTA's bilinear rule from their 8 by 9 subset at the 38 table points that the subset leaves out, and compared with the stored value there. Of these 2,128 comparisons, 22 lie outside 10 % or 1 ps, all of them transitions (7 of inv_1, 10 of NAND3, 5 of NOR2 and none of inv_4). Sixteen lie at the load that the table grid adds in the twin's fifth load interval (0.0415 pF for inv_1, 0.0354 pF for NAND3, 0.0238 pF for NOR2) at slews of 0.43 to 0.99 ns, two at inv_1's 0.988 ns and 0.0868 pF, and four at NOR2's 0.429 ns on a load of the sigma grid. The worst is inv_1's rise transition late at 0.988 ns and 0.0415 pF, where the table holds 3.13 ps and the 8 by 9 grid gives 4.91 ps (+57 %, 1.78 times the bound). The largest relative error is NOR2's B fall transition early at 0.429 ns and 0.0365 pF, 2.71 ps against 1.34 ps (+102 %). The inv_1 tables of a build of 3ca1908 that was still running matched the 10 by 11 values at the 72 shared points within 2e-5, and the written 8 by 9 tables therefore carry these errors. The twin's 7 by 7 grid misses 129 of its 3,416 such comparisons.
     - high
     - Fixed. The sigma tables keep the whole table grid (commit 07dbb78). A search over every grid of twin points and added midpoints, on the same tables and by the same comparison, found none that met the bound at every point it leaves out but the 9 by 11 grid above, which saves a tenth of the runs, and the manual's section Nominal NLDM tables gives the figures.
     - ``tests/test_flow_grid.py``, and the sigma check of ``make check``.
   * - J2. The check list cannot tell the 8 by 9 grid from the 10 by 11 grid, and the study that chose the grid could not see J1.
     - The grid study was repeated on the same tables against the score of seeds 201 to 400 and gave its figures again: 25 of 280 comparisons outside for the 7 by 7 grid, none for 8 by 9 and 10 by 11, and the worst at 0.676 of the bound. At 256 of the 280 comparisons the 8 by 9 value equals the 10 by 11 value to the last bit, because the point lies in an interpolation cell that both grids share. The other 24 are inv_4 at 1.5 ns and 0.27 pF and NOR2 at 1.5 ns and 0.05 pF, both on the last slew of the grid. Every check load of the six cells lies in the twin's third or last load interval, and every check slew is 0.08, 1.0, 1.22 or 1.5 ns. No point therefore lies where J1's misses are. Every cell's 1.0 ns points lie at 0.023 of the slew interval from 0.988 to 1.5 ns, and its 1.5 ns points on the last slew, which leaves three of each cell's five points with hardly any interpolation in slew. inv_1's point at 1.5 ns and 0.14 pF lies at 0.94 of its load interval, 1.3 % below the grid load of 0.1418 pF, and is practically a grid point in both axes.
     - medium
     - Open. With the table grid kept (row J1) 0.43 ns is a table point, so that remedy falls away. The check points stay where they are, because a point is never moved. Points at 0.80 ns, in the middle of the interval from 0.651 to 0.988 ns, on every arc and output edge would test the interpolation of the upper slew intervals, at the cost of one more slew and load in each cell's reference.
     - None.
   * - J3. The path check times no path through the mux's select pin, and neither of its timing groups meets a transistor run or a path Monte Carlo.
     - A mux Liberty with made-up numbers from the project's writer, read by OpenSTA 3.1 without a warning, showed that OpenSTA takes each S group's own delay and sigma for all four pairs of input and output edges on max and min paths, while the slew handed on from X is the larger of both groups' on a max path and the smaller on a min path. A six-cell Liberty was then written from the committed four cells, the AOI21's nominal tables of another build of the project's decks and the mux's nominal tables from the project's decks on its 10 by 11 grid, with made-up sigma. The new script maps ``designs/select.v`` onto it into two mux2_1, one a21oi_1, one nand3_1 and one nor2_1. At 0.08 ns and 6 fF, OpenSTA's worst max path to y runs from a1 through the mux's A1 and the AOI21's A2 (267.0 ps, against 266.8 ps in the path check's ngspice deck), and to z from a1 through the NAND3 and the mux's A0 (197.4 ps against 201.2 ps). The worst paths through S reach y in 252.8 ps and z in 154.3 ps, so the check, which takes the worst path to each output, times neither group. The worst S path to z (s fall to z fall) goes through the positive unate group and is false, because its state needs the NAND3 of a0, a1 and b low and the NOR2 of b and c high. The path check's sensitisation refuses it with "no input vector sensitises the path from s to z". The S paths that a vector sensitises take the one state of their group, as STA does, and agreed with ngspice within 1.5 % (s fall to y rise 252.8 against 252.5 ps, s rise to y fall 145.8 against 147.9 ps, s rise to z fall 146.8 against 148.4 ps and s fall to z rise 138.9 against 140.2 ps).
     - medium
     - Fixed in the code. The path check also times, for each timing group of a non-unate pin and each input edge, the worst path that a vector sensitises among up to eight that OpenSTA ranks, and names every false one ranked above it (commit 008dda5). A group whose every path is false, because OpenSTA lists fewer than eight, is named without figures, and eight false paths stop the check. It runs on a library with the mux, which is not listed yet.
     - ``tests/test_paths.py`` (group requests, a false path skipped and named, a group without a true path).
   * - J4. The new mapping script changes the netlist of ``designs/small.v``, and the committed path figures name a path that the flow no longer maps.
     - ``designs/small.v`` was mapped onto the committed four-cell library with the script before c10c89e and with the new one. Both netlists hold three inv_1, two NOR2 and two NAND3, but the old one feeds y's NAND3 from b and a beside the NOR2 of the inverted d and c, and the new one from a and d beside the NOR2 of the inverted b and c. The worst path to y is now b rise through inv_1, NOR2 and NAND3 to y fall, while the committed sign-off report names d rise to y fall and the pending row ``spec:sta:path-sigma-slew`` gives that report's figures. OpenSTA's arrivals are unchanged (169.29 and 182.36 ps scalar, 173.22 and 184.65 ps with LVF), since the netlists differ only in which input takes which pin. The path Monte Carlo was not run on the new netlist, and its sigma figures are not known.
     - low
     - Fixed. ``make check`` on commit 7550676 timed the new mapping with its Monte Carlo, and the sign-off report and the pending row carry its path names and figures (b rise to y fall and c fall to z rise).
     - ``make check``, ``reports/signoff_tt_025C_1v80.md``.
   * - J5. Method c's Liberty comment and its command's help still name the table grid.
     - Since 3ca1908 the method c stage runs on the sigma grid and its stored result is read on the sigma grid, but the source text that the method c Liberty carries in its opening comments (``tables.METHOD_C``) ends with "on the table grid", and ``python -m odspreadbench --help`` gives method-c as "method c on the table grid of each cell". The manual's section Method c says that the committed figures of method c come from runs on the table grid and that the stage has not run on the sigma grid, so a method c Liberty written now holds the 8 by 9 subset of a 10 by 11 run.
     - low
     - Fixed. The sigma grid is the table grid again (commit 07dbb78), so both texts are right, and the manual says that method c runs on the table grid.
     - None.
   * - K1. The committed library does not hold AOI21, though the cell list, the signoff configuration, the check points and the mapping test now expect it.
     - In commit 114805f ``cells/cells.toml``, ``signoff/odspreadbench.toml`` and 30 check points of ``verify/points.toml`` name ``sky130_fd_sc_hd__a21oi_1``, and its pending row was removed. The committed ``lib/odspreadbench__tt_025C_1v80.lib`` was last written in commit b0a0230 and holds inv_1, NAND3, inv_4 and NOR2, with no group with ``when``. ``signoff run --only liberty`` on a copy of that library under the commit's cell list failed with "sky130_fd_sc_hd__a21oi_1 is not in the lib of corner tt_025C_1v80". The test ``test_aoi_design_maps_through_the_aoi21`` now maps ``designs/aoi.v`` onto the committed library instead of the cell group that the commit removed from ``tests/cases/``, and it failed, because Yosys mapped the design onto six NOR2 and four inv_1 and no AOI21.
     - high
     - Fixed. The five-cell library of ``make lib`` on commit 114805f, every run taken from the cache, landed with its cell file in commit 7550676.
     - ``tests/test_mapping.py::test_aoi_design_maps_through_the_aoi21`` and signoff's liberty check in ``make check``.
   * - K2. Without case analysis OpenSTA uses every timing group of B1, not only the group without ``when``, so a min path takes B1's fastest state and a max path the largest slew of all states.
     - A made-up AOI21 Liberty from the project's writer gave B1 the states !A1&!A2 (30 ps, 20 ps transition), !A1&A2 (20 ps, 40 ps) and A1&!A2 (10 ps, 60 ps), and A1 and A2 5 ps each. On a path from one AOI21's B1 into the next one's B1 with no case analysis, OpenSTA took the first stage's max delay from the group without ``when`` (30 ps), but passed on 60 ps of slew, the transition of the fastest state, and took its min delay from the fastest state (10 ps). With the groups with ``when`` taken out, the same path gave 20 ps of slew, a max arrival of 70 ps instead of 110 ps and a min arrival of 55 ps instead of 15 ps. On the Liberty with the stored AOI21 tables, the path of ``designs/aoi.v`` from a rising to z rising keeps its max arrival of 169.46 ps, but its min arrival falls from 167.32 to 129.08 ps, because the second AOI21's B1 takes !A1&!A2 (72.87 ps against 111.12 ps), and its early sigma from 3.21 to 2.96 ps. The manual's sections Nominal NLDM tables and Timed paths, and row I1, say that OpenSTA takes the group without ``when`` unless the side inputs are held, and that the arrival without case analysis takes each arc's slowest state.
     - medium
     - Fixed in the text. The manual's section Nominal NLDM tables and row I1 now say that without case analysis OpenSTA uses every group whose ``when`` can hold, the largest delay and slew on a max path and the smallest on a min path.
     - None.
   * - K3. Case analysis selects the held state's delay and sigma but not its slew, so a held stage hands the next stage the slew of arcs that cannot switch.
     - In the made-up two-stage case of K2 with A1 low and A2 high held (state !A1&A2, 20 ps with a 40 ps transition), OpenSTA took the held state's delay (20 ps) and sigma (LVF arrivals of 24 ps at max and 17 ps at min, from its 4 ps late and 3 ps early sigma), but passed on 60 ps, the transition of A1&!A2, whose ``when`` is false there. The second stage then took 80 ps where the held state's slew gives 60 ps, so the held path was 100 ps against 80 ps. An A1 arc given a 100 ps transition likewise handed on 100 ps with A1 held low. On the ``designs/aoi.v`` path with b high, c low and d high held, which reproduces the 155.06 ps of the probe, the first AOI21 passes on 36.08 ps, the transition of its A1 arc from the held b, where its own A2 arc gives 33.55 ps, and at min 23.35 ps from its B1 groups on the held c. With those two arcs also disabled by ``set_disable_timing`` the path took 154.33 ps at both max and min, against 155.06 ps at max and 151.39 ps at min with case analysis alone. The late and early sigma moved by at most 0.01 ps.
     - low
     - Open. On the aoi path the effect is 0.5 % at max and 1.9 % at min, inside the bound. The path check can also disable, in each cell of the path, the arcs from pins that the vector holds, and the manual should say that case analysis leaves OpenSTA's merged slews in place, so that a held arrival is not that of the held states alone. A group with ``when`` whose condition is false in a cell of the path cannot be disabled by itself, and its slew stays merged.
     - None.
   * - K4. The sigma check compares no group with ``when``, while a held analysis and every min path through B1 take their sigma from them.
     - ``verify.sigma_table`` takes the group without ``when``, and the reference at a check point uses the state with the largest nominal delay there. In the AOI21 tables that the running ``make lib`` stored, A1&!A2 is slowest at all 110 Y rise entries of B1 and at 106 of its 110 Y fall entries (the other four lie at 1.5 ns up to 6.09 fF), and none of B1's ten check points lies near those four. The 16 sigma tables of the groups for !A1&!A2 and !A1&A2 are thus compared with Monte Carlo at no point. The aoi path holds !A1&A2 at the vector of the probe, so its LVF sigma comes from these tables, and without case analysis a min path takes !A1&!A2 (row K2). The nominal tables of these groups are covered, because signoff's arcs check on the AOI21 copy passed all 51 of its items, among them the delay and slew of each group with ``when`` at a grid point and between points, and its liberty check passed all 7 items with the ``when`` and ``sdf_cond`` strings in place.
     - medium
     - Fixed. At every check point of an arc with several side states the sigma check also compares each state's group under its ``when`` with that state's reference from the same Monte Carlo, and the rows carry the condition in their key.
     - ``tests/test_verify.py::test_sigma_table_of_one_state_is_its_group_under_when`` and the sigma check of ``make check``.
   * - K5. The path check no longer judges the arrival that OpenSTA gives without case analysis, and the 10.5 % of the aoi path is kept with no bound.
     - On the path of ``designs/aoi.v`` from a rising to z rising, with the stored AOI21 tables, OpenSTA gave 169.46 ps without case analysis and 155.06 ps with b high, c low and d high held, against the 153.3 ps of ngspice at the slowest sensitising vector that the manual's section Timed paths gives. The check compares the held figure (+1.1 %) and keeps the other in ``paths.csv`` as ``sta_unheld_ns`` with no bound, and the pending row that gave +10.5 % was removed. Holding can hide only pessimism. Without case analysis OpenSTA enables every group that the held analysis enables, with the same slews (row K3), so the unheld max arrival lay at or above the held one in every case tried (110 against 100 ps made up, and 169.46 against 155.06 and 133.32 ps on the aoi path).
     - low
     - Fixed. The path check judges the unheld arrival on one side: it fails where the arrival lies more than 10 % below ngspice's delay of the slowest vector, and the sign-off report prints it beside the held one.
     - ``tests/test_paths.py::test_unheld_arrival_may_lie_above_the_run_but_not_below_it``.
   * - L1. Nominal tables missed 5 % or 2 ps between grid points at slow slews.
     - inv_4 A cell_fall, 1.217 ns, 9.34 fF: 55.08 against 59.39 ps.
     - high
     - Fixed: loads added where middles miss.
     - ``make check-between``
   * - L2. AOI21 B1's group without ``when`` mixed two states' transitions.
     - 1.217 ns, 0.758 fF: 140.87 against A1&!A2's 160.19 ps.
     - medium
     - Fixed: one reference state per edge.
     - ``make check-between``, ``tests/test_liberty.py``
   * - L3. Three document statements claimed too much.
     - Held inputs still merge slews; S's late sigmas are 3.28 and 4.18 ps, not 2.56 and 5.15; longer paths miss path sigma.
     - low
     - Fixed in manual, README, pending.
     - None.
   * - M1. The check between grid points judged exactly the points where the grid stopped growing, so it could not find a miss that the growth had passed.
     - All 5,076 middle comparisons of ``make check`` on a391736 equal the build's last round of growth in point, ngspice value and share (inv_1 A ``cell_fall`` at 1.217 ns and 5.83 fF, 0.961 in both). Six of the seven listed rows lie on a load that the growth added, so they test slew interpolation only.
     - medium
     - Fixed. The check also judges the arithmetic middle of every table cell, which the growth never runs, and reports its worst share apart.
     - ``tests/test_between.py::test_arithmetic_middle_by_hand`` and ``make check-between``.
   * - M2. A bend off the geometric middle passed the growth by more than the bound.
     - With made-up runs, a kink at 0.9 of a load interval left the grid at a worst middle of 0.774 of the bound while the table missed by 2.86 times it, and a valley along a cell's diagonal read 0.826 at the middle and 1.118 near the arithmetic middle. In the real intervals (ratios of 2.3 to 3.2) the geometric middle reads 0.92 to 0.96 of the arithmetic middle's error. The committed library held: no miss in the reviewer's 6,120 off-middle comparisons, the worst 0.904 (inv_1 ``cell_fall`` at 1.372 ns and 5.05 fF).
     - low
     - Fixed. The grid grows until every geometric middle lies within 0.9 of the bound, and the arithmetic middles of M1 judge what the growth leaves. A kink inside an interval that neither middle sees is still not found.
     - ``tests/test_flow_grid.py::test_grid_grows_just_past_nine_tenths_of_the_bound``.
   * - M3. Nothing stopped a reference state that lies more than 5 % or 2 ps below the slowest state.
     - For X = [[10, 200], [12, 400]] ps and Y = [[7, 204], [9, 408]] ps the whole-table sum picks Y, though X is 3 ps slower at two entries, past signoff's rule that a delay be the slowest state's. AOI21 B1 holds (at most 0.98 ps below at the grid, 0.26 ps at the middles).
     - low
     - Fixed. ``flow.reference_gap`` stops the build where a group's reference state lies past 5 % or 2 ps below its slowest state at a grid point. Between grid points signoff's arcs check judges this rule.
     - ``tests/test_flow_grid.py::test_reference_state_past_the_bound_below_the_slowest_stops_in_both_orders``.
   * - M4. The verdict of the check between grid points on a miss had no test.
     - With ``passed = misses.empty`` replaced by ``passed = True``, all 209 tests that ``-k "between or inputs or flow_grid"`` selects passed.
     - medium
     - Fixed. A test runs the command with direct runs that follow the tables but for one moved by 1.99 or 2.01 ps, and expects exit 0 or 1 with the record to match.
     - ``tests/test_between.py::test_check_verdict_just_inside_and_just_past_the_bound``.
   * - L4. Light-load rise transitions missed between two grid slews.
     - NOR2 B, 0.08 ns, 0.5 fF: 36.02 against 38.77 ps.
     - high
     - Fixed: growth and check judge every side's middle.
     - ``make check-between``
