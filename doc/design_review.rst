Design review
=============

This table follows each finding of the review of the plan to its fix in ixtrap and to the test or run that covers it. A finding whose part is not built yet names its row on signoff/pending, where it stays until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI could not rebuild what signoff judges in 60 minutes on 2 cores
     - The budget summed to 400 core-minutes against 120, and two faults re-ran the whole matched-pair study
     - high
     - configs/ci.toml holds the CI profile by counts and costs each step from its deck count. The device step runs in full in CI. The matched-pair study runs 320 pairs of each size and polarity in 32 window decks of 640 devices, against 176 decks of up to 1,000 in the full study. The fault pair_variance_factor runs the estimator on sampled pairs in about a second, and its second entry re-runs only the pairs bench.
     - The CI time measured by .ci/run, and the cost table in configs/ci.toml. The paths bench runs 38 decks at two supplies in about a minute on 8 cores, and its fault re-runs it. The later steps' profiles came with them (the Monte Carlo and the Liberty step in configs/ci.toml).
   * - 2
     - The doubled-length fault slipped through the 25 % row
     - Doubling L of the input-A nMOS of sg13g2_nand2_1 moved its fall delay by 1.2 % at V_nom and by 36 % at 0.455 V
     - high
     - Every stage of the composed path decks is simulated again as the kit's own cell, driven by its input waveform recorded in the composed deck and carrying the same loads, at V_nom and at V_th,sup, and compared within 5 % or 2 ps. The fault names the patched transistor, XN0 of u_nand2.
     - The rows alone_vnom and alone_vth_sup of signoff/paths.toml, and the fault path_length_doubled (tests/faults/path_length_doubled.patch), which signoff caught by alone_vth_sup at 8.94 of its bound. The stage's delay fell from 7.68 ns alone to 4.76 ns composed, because the longer nMOS has the lower threshold in this kit.
   * - 3
     - The eta unit fault was not caught by a value
     - A factor of 1000 in eta either passed or crashed the sweep
     - high
     - The sampler bench computes eta and the time-zero sigma of the 0.15 um by 0.13 um device from tests/cases/variability.toml before any simulation, and rows of signoff/devices.toml hold them to the case's literal values (1.01 mV, 27.9 mV and 15.8 mV) within 1 %, with the bounds written as numbers.
     - The eta_smallest_nmos and eta_smallest_pmos rows, and the fault eta_in_volts (tests/faults/eta_in_volts.patch), which signoff caught by eta_smallest_nmos at 1010.256 mV. The matched-pair rows matched_A_vth_* and matched_B_eta_* hold the study's estimates to the case's literal 3.9 and 2.2 mV um and 0.0197 mV um² within 10 %, and the fault pair_variance_factor (tests/faults/pair_variance_factor.patch) is caught by its sampled-case command and by matched_B_eta_nmos.
   * - 4
     - Device tables failed their own playback bound
     - nMOS 0.74/0.13 at Vgs 0.45 V and Vds 12.5 mV read 167.1 nA from a 25 mV grid against 192.9 nA in ngspice
     - medium
     - The Vds axis steps by 2.5 mV up to 100 mV and by 25 mV above. Playback compares every midpoint of the grid, which includes the first Vds interval and the last interval of each axis, with direct ngspice points, and a table that misses is left out.
     - tests/test_tables.py (lookups in the first Vds interval and in the last intervals, a point just past the bound), and the table_playback row of signoff/devices.toml at five corners (reports/devices.md gives the worst point of each)
   * - 5
     - Negative overdrive stopped the sampler
     - At V_stress = 0.455 V, (-0.004)^3.24 is NaN
     - medium
     - Vgov = max(V_stress - abs(Vth,cc), 0), clipped before the power, so zero overdrive gives a mean shift of zero and no traps.
     - tests/test_variability.py::test_overdrive_just_below_and_above_zero, with V_stress 1 uV below and 1 uV above Vth,cc (no traps and no NaN below, a finite positive mean above)
   * - 6
     - Aged results at low supply assumed ten years at V_nom
     - A 10-year shift of 55 mV made the path 3.4 times slower at 0.455 V
     - medium
     - Two missions in the configuration, operating (stress at the supply simulated) and nominal (stress at V_nom). Every aged condition carries its mission and stress supply in volts, in law.csv and array_shifts.csv and in its label. At 0.456 V the 10-year shift is 0 mV for nMOS under operating and 55.3 mV under nominal (reports/sampler.md).
     - tests/test_variability.py::test_missions_name_their_stress_supply, tests/test_sampler_step.py::test_law_names_missions_and_stress_supplies. Its use in aged path results waits for the Monte Carlo (ixtrap:montecarlo).
   * - 7
     - The derate gate compared against quantiles that nothing produced
     - 200 samples cannot resolve the 0.135 % and 99.865 % points
     - high
     - Not built yet. Tail quantiles from 100,000 fit draws, each checked by a direct ngspice run.
     - signoff/pending: ixtrap:quantiles
   * - 8
     - The flip-flop stage fit had more coefficients than samples
     - 630 quadratic terms against 600 samples
     - high
     - Not built yet. Linear and squared terms per transistor and cross terms only within a series stack (69 terms).
     - signoff/pending: ixtrap:fit
   * - 9
     - Per-cell derates could not meet 10 % on the chain
     - +14 % late and -12 % early on the five-stage chain at 0.455 V
     - high
     - Per-cell derates are built and judged against 10 % on one-cell paths and 20 % on the chain, but they miss both at every supply and condition of the full study (+15 % to +84 % late), because each takes its own cell at that cell's tail while a path's stages shift independently; no file ships. The per-instance SDC form at 10 % is not built, because the architecture's plan holds multi-stage paths to 20 % instead.
     - signoff/pending: ixtrap:sdc_derates, with the measured errors (reports/derates.md); tests/test_derate.py (the bounds just past each limit, a one-cell path's derated arrival against a hand calculation from its stages, and the CI fixture's arrivals as a strict xfail)
   * - 10
     - A Monte Carlo deck cost 5 to 17 s, not 3 s
     - A 2 ns step at 0.455 V gave 16 % error; an aged deck took 17 s
     - high
     - Not built yet. 8 s per deck in the budget, the step set from the fastest stage.
     - signoff/pending: ixtrap:montecarlo
   * - 11
     - The 5 % agreement of tail quantiles depended on the seed
     - Two seeds in five failed one of 72 comparisons
     - medium
     - Not built yet. Median held to 5 %, the 2.5 % and 97.5 % points to a distribution-free family-wise interval.
     - signoff/pending: ixtrap:quantiles
   * - 12
     - Seeding by device was too slow
     - 41 us per generator, 19 core-minutes for 100,000 draws of a path
     - medium
     - One generator per base seed, population and sample draws a sample's devices as one vector in the sorted order of their instance paths. Each condition step draws a trap count (Poisson) and the sum of its amplitudes (Gamma) per device rather than each trap, which keeps 100,000 single-condition draws of a 276-transistor path within the 1 core-minute that the fit and its draws may take (reports/sampler.md gives the measured cost).
     - tests/test_variability.py (one and four workers give identical shifts, two populations differ, device order does not matter); the draw cost in reports/sampler.md, measured by scripts/benchmark_sampler.py

