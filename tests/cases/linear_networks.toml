# Linear networks for the state-model parser and solver tests, in SI units.
#
# Every DC current flows from its node into the cell and is linear in the voltages. The
# capacitance matrix holds dq_n/dV_m, rows n and columns m in the order the section names.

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
