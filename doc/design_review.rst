Design review findings
======================

Before any design work the plan was reviewed, and this table holds the 16 findings of that review (Design review of the architecture, findings 1 to 16). The fixes are the ones the plan took on, as described in the CornerSigmaKit architecture. For each finding we name the test or run that covers it in this repository today, and where that part is not built yet we name the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 200-draw Monte Carlo cannot resolve 1 ps of sigma.
     - inv_8 at the table centre of a 1.2 V corner has sigma near 36 ps, so the sample sigma carries about 1.8 ps of standard error.
     - high
     - Monte Carlo on common random numbers with the first-order delay as control variate. A point passes only with a standard error below 0.3 ps.
     - Not built yet: the sigma check's unit tests and the CI sigma run (a row of ``signoff/pending``).
   * - 2
     - The CI budget was about half the real cost.
     - The recomputed cost was 190 to 265 core-minutes against about 110 on two cores in 60 minutes.
     - high
     - Time one real deck before N, grids and CI cells are fixed. CI runs inv_8 and o21ai_2 with 50 fit samples and 50 draws.
     - The deck time measured on two cores in the corner report (``reports/corners.md``), and the stage wall times that ``.ci/run`` prints.
   * - 3
     - tt_025C_1v20 lies outside the first-order method's reach.
     - With the corrected probe the first-order sigma of inv_8 is 3% low at tt_025C_1v20, which passes 1 ps near 30 ps of sigma.
     - high
     - ff_100C_1v20 replaces tt_025C_1v20, which stays a stretch goal. The corner code repeats the probe.
     - The probe table in ``reports/corners.md``, measured with the project's own decks (``python -m cornersigma variation probe``: one-sigma shifts against 100 antithetic Monte Carlo draws with the first-order delay as control variate, at the three corners and tt_025C_1v20). It does not bear the choice out: at tt_025C_1v20 the two sigmas agree within their standard error, and at ff_100C_1v20 inv_8's rising output is U-shaped in Lint, with the first-order sigma 1.1 ps low. That output stands in ``signoff/pending`` (``cornersigma-variation:inv_8/ff_100C_1v20/A/rise``). Not built yet: the sigma check at ff_100C_1v20.
   * - 4
     - Leaving failing parts out automatically hides the planted faults.
     - With sigma written as variance every ocv_sigma group is stripped and listed, so 0 parts remain for the check to fail.
     - high
     - ``signoff/pending`` is a committed input read by the Liberty writer (``cornersigma/pending.py``, ``cornersigma/build.py``). Checks judge every part it does not name, and a listed part that passes fails.
     - ``tests/test_pending.py`` and the ``[[fault]]`` entry ``cm_transposed`` in ``signoff/cornersigma.toml`` (``tests/faults/cm_transposed.patch``, caught by the holdout check). Not built yet: the other two faults.
   * - 5
     - The 0.2 ps agreement rule between two sigma estimates fails correct results.
     - An RC-shaped edge with 8% spread at a 1.75 ns delay gives estimates 0.3 ps to 0.7 ps apart.
     - medium
     - Hitting-time mean and sigma are compared with 100,000 draws of the same first-order process, within 1% of sigma.
     - Not built yet: the first-order sample check (a row of ``signoff/pending``).
   * - 6
     - A first-order fit of random draws carries device curvature into the slopes.
     - A 0.035 X^2 term over 50 random draws gives a slope error of 1.6% of the delay, about 3 ps at the centre of a 1.2 V table.
     - medium
     - Antithetic pairs and a second-order term in each X, of which only the first-order part is kept.
     - ``tests/test_variation.py`` (the fit returns the slope of e0 + a X + c X^2 exactly from 50 antithetic samples, and an unfitted fifth parameter shows in the residual). The second-order terms and residual of every fitted table are in ``reports/variation.md``.
   * - 7
     - The mean of the delay distribution was never checked.
     - A delay taken from the start of the input ramp is off by slew / 1.2 and passed every check.
     - medium
     - The sigma check compares the mean from the statistics with the Monte Carlo mean within 5% or 2 ps.
     - Not built yet: a sigma check unit test with an offset mean and the CI sigma run (a row of ``signoff/pending``).
   * - 8
     - Ci measured with the output free keeps the Miller current.
     - inv_8 at 1.2 V with a free output shows tens of fF at the input, where the true Ci is near 18 fF.
     - medium
     - Vo is held by a source during the Vi ramps, and Ci is taken along the static transfer curve less CM (``cornersigma/csm.py``).
     - ``tests/test_characterisation.py`` (charge of Ci plus the Miller charge against the charge-over-swing pin capacitance within 5% at one point).
   * - 9
     - The capacitance ramp current is inside ngspice's default tolerance.
     - For inv_8 at 1.8 V the default reltol of 1e-3 allows 2.6 uA of error, more than the 1 uA of a one-sigma overlap change.
     - medium
     - The ramp analyses run with reltol 1e-6, abstol 1e-12 and chgtol 1e-16 (``cornersigma/decks/csm.sp.j2``).
     - The two-rate self-test in ``tests/test_characterisation.py`` (one row at VDD per 100 ps against VDD per 200 ps, Co + CM within 1%). The sample decks keep these tolerances, and their setting is judged by the delay and slew sensitivities it gives against full-grid trapezoidal ramps at 0.2 ps (``reports/variation.md``).
   * - 10
     - Run folders reused by name give stale results under a patch.
     - A release build after CI in the same tree reuses three-cell results for six-cell decks.
     - medium
     - Run folders are named by a hash of the deck text and the parser version (``cornersigma/spice.py``). Render, run and parse are separate make steps.
     - ``tests/test_spice.py`` (a changed deck parameter gives a new run folder), ``tests/test_variation.py`` (a sample deck with one shift changed gets a new run folder, the same shift the same one), and the ``[[fault]]`` entry ``spread_as_sigma``, whose build only renders the decks again in the copy that holds the build.
   * - 11
     - A noisy input leaves the table's voltage range.
     - The coupled-noise set-up at 1.2 V drives the inv_8 input to -0.55 VDD, where the table stopped at -0.25 VDD.
     - medium
     - The Vi axis runs from -0.75 VDD to 1.75 VDD, and the solver stops with an error when a waveform leaves a table (``cornersigma/kcl.py``).
     - ``tests/test_kcl.py`` (a waveform that leaves the table fails). Not built yet: the noise check.
   * - 12
     - A 95% interval on the spread fails one seed in five.
     - Four parameter sigmas, each held to a 95% interval over 200 draws, all pass for only 81% of seeds.
     - low
     - Each deck's shift is compared exactly with X times spread / 3 times the model value.
     - The spread check (``cornersigma/checks/spread.py``, ``make spread`` in CI) reads every altermod line of every rendered variation deck back against X spread/3 to rounding, with ``tests/test_spread.py`` and the ``[[fault]]`` entry ``spread_as_sigma``.
   * - 13
     - Lumping fixed-gate nodes into Co removes the nodes that move most.
     - At 0.5 fF o21ai_2's a_29_47# falls from 1.40 V to 0.28 V on an A1 edge while the output reaches only 0.9 V.
     - high
     - Every node of the conducting network that swings more than 0.2 VDD before the output's 80% point becomes a state, up to two.
     - Not built yet (stack-node issue, o21ai_2): the node choice in ``arcs.json`` and the holdout check at the smallest loads of every stacked arc class.
   * - 14
     - One node per pin and side state cannot serve both edges, and nand3b_4 B and C need two.
     - o21ai_2 A1 moves a_29_47# on its falling edge and a_112_297# on its rising edge, and nand3b_4 C moves two nodes in one edge.
     - high
     - Stack tables are keyed by arc-state and output edge, take only the conducting network's nodes, and allow two nodes.
     - Not built yet (stack-node issue, o21ai_2): the holdout check on a22oi_1 and on nand3b_4 B and C.
   * - 15
     - o21ai_2's stack tables do not fit CI, so no stack-node code would run there.
     - 21 DC sweeps of 0.5 s add 52 s to every fit deck, 131 core-minutes over 150 decks where 27 remained.
     - medium
     - CI runs the stack tables on a sub-grid (about 11 internal-node points, 21 x 21 in Vi and Vo) for a fixed subset of o21ai_2 arc-states.
     - Not built yet (stack-node issue, o21ai_2): the CI stage times of the stack tables.
   * - 16
     - A 2 ps ramp step for the sensitivity tables makes an error as large as the signal.
     - A 2 ps step moves Co + CM by up to 0.2 fF (1.8 uA at VDD per 200 ps), two to three times a one-sigma change.
     - medium
     - Sensitivity ramps keep the 0.2 ps step unless a measurement shows the 2 ps step moves an antithetic pair's difference by less than 10% of its one-sigma value.
     - Revised with the rule (Design review of the architecture, finding 16): a sample-deck setting is accepted by its delay and slew sensitivities at the four table corners and the centre of every arc-state of the statistics sample, within 0.1 ps or 5% of full-grid decks with 0.2 ps trapezoidal ramps. The measurement and its run are in ``reports/variation.md``.