Second review
-------------

The cases below came from a second reading of the plan. Each held for the plan as written. Cases 2 and 3 are built and judged by their rows, and case 5 is built as far as the quantiles go. The parts of the others are not built yet, so each rule below is recorded here and in the user guide, and each of those cases stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - #
     - Case
     - Rule
     - Row
   * - 1
     - Aged timing views kept fresh constraints. With a mean shift of about 56 mV after ten years of the nominal mission at V_th,sup (3.31 x 0.745^3.24 x (1.58e8)^0.2 = 55.6 mV, computed), only cell delays were derated, so an aged capture flip-flop showed setup slack that it lacks.
     - Characterise the flip-flop's constraints and pulse widths under each condition's sampled shifts, ship them per supply and condition, and check one of each by direct simulation.
     - ixtrap:aged_constraints
   * - 2
     - No row put a non-zero shift inside a standard cell, so a reversed pMOS source in the cell rewrite, or a shift sent to the wrong transistor, passed every row.
     - A row at V_th,sup compares every shifted cell, both edges, with a different shift on each transistor, against the same cell built from PSP instances with delvto, within 5 % or 2 ps.
     - the row shifted_cells of signoff/paths.toml (worst share 0.075 of the bound, in the bench run named in the user guide) and its fault tests/faults/cell_pmos_shift_sign.patch, which reads 25.2; tests/test_cellcheck.py runs the nand2 rewrite against delvto with shifts of both signs, and the same with the patch applied to a copy
   * - 3
     - With 200 samples the distribution-free limits of the 2.5 % and 97.5 % points were infinite. The chance that no sample lies above the 97.5 % point is 0.975^200 = 0.63 %, far above the 0.0021 % that a 99 % family-wise interval over 240 comparisons allows on each side (computed), so a fit with twice the right sigma passed.
     - Fail the row when a limit is infinite, and run 426 samples for 240 comparisons and 319 for the 16 of CI, the least counts that give finite limits (computed).
     - The Monte Carlo step computes the counts from its comparisons (tests/test_montecarlo.py::test_sample_count_against_a_hand_calculation, with one sample fewer leaving a limit infinite). The row quantile_interval of signoff/paths.toml counts an infinite limit as a miss, tests/test_quantiles.py holds the ranks for n = 426, K = 240 and n = 319, K = 16 against a hand calculation and finds an infinite limit at n = 318, and the fault tests/faults/fit_spread_doubled.patch (twice the fit's spread) missed all 16 interval checks of the CI profile
   * - 4
     - Per-cell derates were taken from one pin at the path's own load and shipped for any design. A two-stage cell loaded heavily needs a late factor near 1.6 where light load gave 1.42.
     - Take derates from samples of every arc at light and heavy load, and judge them on paths through other pins and loads.
     - The per-arc Monte Carlo runs every arc and edge of each cell at the lightest and heaviest load of its grid (ixtrap/derate.py), and the derate step judges the derates on the paths of designs/paths.v; they miss there (signoff/pending: ixtrap:sdc_derates)
   * - 5
     - Failed samples vanished from the tail quantiles, because a fit of log delay always returns a finite delay, so a path failing in 1 sample of 200 shipped a finite late derate.
     - Write no tail quantile or derate for a path, supply and condition with any failed run, and list it with its failure count.
     - The Monte Carlo counts failed samples per sample, path, supply and condition and names the views to withhold in withheld.csv; the row failed_samples of signoff/paths.toml bounds the count at 0. The quantile step keeps only the median of such a row, with each failure as an infinite delay, and the rows it no longer checks count against quantile_interval and quantile_tail (tests/test_quantile_step.py::test_a_failed_sample_withholds_its_tails). The derate step writes no SDC file for a supply and condition with a failed per-arc row or withheld path quantiles (tests/test_derate.py); the statistical tables stay on signoff/pending as ixtrap:failed_samples
   * - 6
     - The CI profile characterised two cells at one supply, while the chain's derate row and the kit-median gate needed more, so most released views were never judged.
     - Characterise the chain's cells at V_th,sup and the median's cells at V_nom in CI, and run signoff on the full study's outputs before a release.
     - CI characterises all six cells at V_th,sup and V_nom, and signoff/cells.toml judges both files, the kit-median row at V_nom among them. Running signoff on the full study's files before a release stays on signoff/pending as ixtrap:ci_liberty_coverage

Findings of the device step
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Evidence
     - Row
   * - The kit's pMOS with delvto is not the same curve as the pMOS behind a gate series source above threshold.
     - The series_delvto_curve_pmos row of signoff/devices.toml measures 0.76 to 1.02 mV over the five corners, worst near abs(Vgs) = V_nom on the 2.00/2.00 um device, while Vth by both methods agrees within 0.27 mV and the nMOS curves within 0.06 mV. At tt and abs(Vgs) = V_nom the two drain currents of that device differ by 2.6 nA (0.08 %) while its whole gate current is 0.24 nA, so gate tunnelling does not explain the gap. The planted shifts themselves are recovered exactly by both methods.
     - devices:spec:series_delvto_curve_pmos

Findings of the path step
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Finding
     - Evidence
     - Covered by
   * - OpenSTA's write_path_spice cannot scan the kit's cell netlist.
     - To find the subcircuits that a cell calls, OpenSTA 3.1.0 takes the last word of the line after each X line, which is m=1 for the kit's transistor lines and .ends after the last one, and stops with error 1605. ixtrap hands it a scan file whose transistor lines call empty stand-ins, listed first, with a comment line naming a stand-in before each .ends.
     - ixtrap.netlist.scan_library; tests/test_netlist.py::test_scan_library_calls_stand_ins_and_ends_on_a_named_one, and every run of the path step
   * - ngspice accepts a subcircuit call with a surplus node and says nothing.
     - A rewrite that repeated the model name on every transistor line ran and gave the same delays as the correct one, with no error or warning in the log.
     - tests/test_netlist.py compares every rewritten cell of the design with the kit's, transistor by transistor, and the nand2 rewrite with text written by hand.
   * - The slew column of OpenSTA's path report is not the stage's own slew.
     - At the output of the nand2 path's sg13g2_nand2_1, the report gave 66.5 ps, the worst over the arcs into the pin (the side input's among them), where the path's own arc gave 59.5 ps in report_dcalc.
     - ixtrap.opensta.read_export takes each stage's slew from its own arc; tests/test_opensta.py::test_stage_slew_is_its_own_arcs
   * - Stage slews of the kit's tables differ from ngspice by up to 25 % at V_nom.
     - On the kit's netlist at zero shift, the rising output slew of sg13g2_a21oi_1 (A1 falling) is 146.8 ps in ngspice against 117.3 ps in OpenSTA with the kit's typical Liberty, and sg13g2_xor2_1 (A rising) 148.3 ps against 118.9 ps. Stage delays agree within 20 % (reports/paths.md).
     - Reported in reports/paths.md. The specification bounds path and stage delays against the kit's tables; slews are not compared with them.

