Internal nodes as model states
==============================

The single-node current-source model holds every internal node of a cell at its DC value for
the present input and output. In a stack this is wrong during the edge. On o21ai_2 B1 with A1 = 1
and A2 = 0, a rising B1 at 0.5 fF and 16.7 ps pulls the output down while a_112_297#, which hangs
off the output through the A2 pfets, falls from 1.80 V to 1.24 V and then overshoots to 2.00 V
before the output's 80% point. We therefore add the internal nodes that move as states of the
model, one KCL equation each, chosen by measurement.

Node choice
-----------

For every arc-state (related pin and side state), output edge and corner, a transistor-level
transient of the kit's netlist runs at the smallest load of the table and at three slews: the
first, the middle and the last entry of index_1. Every internal node of the cell (a node of the
subcircuit that is not a port) is recorded. The swing of a node is its largest minus its smallest
voltage from the start of the run to the output's 80% point (0.8 VDD rising, 0.2 VDD falling),
and we keep the largest swing over the three slews.

A node whose swing is more than 0.2 VDD (of that corner's supply) at one corner and output edge is
a state of the arc-state at every corner and on both edges, so the node set of an arc-state is the
union over its edges and corners, in netlist order. An arc-state then has one model per corner,
each with the same states, and a node near the threshold cannot drop out of one corner's model
while the others keep it. There is no limit on the number of states. The set is written into
``build/arcs.json`` under ``node_sets`` for each side state, and every node's measured swing stays
under each corner and output edge. On the four CI cells the union changes no set: each arc-state
already had the same nodes at every corner and edge, and the nodes nearest the threshold stay out
(o21ai_2 A2's a_112_297# at 0.179 VDD, nand2_1 A's a_113_47# at 0.175 VDD and o21ai_2 B1 (A1 A2 =
01)'s a_29_47# at 0.172 VDD, their largest swings over the corners and edges of the release build
at commit 6964fde). ``--max-nodes N`` keeps the N largest swings, for comparison runs only.

The two output edges of an arc-state may choose different nodes. An arc-state gets one model per
distinct node set, so when both edges choose the same set they share a model and its tables.

Tables
------

The model of an arc-state with state nodes x (one or two) has these elements. The output's
elements keep the meaning of the single-node model.

.. list-table::
   :header-rows: 1

   * - element
     - measured by
     - axes
   * - I_o(Vi, Vo, x), current from the output into the cell
     - DC sweeps of each device group over its own axes (Group decks, below), nodes held by ideal
       sources
     - below, x from -0.25 VDD to 1.25 VDD
   * - I_x(Vi, Vo, x), current from each state node into the cell
     - the same sweeps, through a 0 V source in series with the node's holding source
     - the same
   * - capacitance matrix C_nm = dq_n/dV_m for n in (i, o, x) and m in (i, o, x)
     - V_m ramped up and down at VDD per 200 ps with every other node of the group held, half the
       difference of the up and down currents into n over the ramp rate, with gear integration
     - a coarser grid (below), one row per point of the held axes

The grids depend on the number of state nodes, because a second node multiplies every row count.
CI and the release build use the same grids (see Cost and CI for the sub-grid that was tried).

.. list-table::
   :header-rows: 1

   * - state nodes
     - current tables (Vi, Vo, x)
     - capacitance grid (Vi, Vo, x)
     - rows of the whole tables (DC and ramp)
   * - one
     - the single-node Vi and Vo axes (53 x 47), x at VDD/20 (31 points)
     - 15 x 15 x 13
     - 53 and 615
   * - two
     - 25 Vi points, the single-node Vo axis, x at VDD/40 (61 points each)
     - 9 x 15 x 13 x 13
     - 1,525 and 7,566

Along a state node the capacitance grid has the rail pairs and eighths of VDD between them. The
capacitances of a_112_297# change most between 0.25 and 0.75 VDD, where the A2 pfets between it and
the output turn on: at tt_025C_1v80, Vi = 0.5 VDD and Vo = 0.2 VDD, C_xx is 0.94 fF at 0.25 VDD
and 2.07 fF at 0.75 VDD, and dq_o/dx goes from 0.01 fF to 0.77 fF. The grids
were chosen by solving one model with one axis thinned (points taken out of the full tables) and
by new decks, against transistor-level transients of B1 (A1 A2 = 10, falling output) at
tt_025C_1v80:

.. list-table::
   :header-rows: 1

   * - tables
     - delay at 1.5 ns, 0.5 fF (ngspice 31.14 ps)
     - at 1.5 ns, 5 fF (108.49 ps)
     - transition at 1.5 ns, 0.5 fF (128.34 ps)
   * - capacitances along x at quarters of VDD (the first grid)
     - 29.04 ps (-2.10 ps)
     - 106.70 ps
     - 127.65 ps
   * - the same, current tables at every other Vi point
     - 29.04 ps
     - 106.70 ps
     - 127.67 ps
   * - the same, current tables at every other x point
     - 29.16 ps
     - 106.82 ps
     - 127.76 ps
   * - the same, capacitances without x = 0.25 and 0.75 VDD
     - 24.73 ps
     - 103.45 ps
     - 125.86 ps
   * - the same, capacitances without Vo = 0.1, 0.3, 0.7 and 0.9 VDD
     - 28.59 ps
     - 106.63 ps
     - 123.66 ps
   * - the same, capacitances without Vi = 0.1, 0.3, 0.7 and 0.9 VDD
     - 29.06 ps
     - 106.70 ps
     - 127.63 ps
   * - capacitances along x at eighths of VDD (the grid above)
     - 30.78 ps (-0.36 ps)
     - 108.03 ps
     - 129.24 ps
   * - sub-grid 1: 25 Vi and x at VDD/8 in the currents, capacitances 15 x 9 x 7
     - 25.52 ps (-5.62 ps)
     - 104.21 ps
     - 126.04 ps
   * - sub-grid 2: 25 Vi and x at VDD/10 in the currents, capacitances 11 x 15 x 13
     - 30.90 ps (-0.24 ps)
     - 108.17 ps
     - 129.39 ps

For a_112_297# the capacitances along the node and along Vo set the accuracy at small loads, and
the current tables' Vi and x axes could be thinned. They cannot for the nfet stack node a_29_47#
(below).

Two nodes need more. A1 (A2 = 0, B1 = 1, falling output) at tt_025C_1v80 against ngspice, by grid
of its two-node tables (all with x capacitances at eighths of VDD):

.. list-table::
   :header-rows: 1

   * - tables
     - delay at 1.5 ns, 0.5 fF (ngspice 47.55 ps)
     - transition (126.70 ps)
     - delay at 0.282 ns, 0.5 fF (66.75 ps)
     - transition (39.55 ps)
   * - currents with x at VDD/20, capacitances Vo at quarters of VDD
     - 45.16 ps (-2.38 ps)
     - 124.70 ps
     - 66.12 ps
     - 38.83 ps
   * - the same, currents at every other point of a_29_47#
     - 41.34 ps
     - 128.52 ps
     - 62.76 ps
     - 40.97 ps
   * - the same, capacitances without Vo = 0.5 VDD
     - 47.42 ps
     - 129.17 ps
     - 67.29 ps
     - 41.10 ps
   * - currents with x at VDD/40, capacitances Vo at tenths of VDD (full grid above)
     - 47.09 ps (-0.46 ps)
     - 127.39 ps
     - 66.46 ps
     - 39.81 ps

In the first grid the nfet stack node a_29_47# was read at VDD/20 (90 mV) steps, about a decade of
subthreshold current per step near the input's threshold, and at slow inputs the delay follows
those currents. With x at VDD/10 and capacitances at quarters of VDD along x (the first notes),
A1 missed by 1.49 of the bound on the kit's grids.

The diffusion capacitance of a node steps where its junctions change bias. The capacitance of
a_112_297# to itself drops from 3.62 fF at 1.78 V to 2.64 fF at 1.82 V, and the node is pushed to
2.0 V on falling-output edges. The capacitance axes of the output and the nodes therefore carry
points 0.03 VDD either side of 0 and VDD. Along those axes the capacitances are resampled four
times finer by a cubic spline on each run of points between the rail pairs and by straight lines
across each pair, and then read linearly, so nothing rings across the step. Along Vi they are
cubic.