When a change builds the part that covers a finding, the same change updates the row's "Covered by" cell to name the test or run, and removes the matching row from ``signoff/pending``. The finding, failing case, severity and fix stay as the review gave them.

Findings while building
-----------------------

Building the first landing showed three more faults in the plan. Each was fixed in the same change, and the fix is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - One Newton correction per trapezoidal step is not stable for large steps.
     - inv_8 at tt_025C_1v80, 0.5 fF and 10 ps input slew, with a 16.6 ps step (ten times C/g): one correction from Vo(t_n) lands at Vo = -2.67 V, off the table, because dI/dVo is small in saturation.
     - high
     - Newton is iterated from a linear prediction until the change is below 1e-6 VDD, with each change clipped to 0.1 VDD. Reaching 30 iterations is an error, and so is an iterate that leaves the table (``cornersigma/kcl.py``).
     - ``tests/test_characterisation.py`` (the smallest load at ten times the explicit step stays finite and inside the table) and ``tests/test_kcl.py``.
   * - 18
     - A Vo axis that ends at 1.25 VDD does not hold the Miller overshoot at 1.2 V, and one that reaches 1.5 VDD at every corner does not converge.
     - At ff_100C_1v20 a 10 ps input edge into 0.5 fF left the old table at 1.26 VDD and peaks at 1.37 VDD (1.64 V) on a wider one. Ramp rows to 1.55 VDD stop with "timestep too small" at tt_025C_1v80 and ss_125C_1v60, about 1 V of junction forward bias.
     - medium
     - The Vo axis steps by VDD/8 past each rail, as many steps as come nearest to 0.6 V of forward bias (1.375 VDD at 1.8 V and 1.6 V, 1.5 VDD at 1.2 V), and the ramp margin is at most 0.06 V (``cornersigma/csm.py``).
     - The lib step, which solves every table point at every corner, prints the output's peak excursion against the axis, and stops if a waveform leaves a table. The holdout check.
   * - 19
     - The kit's index grids are too coarse for bilinear lookup between grid points.
     - The holdout on the kit's grids missed only between grid points. The worst was ss_125C_1v60 cell_fall at 3.39 ns and 5.1 fF, 10.6 ps against a 2 ps bound, while every grid entry was within 0.12 of the bound. The run at commit 949215b (``make merge CORNERS_FLAGS=--kit-grids`` and ``make holdout``, ``reports/holdout_kit_grids.md``) gave the same worst point and error.
     - high
     - ``make refine-grid`` adds interval midpoints until bilinear lookup on our model is within half the bound at each interval's third points. The points are committed in ``cornersigma/grids.toml`` and listed in ``reports/corners.md``.
     - The holdout check at the middle of every interval, and signoff's arcs check between grid points.