Findings of the fit
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Finding
     - Evidence
     - Covered by
   * - The specified form of the fit misses the held-out bound at V_th,sup.
     - With linear and squared terms per transistor, pairs only within the series stacks of the switching input and the previous log slew, the worst held-out shares on the full study of commit f6cadc0 were 1.86 (mux2 rise), 1.64 (xor2 fall), 1.40 (mux2 fall), 1.04 (a21oi rise) and 1.03 (buf8 fall), and 1.21 on the CI profile. Cross-validated within the training samples alone (scripts/fit_form.py at commit 0cbae97), the same form read 2.20 on the full study and 2.83 on the CI profile. The flip-flop's clock-to-Q crosses four inner stages, so its log delay holds cross terms between transistors that share no stack (the clock inverter's XN2 with the transmission gate's XP9), and a stage's sensitivity to its shifts changes with its input slew.
     - Each stage gains pairs among its eight strongest transistors, the cubes of the first four, and the square of the previous log slew with its products with the eight shifts (user guide, The fit). The sizes are the least worst share of 13 candidates in the training-only cross-validation of the full study (0.652). With them the held-out rows read 0.636 on the full study and 0.297 on the CI profile (reports/quantiles.md), and the row fit_held_out of signoff/paths.toml judges the CI profile. The held-out errors of both runs were read during the trials, so they bore on the choice of the form.

