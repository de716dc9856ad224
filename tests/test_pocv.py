"""OpenSTA's use of the written LVF tables (sta/pocv.tcl, cornersigma/checks/pocv.py)."""
import numpy as np
import pytest

from cornersigma import corners, liberty
from cornersigma.checks import pocv
from cornersigma.checks.pocv import PocvError


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """inv_8 at ff_100C_1v20 with made-up tables and sigma tables whose entries all differ, written by the
    project's own writer."""
    folder = tmp_path_factory.mktemp("lvf")
    data = corners.build(["inv_8"], folder / "corners.json")
    corner = data["corners"][1]
    cell = corner["cells"]["inv_8"]
    grid = cell["grids"]["cell_rise"]
    shape = (len(grid["index_1"]), len(grid["index_2"]))
    ramp = np.arange(np.prod(shape), dtype=float).reshape(shape)
    tables = {"cell_rise": 0.02 + 1e-3 * ramp, "cell_fall": 0.03 + 1.1e-3 * ramp,
              "rise_transition": 0.01 + 2e-3 * ramp, "fall_transition": 0.015 + 1.9e-3 * ramp}
    sigma = {"cell_rise": 1e-3 + 1e-5 * ramp, "cell_fall": 2e-3 + 1.3e-5 * ramp,
             "rise_transition": 3e-4 + 1e-6 * ramp, "fall_transition": 4e-4 + 1.1e-6 * ramp}
    arc = {"related_pin": "A", "timing_sense": "negative_unate"}
    output = {**[p for p in cell["pins"] if p["direction"] == "output"][0],
              "timing": liberty.timing_groups(arc, {"": tables}, grid, {"": sigma})}
    inputs = [{**[p for p in cell["pins"] if p["direction"] == "input"][0],
               "capacitance": 0.0175, "rise_capacitance": 0.018, "fall_capacitance": 0.017}]
    path = folder / "inv_8.lib"
    path.write_text(liberty.header(corner) + liberty.cell(cell, inputs, [output]) + "}\n")
    return path, grid, sigma, folder


def test_sigma_groups_are_written_with_their_type(written):
    text = written[0].read_text()
    for name in liberty.SIGMA_TABLES:
        assert text.count(f"{name} (") == 1
    assert text.count('sigma_type : "early_and_late";') == 4


@pytest.mark.parametrize("i, j", [(2, 3), (5, 0)])
def test_opensta_applies_the_sigma_of_the_table_at_a_grid_point(written, i, j):
    """The hand comparison for what OpenSTA reads: with POCV on at a quantile of 3, the arrival grows by
    three times the sigma table's entry, cell_fall's on a rising input and cell_rise's on a falling one."""
    path, grid, sigma, folder = written
    slew, load = grid["index_1"][i], grid["index_2"][j]
    used = pocv.sigma_used(path, "sky130_fd_sc_hd__inv_8", "A", "Y", slew, load, folder / f"point_{i}_{j}")
    assert used["rise"] == pytest.approx(sigma["cell_fall"][i, j], abs=2e-6)
    assert used["fall"] == pytest.approx(sigma["cell_rise"][i, j], abs=2e-6)
    assert abs(used["rise"] - used["fall"]) > 1e-4


def test_swapped_sigma_tables_show(written, tmp_path):
    """The rise and fall sigma tables written the other way round must not pass for the right ones."""
    path, grid, sigma, _ = written
    text = path.read_text()
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("ocv_sigma_cell_rise", "SWAP").replace("ocv_sigma_cell_fall", "ocv_sigma_cell_rise")
                       .replace("SWAP", "ocv_sigma_cell_fall"))
    used = pocv.sigma_used(swapped, "sky130_fd_sc_hd__inv_8", "A", "Y", grid["index_1"][2], grid["index_2"][3],
                           tmp_path / "run")
    assert used["rise"] != pytest.approx(sigma["cell_fall"][2, 3], abs=2e-6)


LOG = """path rise
max_delay/setup group unconstrained

                                        Required      Actual
Endpoint                                   Delay       Delay       Slack
------------------------------------------------------------------------
out (output)                                 INF    0.040200         INF (MET)

path fall
max_delay/setup group unconstrained

                                        Required      Actual
Endpoint                                   Delay       Delay       Slack
------------------------------------------------------------------------
out (output)                                 INF    0.036300         INF (MET)
"""


def test_report_parses():
    assert pocv.parse_report(LOG) == {"rise": 0.0402, "fall": 0.0363}


@pytest.mark.parametrize("spoil, message", [
    (lambda log: log.replace("path fall", "path rise"), "reported twice"),
    (lambda log: log.split("path fall")[0], "no arrival for input fall"),
    (lambda log: "Warning: lvf.lib line 3, unknown attribute.\n" + log, "OpenSTA: Warning"),
    (lambda log: log.replace("0.036300", "0.036300 extra"), "not understood"),
], ids=["edge_twice", "edge_missing", "warning", "garbled_line"])
def test_spoiled_report_fails(spoil, message):
    with pytest.raises(PocvError, match=message):
        pocv.parse_report(spoil(LOG))


def test_missing_tool_or_library_fails(written, tmp_path):
    path, grid, _, _ = written
    with pytest.raises(PocvError, match="not found on PATH"):
        pocv.arrivals(path, "sky130_fd_sc_hd__inv_8", "A", "Y", 0.1, 0.01, False, tmp_path, sta="no_such_sta")
    with pytest.raises(PocvError, match="library missing"):
        pocv.arrivals(tmp_path / "none.lib", "sky130_fd_sc_hd__inv_8", "A", "Y", 0.1, 0.01, False, tmp_path)