We tried the simpler choices on o21ai_2 at tt_025C_1v80 (32 points per arc-state and edge,
against transistor-level transients). Linear interpolation between the capacitance points put
B1 (A1 A2 = 10) 2.9 ps off at 1.5 ns and 0.5 fF (1.45 of the bound), one cubic through the step
made A1 miss by 2.55 of the bound, and the split form gave 1.05 and 0.82. Moving the inner point
of each pair to 0.01 VDD, because a_112_297# rests at VDD in the middle of the gap, changed
nothing that helps (B1 1.07, A1 at ss_125C_1v60 from 0.75 to 1.13 of the bound in the holdout
below), so the pairs stay at 0.03 VDD.

The input's row of the matrix is kept with the model. With internal nodes held the input couples
to them as well as to the output, so its capacitance is C_ii less all its couplings. The Liberty
pin capacitances come from separate transistor-level runs that balance a driver's delay into the pins
against the delay through them (README, Input pin capacitance).

To hold an internal node by a source, the deck uses a copy of the kit's subcircuit with the state
nodes added to its ports. Its device lines and node names are the kit's, unchanged.

For one state node, C_oo is Co + CM and C_oi is -CM in the single-node notation, so the output
equation keeps its form. The matrix is not assumed symmetric, and both couplings (C_ox and C_xo)
are measured.

Group decks
-----------

With the input, the output and the state nodes held by ideal sources, the devices of an
arc-state fall into groups: two devices are in one group when they share a node that no source
holds, through any terminal. The currents and charges of a group depend only on the held nodes it
touches, so every table of the model is a sum of group tables, each over the swept voltages
(input, output and state nodes) of one group. ``cornersigma/groups.py`` finds the groups from the
kit's subcircuit and flags every group that touches three or more swept nodes. On o21ai_2 A1 with
both nodes held every device is its own group:

.. list-table::
   :header-rows: 1

   * - devices
     - axes
   * - X0, X6 (pfets gated by A2 between Y and a_112_297#)
     - Vo, a_112_297#
   * - X3, X8 (pfets gated by A1 between a_112_297# and VPWR)
     - Vi, a_112_297#
   * - X2, X7 (pfets gated by B1)
     - Vo
   * - X9, X11 (nfets gated by B1 between Y and a_29_47#)
     - Vo, a_29_47#
   * - X5, X10 (nfets gated by A1)
     - Vi, a_29_47#
   * - X1, X4 (nfets gated by A2)
     - a_29_47#

The groups of one axis set form a part, a subcircuit of the kit's own device lines with the held
nodes it touches as ports. Each part is instanced in the deck on sources of its own and measured
over its axes only: nested DC sweeps of its last two axes other than the input, on the VDD/40
lattice that every table axis lies on, with the input and any further axis held at each of its
table points in turn, and one ramp row for every capacitance point of its other axes. A part with
three axes (nand3b_4 B with both stack nodes held has four such nfets) is measured the same way
as a volume. The parser keeps each part's tables over its own axes, and the solver sums the parts
at every step (Solving on parts, below). For one or two nodes it also adds each part into full
tables over every axis, broadcast over the axes the part does not touch, because the variation fit
works on those entries. For three or more nodes it builds no full tables.

.. list-table::
   :header-rows: 1

   * - arc-state
     - parts
     - DC rows
     - ramp rows
     - whole-cell rows (DC and ramp)
   * - A1 (A2 = 0, B1 = 1), two nodes
     - 6
     - 54
     - 102
     - 4 and 4
   * - A2 (A1 = 0, B1 = 1), one node
     - 5
     - 109
     - 88
     - 2 and 3
   * - B1 (A1 A2 = 10), one node
     - 3
     - 55
     - 59
     - 2 and 3

The same deck holds the whole cell on its own sources and runs a fixed list of rows off the
planes: for each state node a nested DC sweep of the output and that node with the input at a
quarter and at half of its axis and the other node at a third of its axis, and one ramp of every
axis with the others at the middle of their capacitance axes. The parse stops when the summed
tables miss one of those rows by more than 2e-6 of the row's peak current or 2.5% of the row's
largest capacitance. On the CI build of o21ai_2 at the three corners the worst misses of a correct
deck were 2.7e-7 (B1, tt_025C_1v80) and 0.84% (A1, ff_100C_1v20), and leaving any one part out of
the sum missed by at least 3.3e-5 (A1's part of X1 and X4 at ff_100C_1v20, whose devices are off) and
26%, so every left-out part fails the self-test on both counts. The worst miss of every model is
kept in its tables (``selftest_current`` and ``selftest_capacitance``) and in reports/cost.md.

The ramp rows of every deck, single-node ones included, run with gear integration at ngspice's
own steps (``tran 1p STOP 0 STOP``, ``.option method=gear``) at the same rate (VDD per 200 ps)
and tolerances as the 0.2 ps trapezoidal ramps before them. The table below compares the tables of
the release build at commit 9d8a47a (every row of the full tables swept, 0.2 ps trapezoidal ramps)
with those of the clean-clone CI build at commit 933f8c2 (group decks, gear ramps), both solved by
the solver of commit 933f8c2 at every point of the cell_rise grid on both edges (run of
2026-12-21, a comparison script kept outside the repository that loads both sets of tables with
``StateModel.from_tables`` or ``CsmModel.from_tables`` and solves them with
``build.solve_points``). For inv_8 only the ramps changed, so its current tables are equal; for A1
and A2 both the group decks and the gear ramps changed. The largest capacitance entry of A1 at
tt_025C_1v80 is 4.0 fF.

============  ==============  =========  ==============  ===============  ==========  ===============
corner        model           points     current (A)     capacitance      delay (ps)  transition (ps)
                                                         (fF)
============  ==============  =========  ==============  ===============  ==========  ===============
tt_025C_1v80  inv_8 A         216        0               0.242            0.011       0.009
tt_025C_1v80  o21ai_2 A1      156        5.07e-10        0.051            0.064       0.192
tt_025C_1v80  o21ai_2 A2      156        4.20e-10        0.041            0.063       0.144
ff_100C_1v20  inv_8 A         168        0               0.237            0.075       0.063
ff_100C_1v20  o21ai_2 A1      121        1.42e-10        0.043            0.182       0.108
ff_100C_1v20  o21ai_2 A2      121        1.23e-10        0.117            0.143       0.146
ss_125C_1v60  inv_8 A         304        0               0.227            0.032       0.022
ss_125C_1v60  o21ai_2 A1      240        2.36e-10        0.035            0.097       0.113
ss_125C_1v60  o21ai_2 A2      240        2.36e-10        0.115            0.107       0.253
============  ==============  =========  ==============  ===============  ==========  ===============

Each figure is the largest absolute change over the table (current and capacitance) or over the
points and both edges (delay and transition). The probe quoted in the issue saw no capacitance
move by more than 0.04 fF; inv_8's Co + CM moved by up to 0.24 fF against about 6 fF there (rms
0.016 fF to 0.023 fF over the table), at Vi = 2.7 V and Vo = 0.63 V at tt_025C_1v80 and at Vo = 0
at the other two corners, and its delays by at most 0.075 ps.

Solver
------

With S the vector of states (Vo, then the state nodes) and CL the load on Vo,

    (M(V) + diag(CL, 0, ...)) dS/dt = -I(Vi, S) - C_Si(V) dVi/dt

where M holds C_nm for n and m in S, and C_Si the couplings to the input. The step is the
trapezoidal rule with the capacitances at the step's midpoint, as in the single-node solver, and
Newton iterations on S at the end of the step with the Jacobian M + diag(CL, 0, ...) +
(dt / 2) dI/dS, solved as a small dense system per table point. Without the load in the Jacobian
each Newton step at 139 fF would be about 30 times too large. The stopping rules are the single-node ones: all points of a
table at once, the output past its 80% point and settled within 1% of its rail, a step count
limit that is an error, and an error naming the node and time when any state leaves its table.

The current tables are interpolated by tensor-product cubic splines in all axes, built one axis at
a time, and the capacitance tables the same way on their coarser grid.

Side states and Liberty
-----------------------

B1 of o21ai_2 has three sensitizing side states (A1 A2 = 10, 01, 11), and A1 and A2 one each. Each
side state is its own arc-state with its own node choice and model. The Liberty writer already
writes one conditional group per side state with ``when`` and ``sdf_cond`` and a default group
holding, at each table point, the slowest side state's delay and that state's transition.

Measured accuracy
-----------------

The release build (`make release` on a clean clone of commit 65b7c09, every arc of inv_8 and
o21ai_2 on the grids above and the refined index grids of cornersigma/grids.toml) passed the
holdout at every corner: every entry of every timing group and the middle of every grid interval,
against transistor-level transients (reports/holdout.md). Worst ratio to the bound of 5% or 2 ps
per arc class of o21ai_2:

.. list-table::
   :header-rows: 1

   * - corner
     - output
     - values
     - at grid entries
     - between entries, and where
   * - tt_025C_1v80
     - fall
     - 3,456
     - 0.20 (B1 fall_transition +0.61 ps at 0.467 ns, 0.5 fF)
     - 0.55 (A2 cell_fall -1.10 ps, -4.52%, at 1.29 ns, 1.77 fF)
   * - tt_025C_1v80
     - rise
     - 3,456
     - 0.37 (A2 rise_transition +0.85 ps at 0.088 ns, 0.5 fF)
     - 0.52 (A2 rise_transition +1.26 ps at 0.070 ns, 0.89 fF)
   * - ff_100C_1v20
     - fall
     - 2,652
     - 0.29 (B1 fall_transition +0.59 ps at 0.123 ns, 0.5 fF)
     - 0.47 (B1 with !A1&A2, fall_transition +0.95 ps at 0.038 ns, 0.91 fF)
   * - ff_100C_1v20
     - rise
     - 2,652
     - 0.44 (A2 rise_transition +1.62 ps at 0.123 ns, 0.5 fF)
     - 0.63 (A2 rise_transition +2.64 ps at 0.162 ns, 0.91 fF)
   * - ss_125C_1v60
     - fall
     - 5,400
     - 0.31 (B1 fall_transition +0.62 ps at 0.152 ns, 0.5 fF)
     - 0.50 (B1 fall_transition +1.47 ps at 0.115 ns, 5.13 fF)
   * - ss_125C_1v60
     - rise
     - 5,400
     - 0.39 (A2 rise_transition +1.28 ps at 0.152 ns, 0.5 fF)
     - 0.74 (A2 rise_transition +2.40 ps at 0.115 ns, 0.74 fF)

Before those grids, on the kit's index grids (`make merge CELLS="inv_8 o21ai_2"
CORNERS_FLAGS=--kit-grids` in a copy of the project whose cornersigma/ equals commit 0e6d082, the
tables parsed by the code just before it, then `python -m cornersigma holdout`), the model with
quarters of VDD along the nodes and the single-node models (built the same way with
`NODES_FLAGS="--max-nodes 0"`) compared as follows at the grid entries, 588 values per corner and
output edge:

.. list-table::
   :header-rows: 1

   * - corner
     - output
     - with the state nodes, worst ratio
     - where
     - single-node models, worst ratio
     - where
   * - tt_025C_1v80
     - fall
     - 1.49 (8 values over: A1 and B1 with A1 = 1, A2 = 0)
     - A1 fall_transition +2.99 ps (+7.6%) at 0.282 ns, 0.5 fF
     - 4.35, and A2 leaves its table at 1 point
     - B1 (A1 = 1, A2 = 0) cell_fall +8.70 ps (+27.9%) at 1.5 ns, 0.5 fF
   * - tt_025C_1v80
     - rise
     - 0.60
     - A1 cell_rise +4.70 ps (+3.0%) at 0.282 ns, 0.5 fF
     - 1.97
     - A1 rise_transition +10.1 ps (+9.9%) at 0.651 ns, 0.5 fF
   * - ff_100C_1v20
     - fall
     - 0.86
     - A1 fall_transition +3.25 ps (+4.3%) at 0.651 ns, 0.5 fF
     - 6.78, and A2 leaves its table at 1 point
     - A2 fall_transition +24.0 ps (+33.9%) at 0.651 ns, 0.5 fF
   * - ff_100C_1v20
     - rise
     - 0.33
     - A2 rise_transition +1.20 ps (+1.7%) at 0.123 ns, 0.5 fF
     - 2.75
     - A1 rise_transition +18.0 ps (+13.7%) at 0.651 ns, 0.5 fF
   * - ss_125C_1v60
     - fall
     - 0.92
     - B1 cell_fall -6.67 ps (-4.6%) at 5 ns, 0.5 fF
     - 4.43, and A2 leaves its table at 2 points
     - A2 fall_transition +15.7 ps (+22.1%) at 0.630 ns, 0.5 fF
   * - ss_125C_1v60
     - rise
     - 0.51
     - A1 cell_rise -2.23 ps (-2.5%) at 0.01 ns, 0.5 fF
     - 2.91
     - A1 rise_transition +16.5 ps (+14.6%) at 0.630 ns, 0.5 fF

The nodes chosen were the same at all three corners: A1 (A2 = 0, B1 = 1) keeps a_29_47# and
a_112_297# on both edges, A2 (A1 = 0, B1 = 1) keeps a_29_47#, B1 with A1 = 1, A2 = 0 keeps
a_112_297#, and B1 with A1 = 0, A2 = 1 or A1 = A2 = 1 keeps none; the release build chose the same.
The misses of that first build were at the smallest loads at tt_025C_1v80, on A1's two-node model
and on B1 (A1 = 1, A2 = 0) at the slowest input (2.10 ps against a 2 ps bound); the finer grids
above (Grids) took them back within the bound.

buf_1 and nand2_1
-----------------

buf_1 is two inverters, and its stage node a_27_47# swings nearly rail to rail, so the node choice
keeps it as the state of the A arc on both edges and at every corner. The groups are the two
stages: the input inverter over (Vi, a_27_47#) and the output inverter over (a_27_47#, Vo). The
node is driven through the output inverter's gate capacitance and a full inverter, which the
solver handles as any other state. nand2_1's B arc (A = 1) keeps its nfet stack node a_113_47#,
and its A arc (B = 1) has no node over the limit. The swings below are the largest over the node
step's input slews at the smallest load (for buf_1 at tt_025C_1v80, at the fastest slew), from the
node step of the build of this landing:

============  ====================  ==================  ==================
corner        arc-state             output rise (VDD)   output fall (VDD)
============  ====================  ==================  ==================
tt_025C_1v80  buf_1 A, a_27_47#     1.12                0.94
ff_100C_1v20  buf_1 A, a_27_47#     1.17                1.03
ss_125C_1v60  buf_1 A, a_27_47#     1.15                1.01
tt_025C_1v80  nand2_1 B, a_113_47#  0.60                0.87
ff_100C_1v20  nand2_1 B, a_113_47#  0.56                0.97
ss_125C_1v60  nand2_1 B, a_113_47#  0.59                0.93
tt_025C_1v80  nand2_1 A, a_113_47#  0.07                0.17
ff_100C_1v20  nand2_1 A, a_113_47#  0.08                0.16
ss_125C_1v60  nand2_1 A, a_113_47#  0.09                0.18
============  ====================  ==================  ==================

The stage node's swing falls with the input slew (on a falling output at tt_025C_1v80, 0.94, 0.80
and 0.60 VDD at 0.01, 0.12 and 1.5 ns), and tests/test_nodes.py checks the swing at 0.12 ns
against ngspice's .measure on both edges. The grids of both cells were refined at the three
corners (``make refine-grid CELLS="buf_1 nand2_1" JOBS=3``, 3,186 s on three cores). At
tt_025C_1v80 the model decks, each run alone on one core with ``cornersigma.timing.time_deck``,
took 16.7 s (buf_1 A, one node), 12.5 s (nand2_1 A, single-node) and 16.9 s (nand2_1 B, one
node). The lib step's solves of both edges took 36 s, 18 s and 61 s of CPU at that corner and up to
113 s, 61 s and 223 s at ss_125C_1v60. The holdout
of the build of this landing on the fixed sample of points (``make holdout HOLDOUT_FLAGS="--sample
o21ai_2 buf_1 nand2_1"``) passed every arc class:

============  =========  ==========  ====================  ==========  ====================
corner        cell       fall worst  at (ns, pF)           rise worst  at (ns, pF)
============  =========  ==========  ====================  ==========  ====================
tt_025C_1v80  buf_1      -1.09%      1.288, 0.00088        -1.94%      1.288, 0.00088
ff_100C_1v20  buf_1      -0.89%      0.0165, 0.00090       -0.78%      1.288, 0.00090
ss_125C_1v60  buf_1      -1.20%      4.194, 0.00097        -1.84%      4.194, 0.00097
tt_025C_1v80  nand2_1    -7.45%      1.288, 0.00070        -0.90%      1.288, 0.00070
ff_100C_1v20  nand2_1    -1.42%      1.288, 0.00093        -1.53%      1.288, 0.00093
ss_125C_1v60  nand2_1    -2.53%      4.597, 0.00062        +0.53%      0.1515, 0.0005
============  =========  ==========  ====================  ==========  ====================

The bound is 5% or 2 ps, whichever is larger. nand2_1's -7.45% at tt_025C_1v80 is -0.984 ps on a
13 ps cell_fall, inside the 2 ps. buf_1's worst in picoseconds is -4.53 ps (-1.84%) on cell_rise at
ss_125C_1v60. The playback judged nand2_1 A and passed; buf_1 A and nand2_1 B have a node and are
not played back (row ``brief:check:playback_nodes``).

Cost and CI
-----------

reports/cost.md gives the deck and solve times of one single-node, one one-node and one two-node
arc-state at tt_025C_1v80, each deck run alone on one core, with the decks of commit 9d8a47a (every
row of the full tables swept, 0.2 ps trapezoidal ramps) beside today's group decks and a direct
ngspice characterisation of the same table points. In that run (``python -m cornersigma cost --before
<release build of 9d8a47a> --before-commit 9d8a47a --core 6``, code of commit eca82ee, recorded as
f01a8ca-dirty because the tree had moved on to f01a8ca with edits to this file when the run ended)
A1's group deck took 43.4 s and its old deck 4,633 s. Before the group decks a two-node deck (A1) took
4,299 s to 4,602 s a corner on eight shared cores, and CI could only build A2 and B1.

``make refine-grid`` solves every arc-state at several hundred points a round, in chunks of nearby
slews and loads across a process pool. At commit 9d8a47a the refinement of o21ai_2 (``python -m
cornersigma refine-grid -j 6`` after ``make tables CORNERS_FLAGS=--kit-grids PINS= CELLS=o21ai_2``)
took 3,085 s on six workers with a peak of 5.21 GiB summed over the process tree, sampled every
0.5 s. Each worker keeps every model it loads, and a fresh process that has loaded one two-node
model holds 0.92 GB (9.2 s to load), so the pool serves one corner at a time and closes after it.

A2 leaves its table at some points with the single-node model, so the single-node build of the
refined grids stops with that error; the comparison with single-node models is the one on the
kit's grids above.

The lib step runs one job per arc-state and output edge, the models with the most nodes and points
first, and prints each job's CPU time. The state solver keeps the current and capacitance tables at
the input's first and last values as splines over the states alone (the same sums in another
order), because most steps of a table solve have the input standing at a rail. Both changes left
every written Liberty file of the CI build byte for byte the same, and the nldm tables moved by at
most 2.7e-15 ns. On two cores the lib step of the CI build took 1,625 s before them and 763 s and
566 s after them, in CI runs on a busy machine (clean clones of commits 933f8c2, dcf349c and
f01a8ca). The two-node solves of A1 at ss_125C_1v60 remain the longest jobs (228 s and 166 s of CPU
for the two input edges at commit dcf349c).

The plan asked for the stack-node tables on a sub-grid in CI. Two were tried before the group
decks. The second held B1 (A1 A2 = 10) within 0.3 ps at tt_025C_1v80, but A2 missed the holdout by
up to 6.0 ps (-14.6%) at 0.467 ns and 0.5 fF at tt_025C_1v80 (`.ci/run` on a clean clone of commit
3f3662d, two cores), and the sub-grid's ramp rows were only 18% fewer than the full grid's. With
group decks CI builds every arc-state of o21ai_2 on the full grids at the three corners and judges
the holdout of o21ai_2, buf_1 and nand2_1 on a fixed sample of points (`HOLDOUT_FLAGS="--sample
o21ai_2 buf_1 nand2_1"`, the grid entries
at the first, third, two-thirds and last index of each axis and the middles of the first and last
intervals). ``make release`` judges every point.

Solving on parts
----------------

A node model is solved on its parts. Each part's currents are one cubic tensor-product spline over
the part's own axes, and its capacitances are cubic along Vi and read linearly along the output and
the nodes after the piecewise resampling of the full-table model. The splines are turned into one
polynomial per grid cell, and at each step the solver finds every point's cell once, evaluates each
part's polynomials (currents with their slopes in one pass) and adds them into the currents, the
conductance matrix and the capacitance matrix of the states. A part that does not touch an axis
adds nothing to that axis' column. The interpolating spline and the resampling are linear in the
table values, and a part is constant along the axes it does not touch, so the sum of the part
splines is the spline of the summed table, and the two solutions agree to rounding
(``python -m cornersigma compare-solves``, reports/cost.md). No spline has more axes than its
part, which is what lets a model carry three or more states. Both output edges of an arc-state
are solved in one run of the solver, because the solve's cost is mostly per step and the step count
is set by the slowest point of the table.
