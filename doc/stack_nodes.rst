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

A node whose swing is more than 0.2 VDD is a state. States are ordered by swing, largest first,
and at most two are kept. Swings within 0.01 VDD of the largest of their group count as equal and
keep netlist order, because two nodes of one stack can swing alike to within the simulator's
tolerance (a22oi_1 had two nodes 36 uV apart). If a third node also swings by more than 0.2 VDD, the arc-state and
edge are modelled with the first two and stand in ``signoff/pending`` with their measured holdout
error. The choice is written into ``build/arcs.json`` under the side state, per corner and output
edge, with every node's measured swing.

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
     - DC sweeps, one 2-D sweep of (Vo, x) per row of the other axes, nodes held by ideal sources
     - below, x from -0.25 VDD to 1.25 VDD
   * - I_x(Vi, Vo, x), current from each state node into the cell
     - the same sweeps, through a 0 V source in series with the node's holding source
     - the same
   * - capacitance matrix C_nm = dq_n/dV_m for n in (i, o, x) and m in (i, o, x)
     - V_m ramped up and down at VDD per 200 ps with every other node held, half the difference of
       the up and down currents into n over the ramp rate
     - a coarser grid (below), one row per point of the held axes

The grids depend on the number of state nodes, because a second node multiplies every row count.

.. list-table::
   :header-rows: 1

   * - state nodes
     - current tables (Vi, Vo, x)
     - capacitance grid (Vi, Vo, x)
     - DC rows and ramp rows
   * - one
     - the single-node Vi and Vo axes, x at VDD/20 (31 points)
     - 15 x 15 x 9
     - 53 and 495
   * - two
     - 25 Vi points, the single-node Vo axis, x at VDD/10 (16 points each)
     - 9 x 9 x 7 x 7
     - 400 and 2,016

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
made A1 miss by 2.55 of the bound, and the split form gave 0.96 and 0.82.

The input's row of the matrix is kept with the model. With internal nodes held the input couples
to them as well as to the output, so its capacitance is C_ii less all its couplings. The Liberty
pin capacitances still come from the transistor-level charge over swing.

To hold an internal node by a source, the deck uses a copy of the kit's subcircuit with the state
nodes added to its ports. Its device lines and node names are the kit's, unchanged.

For one state node, C_oo is Co + CM and C_oi is -CM in the single-node notation, so the output
equation keeps its form. The matrix is not assumed symmetric, and both couplings (C_ox and C_xo)
are measured.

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

Cost and CI
-----------

The nominal inv_8 deck takes about 85 s on one core, almost all of it in 101 ramp rows at a
0.2 ps step. A one-node arc-state adds 31 DC rows of about 0.4 s and about 400 ramp rows on the
coarse grid, so we expect a few minutes per arc-state, edge set and corner. o21ai_2 has five
arc-states, which is about 15 to 30 such decks over three corners. The first build measures the
deck times and the holdout error with and without the state nodes, and the CI sample is then
fixed from those times: o21ai_2 joins the CI cells, its holdout in CI runs on a fixed sample of
table points (the grid corners, the centre and the last interval of each axis), and ``make
release`` runs every point.