Review of the changes
---------------------

One more reviewer read findings 17 to 19 and the holdout's stopping rule alone, and worked cases on the build of the time.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A holdout transient that ends once the output is 90% of the way can end before the input reaches its threshold.
     - tt_025C_1v80, input rising, 1.5 ns and 0.5 fF: the run stopped at 1.245 ns with the input at 0.49 VDD, and the measurement failed. The true delay is -90 ps.
     - high
     - The run ends when the input has finished its edge and the output is 90% of the way, through a behavioural node that ngspice's ``stop when`` watches (``cornersigma/decks/edge.sp.j2``).
     - ``tests/test_holdout.py`` (that point runs through and gives a negative delay), and the holdout check on every grid.
   * - 21
     - Judging the refinement along grid lines only misses the inside of a grid cell, where both axes bend at once.
     - On the grids of finding 19, 27 of 1,876 interval middles missed half the bound on the model alone, the worst 0.84 (ss_125C_1v60 cell_fall at 2.178 ns and 3.58 fF), which left 0.16 of the bound for model error.
     - medium
     - The refinement also judges each grid cell at its four inner third points and splits the axis that bends more along the cell's edges (``cornersigma/grids.py``).
     - ``tests/test_grids.py`` (a saddle whose cell misses while its edges pass) and the holdout check at the middle of every interval.
   * - 22
     - The Vo axis left 40 mV of margin above inv_8's overshoot at 1.8 V, and its length jumped with VDD.
     - tt_025C_1v80 peaked at 1.228 VDD on an axis that ended at 1.25 VDD. At 1.21 V the rounding down gave one step fewer than at 1.2 V.
     - low
     - Rounding to the nearest count of VDD/8 steps, so the axis reaches 1.375 VDD at 1.8 V. The lib step prints the peak excursion against the axis.
     - The lib step output in CI, and the stop with an error when a waveform leaves a table.