Findings of the Liberty step
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Finding
     - Evidence
     - Covered by
   * - ABC cannot map logic onto the six cells.
     - None of them is an inverter. With a library of these six cells alone, Yosys's ``abc -liberty`` stopped with "ABC failed", and ABC itself reported that its genlib reader could not find the inverter before it faulted, even for a single NAND.
     - designs/map.v instantiates the five combinational cells by name and leaves only the flip-flop to be inferred, so the mapping runs every command with no warning but ABC finds nothing to map; tests/test_liberty.py keeps a design with free logic, which fails. signoff/pending: ixtrap:yosys_abc_mapping
   * - No single side state is the slowest for the flip-flop's reset arcs.
     - With the reset asserted while the clock was low, signoff read the RESET_B to Q_N rise at V_nom 8.9 % slower from the clock-high state. With the clock high instead, it read the reset arcs at V_th,sup 6 % to 11 % slower from the clock-low state.
     - The reset tables take the slowest of all four levels of the clock and D at every point.
   * - A transient that sets the flip-flop's state and then waits misreads its leakage.
     - At V_nom, the state with the clock low, D low and Q high read 1934 pW after a wait of eight clock-to-Q windows and 1055 pW after a longer one, against 611 pW from signoff's operating point. Inner stack nodes settle through leakage far more slowly than the run lasts.
     - Leakage comes from an operating point of each state, started from the state's inner levels (577 pW for that state).

