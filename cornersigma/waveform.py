import numpy as np


class WaveformError(RuntimeError):
    pass


def driver_times(driver, slew):
    """Times (s) at the driver waveform's normalized voltages for one slew (ns)."""
    slews = np.asarray(driver["slews"], dtype=float)
    times = np.asarray(driver["times"], dtype=float)

    # np.interp gives no error on a table like this, only a wrong edge
    shape = (len(slews), len(driver["voltages"]))
    if slews.size == 0 or times.shape != shape:
        raise WaveformError(f"driver waveform times have shape {times.shape}, expected {shape}")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(times, axis=1) <= 0):
        raise WaveformError("driver waveform slews or times do not increase")

    if not slews[0] <= slew <= slews[-1]:
        raise WaveformError(f"slew {slew} ns lies outside the driver waveform's {slews[0]} to {slews[-1]} ns")
    column = [np.interp(slew, slews, times[:, k]) for k in range(times.shape[1])]
    return np.asarray(column) * 1e-9


def input_edge(driver, slew, vdd, rising, start):
    """Breakpoints (t, v) of the input edge, starting at `start` seconds."""
    times = start + driver_times(driver, slew)
    levels = np.asarray(driver["voltages"]) * vdd
    if not rising:
        levels = vdd - levels
    return np.concatenate([[0.0], times]), np.concatenate([[levels[0]], levels])


def pwl_text(times, values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))


def crossings(time, trace, level):
    """Every time the trace passes `level`, interpolated linearly inside its step."""
    above = trace >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = trace[index], trace[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def last_crossing(time, trace, level, what="trace"):
    found = crossings(time, trace, level)
    if found.size == 0:
        raise WaveformError(f"{what} never crosses {level:.4g} V")
    return found[-1]


def measure_edge(time, vin, vout, vdd, thresholds, input_rising, output_rising, derate):
    """Delay and transition (s) of one edge by the library's thresholds."""
    edge_in = "rise" if input_rising else "fall"
    edge_out = "rise" if output_rising else "fall"
    t_in = last_crossing(time, vin, vdd * thresholds[f"input_threshold_pct_{edge_in}"] / 100, "input")
    t_out = last_crossing(time, vout, vdd * thresholds[f"output_threshold_pct_{edge_out}"] / 100, "output")
    lower = last_crossing(time, vout, vdd * thresholds[f"slew_lower_threshold_pct_{edge_out}"] / 100, "output")
    upper = last_crossing(time, vout, vdd * thresholds[f"slew_upper_threshold_pct_{edge_out}"] / 100, "output")
    return t_out - t_in, abs(upper - lower) / derate