Cases from the second reading of the plan
-----------------------------------------

A second reading of the plan against the specification, with nothing simulated, gave four cases (Design review of the architecture, findings 17 to 20). The plan had already taken each fix on. We ran the shortest simulation that shows a case where one serves, and every case held.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - Case
     - Finding
     - What we ran and saw
     - Status
     - Rule
     - Covered by
   * - 1
     - The spread check must take the Lint and Wint shift from the drawn dimension, with the factor of two and its sign, not from the model's own lint or wint.
     - ngspice 45, tt, one nfet (W 0.65, L 0.15, bin nshort_model.40, lint 11.93 nm) and one pfet_01v8_hvt (W 1.0 and 1.5, L 0.15, bin phighvt_model.32, lint -11.76 nm). Lowering lint and dlc by 1.25 nm with altermod gave the same saturation and linear drain current as drawing L 2.5 nm longer (nfet exactly, pfet within 0.04%, the rest being the wrapper's drawn-L delvto term), and the same Cgg within 0.004%. Scaling by the model's own lint moved the nfet current by a sixth of that and moved the pfet the wrong way, because its lint is negative. The width rule held within 0.35% (the rest being the drawn-W nrd, nrs and rsh terms).
     - fixed
     - For lint, dlc, wint and dwc, twice the change with its sign against X spread/3 of the drawn L or W. For vth0, toxe and toxp, the change against X spread/3 of the instance model's own value.
     - ``tests/test_spread.py`` (one nfet and one pfet at X = +1 and -1 pass, a lint shift with the wrong sign fails, a value just past rounding fails) and the spread check in CI.
   * - 2
     - Holdout that simulates one side state leaves the other ``when`` tables unchecked, and at the hold corner a timer takes the fastest of them.
     - o21ai_2 B1 at ff_100C_1v20, 23 ps input and 0.5 fF, falling output: 26.6 ps with A1 = A2 = 1, 31.4 ps with only A2 high and 43.9 ps with only A1 high. A fast-state table 20% slow (31.9 ps) stays below the slowest state, so a holdout of the default group alone passes it. The holdout then simulated only the first listed side state.
     - fixed
     - Holdout simulates every side state. Each conditional group is judged against its own state, and the default group at each point against the slowest state's delay and that state's transition, the same rule the Liberty writer uses (``cornersigma/checks/holdout.py``).
     - ``tests/test_holdout.py`` (a fast-state table 20% slow fails, in both orders of the states; a default group that holds a faster state or the larger transition fails). On a real cell it runs once o21ai_2 lands, because inv_8 has one side state.
   * - 3
     - The slew sigma tables are compared with no simulation.
     - Nothing to run: the Monte Carlo and the ocv_sigma tables are not built.
     - not built yet
     - The Monte Carlo decks measure output slew, and the sigma check compares both ocv_sigma transition tables with it at the tested points under the 1 ps bound.
     - Rows ``brief:check:sigma`` and ``brief:case:slew_sigma_simulated``. A unit test in which the two transition tables are swapped must fail.
   * - 4
     - Sigma tested per arc class leaves most related pins' sigma tables untested.
     - Nothing to run: the sigma check is not built.
     - not built yet
     - The four table corners and the centre of every written timing group (related pin, sense, output edge, ``when``). Arc classes only group the report.
     - Rows ``brief:check:sigma`` and ``brief:case:sigma_every_group``.

Review of the internal-node design
----------------------------------

Before the internal-node states were built, one reviewer read the stack-node issue, the plan and
the design notes (``doc/stack_nodes.rst``) and worked o21ai_2 and a22oi_1 through them with short
ngspice runs at all three corners. The notes were changed as listed.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The cost was underestimated by about 12 times for an arc-state with two state nodes, and the sample decks were not costed.
     - o21ai_2 A1 (A2 = 0, B1 = 1) keeps both nodes on both edges at all three corners. At the 15 x 13 x 8 x 8 capacitance grid of the first notes it needs about 1,643 sweeps and 4,912 ramp rows (0.54 s to 0.82 s each), about 57 minutes per corner.
     - high
     - Grids by the number of state nodes, with their row counts in the notes: 495 ramp rows for one node and 2,016 for two. The deck times are measured and CI is costed from them. The sample decks of the variation model keep the capacitance matrix of the nominal deck unless a probe shows that this misses.
     - The deck times of the o21ai_2 build in ``reports/holdout.md`` and the CI stage times. The sample decks' cost against a model-load-only deck and a direct sweep, per model of the statistics sample, in ``reports/variation.md``. The sample setting keeps the nominal group planes of node models.
   * - 24
     - An eight-point node axis for the capacitances has no point at 0 or VDD, where a node's capacitance steps.
     - o21ai_2 A1 at tt_025C_1v80, Vi = Vo = 0.9 V and a_29_47# = 0.45 V: the capacitance of a_112_297# to itself drops from 3.62 fF at 1.78 V to 2.64 fF at 1.82 V, and the node reaches 2.0 V on falling-output edges. A cubic spline on 8 uniform points was up to 0.91 fF (40%) off between 1.2 V and 2.1 V.
     - high
     - Points 0.03 VDD either side of 0 and VDD on the capacitance axes of the output and the nodes. Along those axes a cubic spline on each run of points between the pairs and straight lines across each pair (``cornersigma/csm.py``, ``split_resample`` in ``cornersigma/kcl.py``).
     - ``tests/test_states.py`` (a 3.62 fF to 2.64 fF step at VDD is held on both sides without ringing, and a cubic between the pairs is kept), and the holdout of o21ai_2 on the kit's grids (``doc/stack_nodes.rst``, Measured accuracy).
   * - 25
     - The notes' Newton Jacobian left out the load.
     - Reasoned from measured values: dI_o/dVo reaches 1.23 mS, so (dt/2) dI/dVo is 0.31 fF at 0.5 ps, and at o21ai_2's largest load of 139.2 fF each Newton step would be about 30 times too large.
     - medium
     - The Jacobian is M + diag(CL, 0, ...) + (dt/2) dI/dS, as ``cornersigma/kcl.py`` has it.
     - ``tests/test_states.py`` (the two-node ladder at 139.2 fF against its closed form).
   * - 26
     - a22oi_1 A2 with A1 = 1 and B1 B2 = 10 swings three nodes on a falling output, and the rule drops the one that hangs off Y through an on pfet.
     - Swings at tt, ff and ss: a_381_47# 0.89, 0.98, 0.94 VDD, a_109_47# 0.60, 0.61, 0.62 VDD, a_109_297# 0.46, 0.46, 0.48 VDD. a_109_297# sits like o21ai_2's a_112_297#, and its lag behind its DC value (0.40 to 0.44 VDD) is no smaller than that of a_109_47#.
     - medium
     - The arc-state is listed with its measured error, as the rule for a third node says, and a22oi_1's node choice is tried against the holdout when that cell is built.
     - Row ``brief:case:a22oi_1_third_node`` of ``signoff/pending``.
   * - 27
     - Two nodes can swing alike to within the simulator's tolerance, so the choice between them is noise.
     - a22oi_1 A2 with B1 B2 = 10 at tt, rising output: a_109_47# 0.59970 VDD and a_381_47# 0.59972 VDD.
     - medium
     - Swings within 0.01 VDD of the largest of their group count as equal and keep netlist order (``cornersigma/nodes.py``).
     - ``tests/test_nodes.py`` (two swings 36 uV apart, in both orders of the netlist).
   * - 28
     - The default group can hold a side state whose model misses.
     - a22oi_1 A2 at tt, rising output, 0.5 fF: the three-node state B1 B2 = 10 is the slowest at every slew (92.4 ps against 64.4 ps and 73.7 ps at 10 ps). In o21ai_2 the slowest B1 state for a falling output is A1 A2 = 10, the state with a node.
     - medium
     - A miss is listed per cell (``cornersigma:liberty:CELL/CORNER/present``), so a default group is never written from a listed state.
     - ``tests/test_pending.py`` and the holdout check, which judges the default group against the slowest simulated state.
   * - 29
     - With nodes held, the input's capacitance is not the single-node Ci.
     - o21ai_2 A1 at tt with both nodes held: the input's coupling to the output is 0.000 fF, to a_29_47# -0.33 fF to -0.98 fF and to a_112_297# -0.15 fF to -1.10 fF, with C_ii 3.10 fF to 3.82 fF.
     - low
     - The node models keep the input's whole row of the matrix. The Liberty pin capacitances come from separate transistor-level runs of a driver into the pins (findings 35 and 40).
     - ``cornersigma/csm.py`` (``input_capacitances`` in the tables) and signoff's arcs check of pin capacitance.

Fourth round of the plan's review: group tables, gear ramps and the mapping cells
---------------------------------------------------------------------------------

After the o21ai_2 landing the plan changed in four places (node-model tables built from device
groups, gear ramp rows, arc-states with three or more moving nodes solved on group tables, and
buf_1 and nand2_1 added so that ABC can map), and one reviewer worked cases through the change by
reading (Design review of the architecture, findings 21 to 25). The numbers below are that review's.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Fifty sample decks of inv_8 and o21ai_2 at three corners cost about four core-hours, twice the whole CI on two cores.
     - At the 0.2 ps sensitivity step the group-plane decks of o21ai_2 A1 and A2 take 60.2 s and 31.2 s, so one sample deck of both cells is about 100 s and 150 of them about four core-hours.
     - high
     - CI runs the fit and the Monte Carlo on a fixed statistics sample chosen from measured sample-deck times, smaller than the nominal sample.
     - The sample-deck times in ``reports/variation.md`` and the stage times of ``.ci/run``. In the cost run of ``reports/variation.md`` (commit 4edee6e, one model a core) the deck that only loads the models took 7.6 s of an 11.3 s inv_8 sample deck at tt_025C_1v80, and the sample deck of o21ai_2 A2 took 30.0 s, so CI fits inv_8 at tt_025C_1v80 only (``STATS`` in the Makefile) and ``make variation STATS=...`` fits the rest outside CI. The clean-clone CI of commit 8b7db51 on two cores took 53.3 minutes with that sample, 306 s of it in the variation stages.
   * - 22
     - The mapping check cannot map a CI library while buf_1 and nand2_1 are outside the CI cells.
     - CI builds inv_8 and o21ai_2 only, and ABC refuses even the six specified cells.
     - high
     - buf_1 and nand2_1 join the CI cells, and the check names a library without a buffer or a two-input gate before Yosys runs.
     - The mapping check in CI (in the clean-clone CI of commit 8b7db51 ``make mapping`` mapped add4 and cmp8 with the merged library of every corner on the build with buf_1 and nand2_1, and the six ``cornersigma-mapping`` rows are gone) and ``tests/test_mapping.py`` (a library without a buffer, one without a two-input gate, and one with both).
   * - 23
     - Some groups span three swept terminals, which planes of two axes cannot represent.
     - nand3b_4 B with both stack nodes held: the nfets gated by B have drain and source on a_215_47# and a_633_47#, so they span (Vi, x1, x2).
     - medium
     - The grouping flags every group with three or more swept terminals, and the deck measures such a group as a volume: the axes past the last two are held at each of their table points in turn, with a nested DC sweep of the last two, and its ramp rows hold every other axis of the group on the capacitance grid.
     - ``tests/test_groups.py`` (nand3b_4 B with both nodes, four flagged devices, in both orders of the device lines). Its rows and time go into the cost report when nand3b_4 is built (row ``brief:cell:nand3b_4``).
   * - 24
     - A node near the 0.2 VDD threshold can drop out of one corner's model.
     - nand3b_4's inverter output moves 0.20 VDD to 0.30 VDD on B edges, and o21ai_2 B1's a_112_297# 0.21 VDD.
     - medium
     - Once models are solved on group tables, the node set of an arc-state is the union over its edges and the three corners.
     - ``tests/test_node_sets.py`` (a node over the threshold at one corner and one edge only is a state everywhere, a node just under 0.2 VDD everywhere is not, swings in both orders, a missing corner or edge fails) and the node sets of ``build/arcs.json``, which the lib step solves on part tables (``node_sets``). On the four CI cells the union changes no set.
   * - 25
     - Absolute self-test bounds stop a correct deck on a cell with many devices on one node.
     - The group sum on o21ai_2 missed whole-cell rows by 2e-10 A and 0.030 fF against bounds of 1e-9 A and 0.05 fF, and the Y node of nand3b_4 touches 16 devices against o21ai_2's 6.
     - medium
     - Bounds relative to each whole-cell row's peak current and largest capacitance, set from the scatter measured on o21ai_2 at three corners (``cornersigma/csm.py``).
     - ``tests/test_group_parse.py`` (a row just inside and just past each bound, a sum that leaves out each part in turn, missing and truncated outputs), the self-test figures of the two node models timed in ``reports/cost.md`` (o21ai_2 A2 and A1 at tt_025C_1v80), and the worst figures of the CI build of o21ai_2 at the three corners in ``doc/stack_nodes.rst`` (Group decks).

Fifth round of the plan's review: the group-table solver, timed paths and the CI budget
---------------------------------------------------------------------------------------

After the variation, group-deck and mapping-cell landings (commit 6964fde) the plan changed in four
places (node models solved on their group tables with any number of states and one node set per
arc-state, a timed-paths check, the CI budget, and a note on where the first-order model stops at
ff_100C_1v20), and one reviewer worked cases through the change by reading (Design review of the
architecture, findings 30 to 34). The numbers below are that review's; row 35 came later, from a timed path.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - There is no room in CI for the statistics.
     - The clean-clone CI of 6964fde took 56.7 minutes on two cores with the fit of inv_8 at tt_025C_1v80 alone, and 50 Monte Carlo draws at one corner cost about 4 minutes even at one model load a deck.
     - high
     - The lib step's solve is halved by solving on parts, the Monte Carlo runs each corner's draws in one ngspice run, the paths check puts every chain of a corner in one deck, and no cell joins CI before a two-core timing with it.
     - The lib step's time in the stage times that ``.ci/run`` prints (node models solved on parts, both edges of a table in one solve, ``reports/cost.md``), and the paths check's one deck a corner (``make paths``). The Monte Carlo in one run a corner is not built yet (row ``brief:check:sigma``).
   * - 31
     - A chain timed stage by stage has no receiver Miller load.
     - An inv_8 receiver's CM current needs its own output slope, which a stage-by-stage pass has not solved yet, and an o21ai_2 A1 receiver's input couples to a_29_47#, not to Y.
     - medium
     - A chain is solved as one node model, every stage's output and state nodes as states and every stage's parts summed into the nodes they touch, checked first on a two-stage chain against the coupled transistor run.
     - Not built yet: the model-waveform column of the paths check (row ``brief:check:paths_model_waveforms``). The part solver that it needs takes any number of states (``tests/test_parts.py``).
   * - 32
     - Parts over three swept terminals are untested.
     - The only three-axis parts are volumes (nand3b_4 B and C with both stack nodes, xnor2_1's positive-unate arcs), and no test had one.
     - medium
     - A nonlinear three-terminal part in the solver's tests, its Jacobian against finite differences, and a cell kept out of CI for time leaves its arc-state with the most nodes in CI.
     - ``tests/test_parts.py`` (a volume part over Vi, x1 and x2, currents and conductances against central differences of its own spline, and a synthetic three-node parse whose self-test fails with any one of its parts left out). The CI-sample rule applies when nand3b_4 is built (row ``brief:cell:nand3b_4``).
   * - 33
     - The sigma check cannot decide a curved point with a first-order control variate.
     - At inv_8's rising output at ff_100C_1v20 the residual of a first-order control variate is the 1.6 ps X squared term, so the standard error of sigma is about 0.50 ps at 50 draws and the point is undecided against the 0.3 ps rule.
     - high
     - The control variate is the model's own quadratic form in X, with a variance known in closed form.
     - Not built yet: the LVF issue's estimator tests (rows ``brief:check:sigma`` and ``brief:liberty:ocv_sigma``).
   * - 34
     - The first-order note put figures of two points in one sentence.
     - The plan quoted a first-order sigma of 2.53 ps beside Lint slopes of -2.74, -3.01 and -5.06 ps, figures from the corner probe and from the sensitivity table.
     - low
     - The plan names the two points, and before any second-order step the model's slopes at the ff point are compared with central differences at plus and minus 0.1 sigma.
     - The two points are named apart: the sensitivity table at 0.202 ns and 89.2 fF in ``reports/variation.md``, the corner probe at 0.122 ns and 23 fF in ``reports/corners.md``, and both in the pending row of inv_8's rising output at ff_100C_1v20. The comparison at plus and minus 0.1 sigma is not built yet (the second-order step has no issue yet).
   * - 35
     - Charge over swing is not a driver's load.
     - buf_1 into four inv_8 inputs, tt_025C_1v80: OpenSTA 17.6% slow.
     - high
     - Capacitance matching buf_1's delay per edge, mean of receiver fan-out 0 and 2.
     - Paths chains f01 to f06, ``tests/test_pincap.py``.

Review of the delay-matched pin capacitance
-------------------------------------------

One reviewer worked cases through the change of commit 21f0986 (finding 35) with ngspice decks of
their own, comparing a driver's delay into real pins with its delay into capacitors of the written
value. The figures below are that review's and are not from project runs.

.. list-table::
   :header-rows: 1
   :widths: 3 16 27 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - One value per edge holds only for receiver loads near those of the deck.
     - buf_1 into four inv_8, each into 100 fF: 13.5% slow at tt_025C_1v80 and 10.5% at ss_125C_1v60 (16.11 fF needed at tt, 18.49 fF written); at 300 fF 15.9% and 12.1%.
     - high
     - The capacitance is balanced over receiver loads from the table's first to its last (README, Input pin capacitance). No value holds 10% for inv_8 A rising at tt_025C_1v80, so chains that end on gate pins are judged at 15%.
     - Chains f10, f11 and f13 of the paths check, at every corner.
   * - 37
     - The value depends on the driver's strength.
     - inv_8 as the driver into four inv_8, each into 20 fF: 15.27 fF needed against 18.49 fF written, 10.6% slow at tt_025C_1v80. nand2_1 (0.5 ns input) into four inv_8 at 100 fF: 10.2% slow.
     - high
     - As finding 36.
     - Chains f12 and f13 of the paths check, at every corner.
   * - 38
     - A non-unate pin gets the value of its first side state only.
     - xnor2_1 B at tt_025C_1v80: 3.75 fF rising with A = 0 (the state measured) and 3.05 fF with A = 1, so buf_1 into four xnor2_1 used as buffers is 15.3% slow.
     - medium
     - Measure every sensitizing side state and write their mean, when the first non-unate cell is built.
     - Rows ``brief:cell:xnor2_1`` and ``brief:cell:mux2i_1`` carry it.
   * - 39
     - The README and reports/paths.md still gave the paths figures of c082430.
     - The worst edges named were c02 rising at +6.07%, where this change gives f05, c05 and f01.
     - low
     - The report and the README were written again from the clean-clone CI of the change.
     - ``reports/paths.md``.
   * - 40
     - A delay-matched capacitance made the next stage fast.
     - buf_1 into four inv_8, one a further stage: -11.05% at tt_025C_1v80 (f07).
     - high
     - Balance ten arrivals, through the pins too.
     - Chains f07 to f14.