Third review
------------

The third review read the timing views and the statistics. Only its second finding falls on a part that is built, and only for the paths.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Fix
     - Covered by
   * - 1
     - Aged SDC derates counted the ageing twice when read with the aged Liberty.
     - SDC derates are taken against the fresh Liberty of their supply and name it, and the aged Liberty is never read with a derate file.
     - every SDC file names its fresh Liberty file in its first lines, and the derate bench reads exactly that pair (tests/test_derate.py checks the header)
   * - 2
     - The failed-sample rule did not reach the views that ship.
     - The Monte Carlo of the paths counts failures per sample, path, supply and condition, and names every path, supply and condition with a failure in withheld.csv, whose views the later steps must not write. The per-arc Monte Carlo of the cells counts its failed rows the same way, and a failure withholds the SDC file of its supply and condition.
     - tests/test_montecarlo.py (a rejected deck fails every path of its sample, a measurement that never crosses fails its path, and a reused failed deck counts in both conditions); the row failed_samples of signoff/paths.toml; signoff/pending: ixtrap:failed_samples for the views
   * - 3
     - The check of the statistical tables against a second seed failed with nothing wrong, and skewness had no check.
     - The same draws run through cells built with delvto, so sampling noise cancels, with mean shift, standard deviation and skewness within 20 %.
     - signoff/pending: ixtrap:aged_liberty
   * - 4
     - The aged constraints had no rank check.
     - The 2.5 % and 97.5 % points are checked against the distribution-free interval of directly simulated samples.
     - signoff/pending: ixtrap:aged_constraints
   * - 5
     - The CI plan exceeded its own figure.
     - configs/ci.toml gives each step's cost from its deck count and measured time, signoff's own runs and fault re-runs included, against 240 core-minutes.
     - the cost table of configs/ci.toml

Fourth review
-------------

