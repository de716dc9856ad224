import numpy as np
import pytest

from cornersigma.waveform import WaveformError, driver_times, input_edge, measure_edge

# Driver rows (ns) differ everywhere and are not scaled copies of each other. The levels are
# lopsided so that a falling edge is not just the rising one reversed.
DRIVER = {
    "slews": [0.1, 0.5, 1.5],
    "voltages": [0.0, 0.2, 0.7, 1.0],
    "times": [[0.01, 0.04, 0.09, 0.15],
              [0.02, 0.25, 0.50, 0.80],
              [0.05, 0.50, 1.60, 2.00]],
}


def garbled(**changes):
    driver = {key: [list(row) if isinstance(row, list) else row for row in value]
              for key, value in DRIVER.items()}
    driver.update(changes)
    return driver


# Driver lookup

def test_driver_times_between_the_first_rows():
    # 0.3 ns is halfway from 0.1 to 0.5 ns
    expected = [0.015, 0.145, 0.295, 0.475]
    assert driver_times(DRIVER, 0.3) == pytest.approx(np.array(expected) * 1e-9, rel=1e-12)


def test_driver_times_in_the_last_interval():
    # 1.2 ns is 0.7 of the way from 0.5 to 1.5 ns
    expected = [0.02 + 0.7 * 0.03, 0.25 + 0.7 * 0.25, 0.50 + 0.7 * 1.10, 0.80 + 0.7 * 1.20]
    assert expected == pytest.approx([0.041, 0.425, 1.27, 1.64], rel=1e-12)
    assert driver_times(DRIVER, 1.2) == pytest.approx(np.array(expected) * 1e-9, rel=1e-12)


def test_driver_times_on_the_end_rows():
    assert driver_times(DRIVER, 0.1) == pytest.approx(np.array(DRIVER["times"][0]) * 1e-9, rel=1e-12)
    assert driver_times(DRIVER, 1.5) == pytest.approx(np.array(DRIVER["times"][-1]) * 1e-9, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0999, 1.5001, 0.01, 3.0])
def test_driver_slew_off_the_table_fails(slew):
    with pytest.raises(WaveformError, match="outside"):
        driver_times(DRIVER, slew)


@pytest.mark.parametrize("driver", [
    garbled(times=[row[:-1] for row in DRIVER["times"]]),
    garbled(times=DRIVER["times"][:-1]),
    garbled(slews=[0.1, 1.5, 0.5]),
    garbled(times=[[0.01, 0.04, 0.09, 0.15], [0.02, 0.50, 0.25, 0.80], [0.05, 0.50, 1.60, 2.00]]),
    garbled(slews=[]),
], ids=["short_rows", "missing_row", "unsorted_slews", "time_runs_backwards", "no_slews"])
def test_garbled_driver_fails(driver):
    with pytest.raises(WaveformError):
        driver_times(driver, 0.3)


def test_rising_input_edge():
    times, values = input_edge(DRIVER, 1.2, 1.8, True, 20e-12)
    assert times == pytest.approx([0.0, 61e-12, 445e-12, 1290e-12, 1660e-12], rel=1e-12)
    assert values == pytest.approx([0.0, 0.0, 0.36, 1.26, 1.8], rel=1e-12)


def test_falling_input_edge():
    times, values = input_edge(DRIVER, 0.3, 1.8, False, 20e-12)
    assert times == pytest.approx([0.0, 35e-12, 165e-12, 315e-12, 495e-12], rel=1e-12)
    assert values == pytest.approx([1.8, 1.8, 1.44, 0.54, 0.0], rel=1e-12)


# Edge measurement
#
# Thresholds differ by edge, so reading the other edge's number moves the result. All
# times below are in ps.
#
#   input rise  0 -> VDD over 10..30, 40% at 18 (60% would be 22)
#   input fall  VDD -> 0 over 10..40, 60% at 22 (40% would be 28)
#   output rise 0 -> VDD over 40..90, 60% at 70, 20/80% at 50/80 (40% at 60, 30/70% at 55/75)
#   output fall VDD -> 0 over 40..80, 40% at 64, 70/30% at 52/68 (60% at 56, 80/20% at 48/72)

THRESHOLDS = {
    "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 60.0,
    "output_threshold_pct_rise": 60.0, "output_threshold_pct_fall": 40.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
}
VDD = 1.8
TIME = np.linspace(0.0, 200e-12, 801)


