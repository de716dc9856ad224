from . import csm
from .waveform import input_edge, pwl_text


def settle_time(slew_ns, load_pf, vdd):
    # Generous on purpose: the deck must not depend on the model under test, and a
    # waveform that has not crossed its thresholds by then fails the measurement.
    return 200e-12 + 4 * slew_ns * 1e-9 / 0.6 + 20e-9 * load_pf * (1.8 / vdd) ** 2


def edge_context(corner, cell, kit_name, state, input_rising, output_rising, points, purpose, prefix="edge"):
    """Template context of a deck of transistor-level edges at (slew ns, load pF, kind) points,
    each run until the input has finished and the output is 90% of the way."""
    vdd = corner["vdd"]
    driver = corner["header_fields"]["driver_waveform"]
    edges = []
    for k, (slew, load, _) in enumerate(points):
        times, values = input_edge(driver, slew, vdd, input_rising, csm.EDGE_START)
        edges.append({"pwl": pwl_text(times, values), "load": load * 1e-12,
                      "step": max(0.1e-12, min(2e-12, slew * 1e-9 / 100)),
                      "stop": times[-1] + settle_time(slew, load, vdd), "file": f"{prefix}_{k:03d}.txt"})
    context = csm.common_context(corner, cell, kit_name, state["pin"], state["side"])
    finished = f"u(v(in) - {0.99 * vdd:.6g})" if input_rising else f"u({0.01 * vdd:.6g} - v(in))"
    passed = f"u(v(out) - {0.9 * vdd:.6g})" if output_rising else f"u({0.1 * vdd:.6g} - v(out))"
    context.update(purpose=purpose, edges=edges, done=f"{finished} * {passed}")
    return context