The fourth review read the plan's changes after the path step. Findings 1, 2, 3, 4 and 6 fall on parts that are built. Finding 5 names the row of signoff/pending where it stays until its part is built.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Fix
     - Covered by
   * - 1
     - The matched-pair counts left too little margin. The measured standard errors of eta ran up to 11 % above sqrt(2/(n - 1)) (3.65 % against 3.29 % at 1,850 pairs per size), so the pMOS row of the CI profile read 3.40 % against 3.333 % at 250 pairs per size, and 9 of the 16 sizes of the full study missed.
     - configs/ci.toml takes 320 pairs per size, whose pooled slope rests on 2,560 pairs of each polarity (2.80 % at best), and configs/example.toml takes 2,500 per size (2.83 % at best). Both sit more than 5 % under the bound with the 11 % excess, and each file says so in a comment.
     - tests/test_pairs.py::test_pair_counts_against_their_bound and test_best_error_just_past_the_margin (hand values of both counts, and 2,400 pairs just past the margin); the rows matched_B_eta_se_nmos and matched_B_eta_se_pmos of signoff/devices.toml, which read 2.71 % and 2.68 % in the pairs bench; reports/pairs.md, where the worst of the 16 sizes reads 3.03 %
   * - 2
     - The budgets stood at the 8 s deck after a 25.8 s deck was measured.
     - The Monte Carlo deck holds a load model of each capture flip-flop and sets its own step and period for each condition. scripts/benchmark_montecarlo.py measures every deck of the full study's profile, with and without shifts and measurements, and projects the full study.
     - reports/montecarlo.md; the deck still misses its 8 s and stands on signoff/pending as ixtrap:montecarlo_deck_time, with the levers tried
   * - 3
     - A period taken from the mean-shifted paths cuts off the slow tail.
     - Every deck reads each capture pin just before the next launch edge, and a sample with a pin more than 10 % of the swing from its final level runs again once with twice the period; a path still unsettled fails with the reason. Each condition takes its step and period from its own mean-shifted paths. A second simulation at half the step, three times the slowest path and whole capture flip-flops runs the samples with the least, the median and the greatest chain delay of each condition.
     - tests/test_montecarlo.py (the settle check just past 10 % of the swing, a rerun that settles and a path that never settles, a period too short for the chain in ngspice, and each condition's timing with unequal mean shifts in either order); the rows second_path_delay, second_stage_delay and second_slew of signoff/paths.toml
   * - 4
     - Reused decks lost a failed fresh deck.
     - Reused rows carry the fresh outcome with its failure and reason, marked from_fresh, and failures are counted per sample, path, supply and condition, never per deck run.
     - tests/test_montecarlo.py::test_a_rejected_deck_fails_every_path_of_its_sample_and_reuse_counts_it_twice and test_failure_counts_on_two_paths_in_either_order; the row failed_samples of signoff/paths.toml
   * - 5
     - Reading Liberty back against measured values would judge again what signoff judges.
     - The read-back checks only that the writer's groups, names, indices and values round-trip.
     - tests/test_liberty.py (the round trip through liberty-parser, and a swapped value caught by the read-back)
   * - 6
     - The path step's stimulus gives a shifted launch flip-flop too little recovery time.
     - The reset's ramp ends a whole period before the first launch ramp begins, and D falls half a period from either rising clock edge, in the path step and the Monte Carlo alike. The clock has a 50 % duty cycle, so D falls with the clock's falling edge, which neither launches nor captures.
     - tests/test_montecarlo.py::test_stimulus_keeps_reset_recovery_and_data_away_from_the_clock (two unequal periods in both orders) and tests/test_paths.py::test_stimulus_orders_reset_launches_and_data; reports/paths.md was made again at commit 6277387, where the delays at V_th,sup moved by up to 2.9 % (paths) and 4.1 % (a launch clock-to-Q) and those at V_nom by up to 0.34 %

Fifth review
------------

The fifth review read the plan's changes after the Liberty step: a CI plan sized for hosts of 2 cores, the levers of characterisation, the inverter, the per-arc Monte Carlo and the SDC files. Finding 2 falls on this step's CI figure. Findings 1 and 5 fall on the derate step, and findings 3 and 4 on the aged constraints, which stand on signoff/pending until they are built. The inverter of finding 5 is in the library already.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Fix
     - Covered by
   * - 1
     - The per-arc Monte Carlo cost about a hundred times its budget line, because every grid corner ran in one transient at the fastest corner's step over the slowest corner's window.
     - Each corner runs as its own transient in the sample's one deck, at the lightest and heaviest load and the transition that the cell gives at that load, with a budget from per-corner sample times.
     - reports/derates.md (deck counts and processor time per cell): the CI profile took 58 core-minutes of decks against 15, with ten training rows per coefficient, so it is out of CI (signoff/pending: ixtrap:sdc_derates)
   * - 2
     - The CI plan was sized to the 120-minute cut and did not add up.
     - CI must end within 60 minutes on 2 cores of the developers' host, 120 core-minutes of user and system time. The fault fit_spread_doubled runs the fit and quantile checks on the committed fixture tests/cases/fit_ci in seconds instead of the Monte Carlo again, and the Liberty step of CI's two supplies came down from 99.6 to 35.8 core-minutes with seven cells (reports/liberty.md).
     - the cost table of configs/ci.toml and the CI run that it names; reports/liberty.md and reports/liberty_levers.csv for the Liberty step
   * - 3
     - The aged checks took the optimistic side: a late derate multiplies a negative setup and eases it, and hold and removal were shipped at their 0.135 % point.
     - Every constraint ships at its 99.865 % point, and the SDC adds each check kind's largest aged-minus-fresh difference as clock uncertainty on the flip-flops' clock pins.
     - signoff/pending: ixtrap:aged_constraints
   * - 4
     - The aged constraints had too few samples for their own fit and a cost that CI cannot carry.
     - The count comes from the fit (345 training and 50 held-out samples) and the budget from a measured search; the aged constraints are out of the CI plan until they bring their own cut.
     - signoff/pending: ixtrap:aged_constraints
   * - 5
     - A withheld derate read as 1.0 in OpenSTA, and the inverter never got one.
     - An SDC file is written only when every cell of its Liberty file has a judged derate, and sg13g2_inv_1 joins the chain as its sixth stage. sg13g2_inv_1 is characterised and written in every Liberty file already, and Yosys maps the free logic of designs/logic.v onto the seven cells.
     - tests/test_derate.py (a cell without a judged derate withholds the file); tests/test_liberty.py (the free logic's cell counts, and a library without the inverter refused with ABC's message) and the rows opensta_read and yosys_map of signoff/cells.toml for the inverter

Sixth review
------------

The sixth review read the plan's change from per-cell derates to statistical tables over the Liberty grid, with SDC files made per design from them. Findings 2, 3, 4 and 5 fall on the statistical step, which is built as far as its own gates allow. Its interpolation check misses on every cell at V_th,sup, so no statistical file ships and the step is not in CI (signoff/pending: ixtrap:statistical_views). Finding 1 falls on the SDC files per design, which are not built.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Fix
     - Covered by
   * - 1
     - Derates keyed on the output edge land on the wrong stages, because OpenSTA 3.1.0 keys a cell-delay derate on the arc's input edge.
     - Not built yet. The SDC files per design key each derate on the input edge.
     - signoff/pending: ixtrap:sdc_derates
   * - 2
     - The interpolation check would fail on sampling noise, because moments at two points of one table correlate at 0.8 or less and 200 samples give a skewness standard error of 0.20 to 0.26.
     - Each sample's own ratios to the nominal table on the sub-grid are interpolated to every table point, and the check compares the moments of the same samples simulated at a grid point off the sub-grid with the moments of those samples interpolated there, so sampling noise cancels. With the noise gone the check sees the interpolation itself, and that misses: near threshold the spread changes sharply across the diagonal of each table where the input transition matches the cell's own output transition, and nine points cannot follow it.
     - tests/test_statistical.py (the interpolation off the grid in both axes and in the last interval, each bound of the check just inside and just past, in both orders); reports/statistical.md (the CI profile's check per cell and scripts/interpolation_study.py on every grid point of three cells); signoff/pending: ixtrap:statistical_cell rows, one per cell with its measured error
   * - 3
     - CI could not see a regression in the per-arc Monte Carlo.
     - Not built, because no statistical file ships. The plan's fixture of five samples of every cell, run live in CI, comes with the first file that passes its checks. The committed fixture tests/cases/statistical_ci holds the CI profile's sample rows for the tests and the fault lvf_standard_error.
     - signoff/pending: ixtrap:statistical_views
   * - 4
     - The CI plan left out the aged file's signoff arcs.
     - Not built yet: the aged statistical Liberty is its own issue. configs/ci.toml keeps the plan's line for it.
     - signoff/pending: ixtrap:aged_liberty
   * - 5
     - Fresh statistical tables inside the scalar fresh Liberty would let one failed per-arc sample withhold the scalar library or leave launches with zero sigma.
     - The fresh Liberty stays scalar, and each supply and condition gets its own statistical file. A cell with any failed or unsettled row, or on a path whose tail points the quantile step withheld, is left out of that file whole and named in its header and in files.csv.
     - tests/test_statistical.py (a cell with one failed row has no tables, a cell missing from the results is left out of the file whole, and the file reads back with every moment table on its nominal table's indices)