def trace(breakpoints):
    """A piecewise-linear trace through (ps, fraction of VDD) breakpoints."""
    times, levels = zip(*breakpoints)
    return np.interp(TIME, np.array(times) * 1e-12, np.array(levels) * VDD)


RAMPS = {
    ("input", True): trace([(0, 0), (10, 0), (30, 1), (200, 1)]),
    ("input", False): trace([(0, 1), (10, 1), (40, 0), (200, 0)]),
    ("output", True): trace([(0, 0), (40, 0), (90, 1), (200, 1)]),
    ("output", False): trace([(0, 1), (40, 1), (80, 0), (200, 0)]),
}


@pytest.mark.parametrize("input_rising, output_rising, delay, transition", [
    (True, True, 70 - 18, 80 - 50),
    (True, False, 64 - 18, 68 - 52),
    (False, True, 70 - 22, 80 - 50),
    (False, False, 64 - 22, 68 - 52),
], ids=["rise_rise", "rise_fall", "fall_rise", "fall_fall"])
def test_edge_by_its_own_thresholds(input_rising, output_rising, delay, transition):
    measured = measure_edge(TIME, RAMPS["input", input_rising], RAMPS["output", output_rising], VDD,
                            THRESHOLDS, input_rising, output_rising, 1.0)
    assert measured == pytest.approx((delay * 1e-12, transition * 1e-12), rel=1e-9)


def test_transition_is_divided_by_the_derate():
    _, transition = measure_edge(TIME, RAMPS["input", True], RAMPS["output", True], VDD,
                                 THRESHOLDS, True, True, 0.6)
    assert transition == pytest.approx(30e-12 / 0.6, rel=1e-9)


def test_output_that_bounces_is_measured_on_its_last_crossing():
    # Up to 0.7 VDD, back to 0.1 VDD at 60 ps, then 0.1 -> 1 over 60..105. The last
    # crossings are 60% at 85, 20% at 65 and 80% at 95 (the first 60% was at 48.6).
    vout = trace([(0, 0), (40, 0), (50, 0.7), (60, 0.1), (105, 1), (200, 1)])
    measured = measure_edge(TIME, RAMPS["input", True], vout, VDD, THRESHOLDS, True, True, 1.0)
    assert measured == pytest.approx(((85 - 18) * 1e-12, (95 - 65) * 1e-12), rel=1e-9)


def test_input_that_bounces_is_measured_on_its_last_crossing():
    # Falls past 60% to 0.5 VDD at 15 ps, recovers to 0.9 VDD at 20, then 0.9 -> 0 over 20..38,
    # so 60% is last crossed at 26 ps
    vin = trace([(0, 1), (10, 1), (15, 0.5), (20, 0.9), (38, 0), (200, 0)])
    delay, _ = measure_edge(TIME, vin, RAMPS["output", True], VDD, THRESHOLDS, False, True, 1.0)
    assert delay == pytest.approx((70 - 26) * 1e-12, rel=1e-9)


def test_input_that_never_crosses_fails():
    # A rising input that stops at 39% of VDD, just short of its 40% threshold
    vin = trace([(0, 0), (10, 0), (30, 0.39), (200, 0.39)])
    with pytest.raises(WaveformError, match="input never crosses"):
        measure_edge(TIME, vin, RAMPS["output", False], VDD, THRESHOLDS, True, False, 1.0)


@pytest.mark.parametrize("output_rising, stall", [
    (True, 0.59), (True, 0.79), (False, 0.41), (False, 0.31),
], ids=["rise_short_of_delay", "rise_short_of_slew", "fall_short_of_delay", "fall_short_of_slew"])
def test_output_that_never_crosses_fails(output_rising, stall):
    start = 0.0 if output_rising else 1.0
    vout = trace([(0, start), (40, start), (90, stall), (200, stall)])
    with pytest.raises(WaveformError, match="output never crosses"):
        measure_edge(TIME, RAMPS["input", True], vout, VDD, THRESHOLDS, True, output_rising, 1.0)


def test_missing_threshold_fails():
    partial = {key: value for key, value in THRESHOLDS.items() if key != "slew_upper_threshold_pct_fall"}
    with pytest.raises(KeyError):
        measure_edge(TIME, RAMPS["input", True], RAMPS["output", False], VDD, partial, True, False, 1.0)
