# CornerSigmaKit

CornerSigmaKit re-characterises sky130_fd_sc_hd cells at corners that the kit's Liberty set does not ship. For each cell and corner it builds a current-source model of every timing arc from ngspice runs on the kit's own transistor netlist, solves the model for every table point, and writes Liberty with NLDM delay and slew tables. The method is the current-source model of "Statistical Logic Cell Delay Analysis Using a Current-based Model" (Section 2.1). The first-order variation model of the paper (Section 3, Equation 5) is fitted to perturbed ngspice runs for a statistics sample of arc-states. The paper's hitting-time statistics of delay and slew (Section 3.1) are computed on the fitted models and written as LVF sigma tables, which an ngspice Monte Carlo of the same cell checks.

This landing characterises inv_8, o21ai_2, buf_1 and nand2_1 at three corners. o21ai_2 is the first stacked cell: its internal stack nodes are states of the model (see below). buf_1 and nand2_1 are not among the brief's six cells. They are there because ABC cannot map with a library that lacks a buffer and a two-input gate (see the mapping check), and buf_1 is also the first two-stage cell, whose stage node is a state of its model.

| corner | model section | VDD | temperature | header and grids from the kit's |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C | tt_025C_1v80 |
| ff_100C_1v20 | ff | 1.20 V | 100 C | ff_100C_1v65 |
| ss_125C_1v60 | ss | 1.60 V | 125 C | ss_100C_1v60 |

tt_025C_1v80 is shipped by the kit and is written so that our tables can be compared with the kit's. The other two are absent from the kit: 1.20 V lies below its lowest supply (1.28 V) and 125 C above its highest temperature (100 C). reports/corners.md gives the full list of shipped corners and the reasons.

## Setting up a fresh machine

The machine needs ngspice 45, OpenSTA (`sta`), Yosys, `signoff`, Python 3.11 and the sky130A PDK in `$PDK_ROOT` (default /opt/pdk). Two commands then do everything, each creating the virtual environment in .venv on first use:

    make          # characterise the cells at the three corners: build/lib/cornersigma_CORNER.lib
    make test     # the same build, then pytest, the holdout, playback, mapping and paths checks, and the variation fit, statistics, Monte Carlo and LVF tables with their checks

`.ci/run` does the same from a clean clone and then runs sign-off. Every Python package the project imports is served by PyPI and is pinned in pyproject.toml (numpy, scipy, liberty-parser, jinja2, tqdm, matplotlib, and pytest for the tests), so no package was replaced by a near one.

## Sign-off

The project's sign-off is `signoff`, a tool on the machine that this project needs and does not own. CI runs `signoff run signoff/cornersigma.toml` on the fresh build. It reads the libraries with OpenSTA and Yosys, re-simulates delays and slews at grid points, between grid points and at bends, compares our tt_025C_1v80 tables with the kit's, checks that the committed samples in lib/ equal the fresh build, and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. signoff judges only what its configuration names (the cells, corners, committed samples and faults in signoff/cornersigma.toml), so it ends with SIGNOFF PASS while parts of the brief are still missing. SIGNOFF OPEN would mean that a check failed on an item that `signoff/pending` lists, and SIGNOFF FAIL fails CI. `signoff/pending` is the one list of what is not met: signoff's own open items (keys starting `cornersigma:`) and every cell, check, fault and review case of the brief that is not built yet (keys starting `brief:`), each with its reason. CI prints it, and fails if it holds a row for an accuracy check (arcs, reference, holdout, sigma, paths). No release is made while it holds a row.

## Flow

Each step is a make target and a sub-command of `python -m cornersigma`.

