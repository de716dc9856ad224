# Linear networks for the state-model parser and solver tests, in SI units.
#
# Every DC current flows from its node into the cell and is linear in the voltages. The
# capacitance matrix holds dq_n/dV_m, rows n and columns m in the order the section names.

# Two state nodes behind a_29_47# and a_112_297#, written out as ngspice output for
# csm.parse_csm_nodes. Rows and columns are (Vi, Vo, x1, x2). The DC columns are the offset (A)
# and then the conductance to each voltage (S). Every capacitance entry is scaled by
# 1 + capacitance_slope . V, so that each entry also moves with each voltage.
[parse]
vdd = 1.8
nodes = ["a_29_47#", "a_112_297#"]
dc = [
    [2.0e-9, 1.0e-8, -3.0e-9, 4.0e-9, -5.0e-9],
    [1.0e-5, -1.1e-3, 1.7e-3, -0.3e-3, -0.2e-3],
    [-2.0e-5, -0.15e-3, -0.45e-3, 0.85e-3, -0.25e-3],
    [3.0e-5, -0.05e-3, -0.35e-3, -0.55e-3, 0.95e-3],
]
capacitance = [
    [4.1e-15, -1.3e-15, -0.7e-15, -0.4e-15],
    [-1.9e-15, 6.2e-15, -1.1e-15, -0.9e-15],
    [-0.6e-15, -1.7e-15, 3.3e-15, -0.8e-15],
    [-0.3e-15, -1.2e-15, -1.5e-15, 2.7e-15],
]
capacitance_slope = [0.04, -0.07, 0.10, 0.02]

# Ladders for kcl.solve_states. Rows are the states (Vo, then the nodes) and columns are
# (Vi, Vo, x...). Each conductance row sums to zero, so every state settles at the input. The
# input couples to every state and the matrix is unsymmetric, in its conductances as well.
[ladder_one]
conductance = [
    [-1.0e-3, 1.5e-3, -0.5e-3],
    [-0.2e-3, -0.7e-3, 0.9e-3],
]
capacitance = [
    [-3.0e-15, 9.0e-15, -4.0e-15],
    [-2.0e-15, -1.0e-15, 6.0e-15],
]
load = 3.0e-15
transition = 30e-12

[ladder_two]
conductance = [
    [-1.2e-3, 2.0e-3, -0.5e-3, -0.3e-3],
    [-0.1e-3, -0.6e-3, 0.95e-3, -0.25e-3],
    [-0.15e-3, -0.35e-3, -0.4e-3, 0.9e-3],
]
capacitance = [
    [-3.0e-15, 11.0e-15, -2.5e-15, -1.5e-15],
    [-1.2e-15, -0.8e-15, 7.0e-15, -2.0e-15],
    [-0.6e-15, -0.4e-15, -1.1e-15, 5.0e-15],
]
load = 2.0e-15
transition = 30e-12