| step | reads | writes |
| --- | --- | --- |
| corners | kit Liberty headers and cells, cornersigma/corners.toml, cornersigma/grids.toml | build/corners.json, build/arcs.json |
| nodes | arcs, fresh transients of the kit's netlist at the smallest load | the internal nodes each arc-state keeps as states, with their swings, in build/arcs.json |
| render | corners, arcs | one deck per (corner, purpose, arc-state) in build/runs/HASH/ |
| run | rendered decks | ngspice output in each run folder, one process per core, one thread each |
| tables | run folders | I(Vi, Vo), Co + CM, CM, Ci(Vi), each input's charge over an edge and the arrivals of its capacitance deck in build/tables/ |
| lib | tables, signoff/pending | build/lib/CORNER/CELL.lib, one whole library per cell, with each input's capacitance balanced on the cell's own delay tables (build/nldm/CORNER/CELL_pins.json) |
| merge | per-cell libraries | build/lib/cornersigma_CORNER.lib |
| holdout | written Liberty, fresh ngspice transients | build/reports/holdout*.csv and *.png |
| playback | CSM tables, fresh ngspice runs of the exported subcircuit and of the kit's netlist | build/reports/playback.csv and .json |
| mapping | merged libraries, tests/cases/mapping/*.v | build/mapping/CORNER/DESIGN/, build/reports/mapping.json |
| paths | merged libraries, tests/cases/paths/chains.toml | build/paths/CORNER/ (netlist, OpenSTA script and log), one ngspice run a corner, build/reports/paths.json |
| variation-render | tables, arcs, cornersigma/spec.toml | nominal listing runs of each sample circuit, then one sample deck per (corner, sample) holding every arc-state of the statistics sample, and the direct decks at plus and minus one sigma; build/variation/fit.json and direct.json |
| variation | sample decks | runs them and fits every table entry: build/variation/CORNER/CELL/STATE.npz, build/variation/fit_summary.json |
| statistics | fitted models | build/statistics/CORNER/CELL/STATE.json: for each output edge and table point, the nominal delay, the hitting-time mean shift and sigma of delay, the transition and its sigma |
| monte-carlo | tables, arcs | one ngspice run a corner of every draw of the statistics sample at the four table corners and the centre of each arc-state and edge, build/variation/monte_carlo.json |
| lvf | build/nldm, statistics, signoff/pending | the per-cell libraries again, each arc whose arc-states all have statistics with ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition (sigma_type "early_and_late"), merged again |

A run folder is named by a hash of the deck text and of the parser version, so a changed corner, grid or template runs again and everything else is reused. A failed run (non-zero exit, an error line in the log, a missing output) stops the job with an error naming the deck. It never turns into a default value.

The kit's Liberty files are read for corner names, units, thresholds, slew derate, driver waveform, pins, functions, areas and index grids only. Every number in a written table comes from our own runs.

## Model and solver

For each arc-state (input pin with the side inputs held at a sensitizing state) one deck measures:

| element | measurement |
| --- | --- |
| I(Vi, Vo) | DC sweeps of ideal sources on the input and the output, current through a 0 V source at the output. Vi runs from -0.75 VDD to 1.75 VDD and Vo past each rail by the count of VDD/8 steps nearest to 0.6 V, both at VDD/40 between the rails and VDD/8 outside |
| Co + CM | Vo ramped up and down at VDD per 200 ps with Vi held, half the difference of the two currents over the ramp rate |
| CM | Vi ramped up and down with Vo held, from the output current |
| Ci(Vi) | the input current of the same ramps less CM, along the static transfer curve |

The ramps run at reltol 1e-6, abstol 1e-12, chgtol 1e-16 with gear integration at steps of ngspice's own choosing (`tran 1p STOP 0 STOP`). One row is repeated at VDD per 100 ps as a self-test. The solver integrates (CL + Co + CM) dVo/dt = CM dVi/dt - I(Vi, Vo) with the trapezoidal rule at a 0.5 ps step, on bicubic tables, for all table points at once. Each step is solved by Newton iterations to 1e-6 VDD (one correction from the last value overshoots by volts at large steps, Design review findings, finding 17). It stops with an error when a waveform leaves a table or the step count limit is reached. A point whose output has passed its 80% point (20% falling) and settled within 1% of the rail after its input edge keeps its last values and leaves the set of points the step solves, which took o21ai_2 A2 at ss_125C_1v60 (240 points, one input edge) from 90.9 s to 56.4 s of CPU with the same delays and transitions (a3abcd7).

The kit's index grids are too coarse for bilinear lookup to stay within the arc bound between points (the holdout check on the kit's grids, run by `make merge CORNERS_FLAGS=--kit-grids` and `make holdout` at commit 949215b, missed every arc class between grid points and none at grid entries, by up to 5.3 times the bound at ss_125C_1v60 cell_fall at 3.39 ns and 5.1 fF; reports/holdout_kit_grids.md and Design review findings, finding 19). `make refine-grid` adds interval midpoints, judged on our model at the third points of each interval and inside each grid cell, until bilinear lookup there is within half the bound. The added points are committed in cornersigma/grids.toml and listed in the corner report (reports/corners.md). The corners step stops with an error naming that file and the corner when the file, a corner or a cell is missing from it, so a new cell never falls back to the kit's grids without a word. `make refine-grid CELLS=...` characterises from the kit's grids (`corners --kit-grids`) and merges its points into the file.

Cells with stacks (o21ai_2 and later cells) get internal nodes as extra states of the model. Every internal node that swings by more than 0.2 VDD before the output's 80% point at the smallest load, at any corner and on either output edge, is a state of that arc-state at every corner and on both edges, with no limit on their number. Their tables hold the DC currents over the input, the output and the node voltages and the capacitance matrix between them, and the solver carries one KCL equation per node. With the input, the output and the state nodes held by sources, the devices fall into groups that touch only some of those voltages, so the deck measures each group over its own axes only (a plane for two, a volume for three), and the solver sums the groups' splines at every step, none with more axes than its group. The same deck runs the whole cell at a fixed list of rows, and the parse stops when the summed tables miss one of them by more than 2e-6 of the row's peak current or 2.5% of its largest capacitance. doc/stack_nodes.rst describes the model, its grids, the group decks and measured costs, and `make merge NODES_FLAGS="--max-nodes 0"` builds the single-node models for comparison. o21ai_2's A1 arc-state keeps both of its nodes at every corner. In the cost run of reports/cost.md (commit c082430, every deck alone on one core at tt_025C_1v80), its group deck took 40.2 s and its solve on parts 24.3 s against 82.1 s on the summed tables, so deck plus solve came to 0.92 times a direct ngspice characterisation of the same table points (0.82 times for the one-node A2 and 0.35 times for inv_8). Every node model is solved on its parts. The summed tables over every axis are still written for models of one or two nodes, because the variation fit works on their entries, and `python -m cornersigma compare-solves` solves every node model both ways.

The default build holds every arc of inv_8, o21ai_2, buf_1 and nand2_1. CI judges the holdout of every cell but inv_8 on a fixed sample of points (`HOLDOUT_FLAGS="--sample o21ai_2 buf_1 nand2_1"`: the grid entries at indices 0, last // 3, 2 last // 3 and last of each axis, which is 0, 2, 4 and 6 on a seven-point axis, and the middles of the first and last intervals). holdout.json and reports/holdout.md say which cells were judged on the sample and which indices it held. `make release` runs the holdout at every point. `--cells CELL ...` judges only some cells of the build, as the fault run of signoff/cornersigma.toml does on the clean build. `PINS=CELL:PIN,PIN` still restricts a build to some related pins.

### Input pin capacitance

Each input pin's rise_capacitance and fall_capacitance is one capacitor per edge of the net that drives the pin, chosen to balance the two things that a gate input does to timing (cornersigma/pincap.py). A driver's delay to its 50% point depends on the charge that its load draws before that point, and a gate input draws its Miller charge while its own output moves, so the capacitor that gives the driver its real delay depends on the receivers' own loads. And a capacitor that gives the driver its delay gives it too fast an output transition for the receiver that follows, because the real net has a slow tail while the receiver switches.

One deck a cell and corner has the kit's buf_1, its input at 0.1 ns by the driver waveform, drive four copies of the cell at the pin, with the other inputs at the first side state that lets the pin switch the output. The copies' outputs carry loads of the cell's own delay table in five mixes: copy 0 at the first, middle or last load with the other three at the first, and all four at the middle or all four at the last. Light neighbours draw their Miller charge early and slow the net most under copy 0; the neighbours' load sets the driver's own delay. Beside them, further buf_1 drive a ladder of 16 capacitors from 2 fF to 120 fF, whose crossing times and output transitions, by monotone cubic interpolation, give the driver's delay and transition into any capacitor between. Each mix gives two arrivals: the driven net's crossing, for a path that ends on the pins, and copy 0's output crossing, for a path that goes on through them. The second is timed as OpenSTA times it, from the ladder's delay and transition at the capacitor and the cell's own written delay table at that transition and copy 0's load. The written value is the capacitor (a quarter of the ladder's) at which the worst relative error of the ten arrivals, each measured from the input's 50% point, is least. The errors grow with the capacitor, so this is where the largest and the least are equal and opposite. `capacitance` is the mean of the rise and fall values. The lib step writes each choice with its ten errors to build/nldm/CORNER/CELL_pins.json.

On most pins the ten arrivals agree within a few percent, and the written value holds them all within 6.09% (o21ai_2 B1, falling, at ff_100C_1v20). inv_8 A is the exception, because its devices are large against buf_1's and its Miller charge follows its own load. On its falling edge the driver's delay needs 13.18 fF to 13.21 fF a pin at every load, and the arrivals through the copies need more, so 14.41 fF is written at tt_025C_1v80, with a worst error of 6.65%. On its rising edge the driver's delay needs 19.91 fF a pin with the copies at the table's first load (0.5 fF) and 15.54 fF with all four at its last (1035 fF). The written 17.48 fF leaves 11.32% on both, so for a path that ends on such a net no capacitance holds 10% at tt_025C_1v80. The paths check judges the chains that end on a net of gate pins at 15% for that reason (Checks, Timed paths). At ss_125C_1v60 and ff_100C_1v20 the same pin's worst is 8.76% and 7.98%. These figures come from the lib step of the two-core clean-clone CI of commit 11c60c7.

The charge that a pin draws over a whole edge is still measured, for the self-test of Ci and the Miller charge, but it is not written. signoff compares pin capacitance with its own charge over swing within a factor of 1.35.

## Variation model

Every element of the model (I, Co + CM, CM, Ci, and the currents and capacitance matrix of node models) is fitted as a nominal value plus sensitivities to four unit Gaussians X for Lint, Wint, VTH0 and Tox, positive when the cell gets slower. A sample deck holds every arc-state of the statistics sample at one corner and applies its X to every transistor instance's own model copy with `altermod`, one parameter a line, after the circuit is loaded:

| X | parameters | change at X = 1 |
| --- | --- | --- |
| Lint | lint, dlc | each falls by half of spread / 3 of the instance's drawn length, so Leff = L - 2 lint grows by spread / 3 of L |
| Wint | wint, dwc | each grows by half of spread / 3 of the drawn width |
| VTH0 | vth0 | its magnitude grows by spread / 3 of its own value |
| Tox | toxe, toxp | grow by spread / 3 of their own value |

`spread_3sigma = 0.05` is read from cornersigma/spec.toml. The instance model names (x1.x0:nshort_model.40 and so on), their drawn L and W and their nominal values come from nominal runs of the same circuit: `show m : l w` with `altshow` set, which prints whole names where plain `show` cuts them at 21 characters, and `print` of every parameter after an operating point, because toxp takes toxe's value only when the models are set up. ngspice prints an Error line for an altermod on a name that does not exist and goes on with the old model, and it drops a second name=value pair on one altermod line without a word, so the run fails on any Error line and the spread check reads every line back.

Samples are antithetic pairs (X, -X) from numpy's PCG64 with a fixed seed per purpose (cornersigma/variation.py, `SEEDS`). Each table entry is fitted by least squares on 1, X and X squared, and the first-order part is kept. Single-node models measure their capacitances on 7 Vo ramps and 7 Vi ramps in the sample decks (all DC sweeps), and the fitted terms are interpolated onto the full grid; node models keep their nominal group planes. That setting was accepted against full-grid decks with 0.2 ps trapezoidal ramps by the delay and slew sensitivities it gives (reports/variation.md).

    make variation STATS="inv_8 o21ai_2:A2_A10_B11@tt_025C_1v80" SAMPLES=50   # fit a statistics sample
    make spread sensitivity                                                   # its checks

`STATS` takes cells, `CELL:STATE` for one arc-state, and `@CORNER` on either. CI fits inv_8 at tt_025C_1v80 with 50 samples, chosen by the measured deck times: in the cost run of reports/variation.md the deck that only loads the models took 7.6 s of an 11.3 s inv_8 sample deck at tt_025C_1v80. `make release` fits every cell with 200 samples. `python -m cornersigma variation accept`, `variation cost` and `variation probe` make the measurements in reports/variation.md and reports/corners.md, and `report-variation` and `report-corners` write those reports.

### Delay statistics

The solver runs once more on each fitted model and carries the output at every step as a first-order form in the four parameters (cornersigma/propagate.py). The form is the derivative of the solver's own trapezoidal step along the nominal waveform. The first-order terms of I, Co + CM and CM enter at the same points as in the step, and the step's products and its quotient are linearised about the nominal values (Section 3, Equation 6). On a made-up inverter the forms give the solver's own central differences at X = +-1e-3 within 0.1% (tests/test_propagate.py), and on the fitted inv_8 at tt_025C_1v80 they agreed to four decimals of a ps a sigma. Only the steps whose nominal output lies within 8 sigma of a threshold are kept, so the memory follows the crossings and not the table.

The crossing of the delay threshold follows Theorem 1 of Section 3.1 (cornersigma/hitting.py). P(T <= t_n) is 1 less P(V(t_0) < a) times the conditional probabilities of adjacent steps, each from their bivariate normal with the covariance of Lemma 2, evaluated with Owen's T and its limit forms at a correlation near one. Between solver steps the forms are interpolated linearly onto a sub-grid whose step is below sigma / 50 near the crossing. The mean and sigma of the crossing come from that distribution, and the delay is the crossing less the input's deterministic crossing. The slew sigma comes from the linearised crossings of the two slew thresholds, T_a = t_a - g(t_a) . X / g0'(t_a), as the norm of their difference over the slew derate. A waveform that crosses a threshold more than once gets every crossing in turn, each as the first hitting of the event opposite to the one before, and the delay of a noisy input is taken at the last.

    make statistics first-order   # statistics of every fitted model, and their check against draws of the same process

### LVF tables and the Monte Carlo

`make lvf` writes the statistics into the libraries: the delay sigma of the crossing as ocv_sigma_cell_rise and ocv_sigma_cell_fall and the slew sigma as the two ocv_sigma transition tables, on each group's own index, the default group taking at each point the sigma of the state whose delay it holds. OpenSTA uses them as written: with `sta::set_pocv_mode normal` and a quantile of 3, a one-cell path grows by three times the table entry at a grid point (sta/pocv.tcl, tests/test_pocv.py). OpenSTA 3.1 takes the mode only before its first timing update, so the script runs once each way.

`make monte-carlo` runs every draw of a corner in one ngspice run (DRAWS, 50 in CI, from the monte_carlo seed). The circuit and its models are loaded once, and each draw sets every instance model's values with its own altermod lines before the transients at the four table corners and the centre of each arc-state's edges, each stopped once its output is 90% of the way. No value carries over from one draw to the next, and the spread check reads the run draw by draw. A draw from the run agrees with the same draw in a deck of its own within 0.01 ps (tests/test_characterisation.py). `make sigma` estimates each point's mean, delay sigma and slew sigma with the fitted model's own quadratic control variate, L = d0 + s . X + sum q (X^2 - 1), whose s and q come from the model's solves at plus and minus one sigma of each parameter (cornersigma/montecarlo.py). An arc-state whose sigma misses is listed as `cornersigma-lvf:CELL/CORNER/STATE` in signoff/pending, and its arc is then written without LVF tables. The check also fails on an arc written with LVF tables that no Monte Carlo run judged. reports/sigma.md gives every point.

In the run of reports/sigma.md (commit 65e11f1, inv_8 at tt_025C_1v80, the CI sample, 50 draws in 168.8 s of one core) every point passed. The worst delay sigma errors were -0.237 ps (rising output) and +0.096 ps (falling), the slew sigma errors -0.282 ps and -0.089 ps, and the mean errors -1.61 ps and +1.78 ps, with standard errors up to 0.13 ps. The same fits and runs at the other two corners, outside CI, passed at ss_125C_1v60. At ff_100C_1v20 they missed on the rising output, where the Monte Carlo sigma is up to 20 ps above the first-order one at the largest load, as the sensitivity check's listed miss of that fit already shows. One falling point there (1.5 ns, 0.5 fF) was undecided at a standard error of 0.46 ps. That corner's LVF tables would have to be listed as `cornersigma-lvf:inv_8/ff_100C_1v20/A` before it joins the statistics sample.

In the run of reports/statistics.md (commit cc3e5f6, inv_8 fitted at the three corners and o21ai_2 A2 with A1 = 0, B1 = 1 at tt_025C_1v80, 50 samples each) the first-order sample check passed at all 16 points, with misses of at most 0.22% of sigma. At the table centre inv_8's delay sigma was 4.90 ps falling and 4.40 ps rising at tt_025C_1v80, 5.94 ps and 8.62 ps at ff_100C_1v20, and 15.68 ps and 13.73 ps at ss_125C_1v60. The largest slew sigma over slew was 0.065, for inv_8's rising output at ff_100C_1v20, whose fitted sensitivities are a listed miss of the sensitivity check (signoff/pending). A table took 10 s to 71 s of CPU for inv_8 and 28 s and 58 s for the one-node o21ai_2 model.

A model with internal nodes carries a form for every state, on the summed tables that its fit holds, and the forms of the output feed the crossings. On a made-up two-state stack they give the solver's own central differences within 0.2%.

## Checks

| check | compares | bound | where |
| --- | --- | --- | --- |
| holdout | every NLDM entry of every timing group and the middle of every grid interval against a direct ngspice transient of the kit's netlist, each conditional group with the side inputs at its `when` state and the default group against the slowest state at each point | 5% or 2 ps, whichever is larger, per arc class | `make holdout`, CI |
| characterisation self-tests | Co + CM at two ramp rates; charge of Ci plus the Miller charge against the pin's charge over swing; that charge against ngspice's own integral; buf_1 into inv_8 A's written rise and fall capacitances against the mean of its delays into the real pins with open outputs and with two inv_8 on each, in a separate deck measured by ngspice's .meas, at the three corners | 1%, 5%, 1%, 1% | tests/test_characterisation.py |
| playback | the model exported as an ngspice subcircuit, at the four table corners and the centre entry of every arc-state and input edge whose model has no state node (the others are named in playback.json and the report, with the pending row that covers them), against a transient of the kit's netlist and against the Python solver | 5% or 2 ps against the transistors, 1% or 0.2 ps between the two solutions of the model | `make playback`, CI |
| mapping | Yosys maps each design of tests/cases/mapping (an 8-bit comparator and a 4-bit adder) with each merged library (`abc -liberty`, `stat -liberty`), and OpenSTA reads the mapped netlist and reports its paths | no error or warning from either tool, no cell left unmapped | `make mapping`, CI |
| spread | every altermod line of every rendered variation deck (fit, direct, probe): twice the lint, dlc, wint or dwc change with its sign against X spread / 3 of the drawn L or W, the vth0, toxe or toxp change against X spread / 3 of the nominal value; every instance model and parameter present once, one parameter a line, no model the nominal run did not list; the X of each deck's note against the X its manifest gives the fit and the direct sensitivities; a manifest without a deck fails | to rounding (1e-9 of the values) | `make spread`, CI |
| sensitivity | the fitted model through the solver at X = +1 and -1 of each parameter against direct ngspice transients at the same shifts, at the table centre of every arc-state of the statistics sample | 5% or 0.2 ps, whichever is larger | `make sensitivity`, CI |
| sigma | the delay and slew sigma of the written library (both edges) and the statistics' mean delay against the Monte Carlo estimate with the model's quadratic control variate, at the four table corners and the centre of every arc-state and edge of the statistics sample | sigma within 1 ps with a standard error below 0.3 ps (else undecided, which fails), mean within 5% or 2 ps | `make sigma`, CI |
| first-order sample | at the table centre and at the smallest load of the centre slew, for every fitted arc-state and output edge, the hitting-time mean and sigma of the delay crossing against 100,000 draws (seed 6151) of the same first-order process, whose first crossing is found step by step | 1% of sigma, mean and sigma | `make first-order`, CI |
| paths | the fixed chains of tests/cases/paths (8 chains of 4 to 8 stages that use every written arc-state, with a wire load on every net and a capacitor at the end, and 14 chains of 1 to 8 stages whose nets also carry the input pins of further gates, 10 of them ending on a net of gate pins; side inputs tied to constants) timed by OpenSTA from the merged library of each corner (sta/paths.tcl), against the same chains in one ngspice run a corner on the kit's netlists, driven by the driver waveform; every stage's input transition and load must lie inside its tables | 10% on every path edge, and 15% on the path edges of a chain that ends on a net of gate pins (cornersigma/spec.toml), an accuracy gate | `make paths`, CI |
| signoff | see above | signoff's limits, in signoff/cornersigma.limits.toml | CI |

Every ngspice run, characterisation and checks alike, uses ngspice's default mode. The .spiceinit of each run folder sets only num_threads, and the `ngbehavior=hsa` mode that the PDK's spinit for the combined models sets is not used. The tables hold for the default mode. Against runs in the hsa mode, inv_8's cell_rise at ff_100C_1v20 misses the 5% or 2 ps bound at slow input transitions and small loads.

Every edge of the characterisation and of the holdout starts from the DC state of its input's first level, so the tables hold for an input that has been still for long. Shortly after an opposite edge (about 0.3 ns to 20 ns), o21ai_2's stack nodes a_29_47# and a_112_297# still hold charge, and at small loads o21ai_2 A2's cell_fall and fall_transition (A1 = 0, B1 = 1) and B1's rise_transition in the group `when` A1&!A2 miss the bound, at every corner.

The holdout and playback checks read the transistor bound from the same limits file as signoff. The paths bound is not one of signoff's limits (signoff refuses a key it does not know in that file), so it stands in cornersigma/spec.toml. reports/holdout.md, reports/playback.md and reports/paths.md give the errors of the last committed runs.

The playback subcircuit uses XSPICE table2d sources for the output current and for Co, CM and Ci, and B sources that drive C dV/dt, with dV/dt taken as the current of a 1 pF capacitor on a copy of the voltage (`ddt()` in a B source gave no delay at all in a plain RC test). table2d interpolates bilinearly, so the export samples the solver's bicubic spline four times finer in each axis. On the table grid itself, bilinear playback missed the solver by up to 2.32 ps (1.41%) at ss_125C_1v60 with a 5 ns input and 0.5 fF, and three of the six inv_8 arc classes failed the 1% bound (`python -m cornersigma playback --refine 1` at commit a1ee2d1). The tables are written beside the subcircuit in its run folder, and the deck carries the subcircuit's sha256, which carries each table's, so a changed table runs again. A missing or changed table file stops the check, and so does any table2d message in the log (a file it cannot open, a value outside a table).

ABC in Yosys 0.69 needs an inverter, a buffer and a two-input AND, NAND, OR or NOR in the library. A probe on reduced copies of the kit's tt_025C_1v80 library found that the brief's six cells fail (ABC stops with "Library with only N cell classes cannot be used"), that the six with buf_1 fail on an assertion in Nf_ManCutMatch, and that the six with buf_1 and nand2_1 map both designs. The check therefore looks for the three kinds of cell by their truth tables and fails before Yosys runs, naming what is missing. With buf_1 and nand2_1 in every CI library both designs map at every corner (`make mapping` on a clean clone of commit 11c60c7): add4 uses 20 inv_8, 27 nand2_1 and 1 o21ai_2, and cmp8 27 inv_8, 20 nand2_1 and 11 o21ai_2, with worst arrivals of 1.35 ns and 1.07 ns at tt_025C_1v80, 2.60 ns and 2.18 ns at ff_100C_1v20, and 1.94 ns and 1.65 ns at ss_125C_1v60. ABC leaves buf_1 out of both netlists, but it must be in the library. A design that cannot be mapped can still be listed in signoff/pending as `cornersigma-mapping:DESIGN/CORNER`. Such a row covers only the ABC message that its reason quotes in double quotes, matched as a whole line of the Yosys log after a non-zero exit, so a missing library, a missing tool or script, a crash, a failed precheck or any other message fails the check, and a listed design that maps fails until its row is removed. No design is listed today. build/reports/mapping.json records the commit, the path and sha256 of each library, the cells used and the arrival. The mapping tests use made-up libraries in tests/cases/liberty (inverter, buffer and NAND2, and two that each lack one kind).

### Timed paths

In the paths run of reports/paths.md (commit 11c60c7) every path edge is within its bound at the three corners. The worst are -11.45% at tt_025C_1v80 (f02, rising input, bound 15%), +7.95% at ff_100C_1v20 (f11, falling, bound 15%) and -9.75% at ss_125C_1v60 (f02, rising, bound 15%), with medians of +0.26%, -0.04% and -0.02%, and OpenSTA is faster than ngspice on 17, 22 and 22 of the 44 path edges. Of the 24 path edges judged at 10% at each corner, the worst are +5.96% at tt_025C_1v80 (f14, rising), -5.65% at ff_100C_1v20 (f07, rising) and -6.06% at ss_125C_1v60 (f07, rising).

The 15% bound is one figure for the class of path edges whose chain ends on a net of gate pins (10 of the 22 chains, cornersigma/spec.toml). Its measured reason is inv_8 A's rising capacitance at tt_025C_1v80, for which no one value holds a driver's delay within 10% over the receivers' own loads (Input pin capacitance, above). The paths run shows the same: OpenSTA gives buf_1 into four inv_8 A the same 704.9 ps whatever the inv_8 outputs carry, which is -11.45% against ngspice with open outputs (f02) and +9.87% with 300 fF on each (f11).

## Layout

    cornersigma/            package: kit, corners, arcs, csm, pincap, edges, kcl, grids, limits, liberty, build, variation, propagate, hitting, statistics
    cornersigma/spec.toml   figures of the specification that the build and the checks read (spread_3sigma, the paths bound)
    cornersigma/decks/      SPICE deck templates (jinja2)
    cornersigma/checks/     holdout, playback, mapping, paths, spread, sensitivity and first-order sample checks, on top of the flow: nothing in the flow imports them
    templates/              Liberty templates (jinja2)
    sta/                    Tcl for OpenSTA
    signoff/                cornersigma.toml, cornersigma.limits.toml, pending
    lib/                    committed Liberty samples, compared with the fresh build by signoff
    reports/                short committed reports
    tests/                  pytest; tests/cases (inputs we write), tests/faults (planted bugs)
    doc/                    design_review.rst
