"""The Monte Carlo run of one corner in one deck: its rendering, the spread check's reading of its draws,
and the parse of its edges, on made-up parts and waveforms."""
import json

import numpy as np
import pytest

from cornersigma import build, variation
from cornersigma.checks import spread

from test_spread import SPREAD, nominal_runs

VDD = 1.8
THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in [("input_threshold", 50), ("output_threshold", 50),
                                  ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)]
              for edge in ("rise", "fall")}
CORNER = {"name": "tt_025C_1v80", "vdd": VDD, "header_fields": {"thresholds": THRESHOLDS, "slew_derate": 1.0}}


def edge_part():
    """A made-up edge part of two points, as variation.edge_part makes them."""
    edges = [{"pwl": "0 0 1e-10 1.8", "load": 1e-15, "step": 1e-12, "stop": 1e-9, "file": f"b0_edge_{k:03d}.txt"}
             for k in range(2)]
    context = {"kind": "edge", "cell": "inv_8", "label": "A input rise", "p": "b0_", "side": {}, "vdd": VDD,
               "ports": ["b0_in", "vgnd", "vgnd", "vpwr", "vpwr", "b0_out"], "subckt": "sky130_fd_sc_hd__inv_8",
               "edges": edges, "models": "models.lib", "netlist": "cells.spice", "process": "tt", "temp": 25,
               "done": "u(v(b0_in) - 1.782) * u(0.18 - v(b0_out))", "stop_when": True}
    meta = {"kind": "edge", "cell": "inv_8", "state": "A", "input_rising": True, "output_rising": False,
            "points": [[0.01, 0.0005, "point"], [1.5, 0.37, "point"]], "edges": edges}
    return context, meta


def rendered(tmp_path, monkeypatch, samples):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spread, "VARIATION", tmp_path / "variation")
    monkeypatch.setattr(variation, "VARIATION", tmp_path / "variation")
    context, meta = edge_part()
    job = variation.Job("monte_carlo", {"name": CORNER["name"], "vdd": VDD}, "sky130hd", [context], [meta], "gear")
    entries = variation.render_draws([job], [nominal_runs(tmp_path)], np.asarray(samples), SPREAD)
    variation.write_manifest("monte_carlo", entries)
    return entries


SAMPLES = [[0.4, -1.1, 0.2, 0.9], [-0.4, 1.1, -0.2, -0.9], [1.3, 0.1, -0.7, 0.05], [-1.3, -0.1, 0.7, -0.05]]


def test_one_deck_holds_every_draw_in_order(tmp_path, monkeypatch):
    [entry] = rendered(tmp_path, monkeypatch, SAMPLES)
    assert entry["draws"] == 4 and entry["x"] == SAMPLES
    text = (tmp_path / entry["folder"] / "deck.sp").read_text()
    assert text.count(".lib ") == 1 and text.count("xb0_1 ") == 1
    title, blocks = spread.draw_blocks(text)
    assert len(blocks) == 4
    for index, block in enumerate(blocks):
        assert variation.x_note(SAMPLES[index]) in block
        assert f"wrdata d{index:03d}_b0_edge_001.txt" in block
        assert block.count("altermod") == 14
    assert "bb0_done b0_done 0 v = u(v(b0_in) - 1.782) * u(0.18 - v(b0_out))" in text
    assert text.count("stop when v(b0_done) > 0.5") == 8 and text.count("delete all") == 8
    meta = json.loads((tmp_path / entry["folder"] / "meta.json").read_text())
    assert [draw[0]["edges"][1]["file"] for draw in meta["draws"]] == [f"d{k:03d}_b0_edge_001.txt" for k in range(4)]


def test_spread_reads_every_draw(tmp_path, monkeypatch, capsys):
    [entry] = rendered(tmp_path, monkeypatch, SAMPLES)
    assert spread.main()
    assert "1 decks, 56 altermod lines" in capsys.readouterr().out

    # The third draw's X in the manifest with a flipped sign, and a short list of X
    for spoiled, message in ((SAMPLES[:2] + [[-v for v in SAMPLES[2]]] + SAMPLES[3:], "draw 2: the manifest gives X"),
                             (SAMPLES[:3], "gives 3 X for 4 draws")):
        variation.write_manifest("monte_carlo", [{**entry, "x": spoiled}])
        assert not spread.main()
        assert message in capsys.readouterr().out


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("* end of draws\n", ""), "no end line"),
    (lambda text: text.replace("* draw 2\n", "* draw 3\n", 1), "comes out of order"),
    (lambda text: text.replace("* end of draws\n", "* end of draws\naltermod @x1.x0:nshort_model.40[lint] = 1\n"),
     "stands outside every draw"),
], ids=["cut_short", "out_of_order", "altermod_after_the_draws"])
def test_garbled_run_fails(tmp_path, monkeypatch, spoil, message):
    [entry] = rendered(tmp_path, monkeypatch, SAMPLES)
    path = tmp_path / entry["folder"] / "deck.sp"
    path.write_text(spoil(path.read_text()))
    with pytest.raises(spread.SpreadError, match=message):
        spread.check_folder(entry["folder"], SPREAD, entry["x"])


def ramp_file(path, delay):
    """An input rising at 100 ps to 200 ps and an output falling linearly, crossing 50% `delay` after."""
    time = np.linspace(0, 1e-9, 2001)
    vin = np.clip((time - 100e-12) / 100e-12, 0, 1) * VDD
    vout = VDD - np.clip((time - 150e-12 - delay + 50e-12) / 100e-12, 0, 1) * VDD
    data = np.column_stack([time, vin, time, vout, time, np.zeros_like(time)])
    np.savetxt(path, data)


def test_results_per_draw_and_point(tmp_path, monkeypatch):
    [entry] = rendered(tmp_path, monkeypatch, SAMPLES[:2])
    folder = tmp_path / entry["folder"]
    delays = {(0, 0): 40e-12, (0, 1): 55e-12, (1, 0): 43e-12, (1, 1): 61e-12}
    for (draw, point), delay in delays.items():
        ramp_file(folder / f"d{draw:03d}_b0_edge_{point:03d}.txt", delay)
    [result] = variation.draw_results(folder, CORNER)
    assert result["delay"].shape == (2, 2)
    assert result["delay"] == pytest.approx(np.array([[40, 55], [43, 61]]), abs=1e-3)
    assert result["transition"] == pytest.approx(np.full((2, 2), 60.0), abs=1e-3)
    (folder / "d001_b0_edge_001.txt").unlink()
    with pytest.raises(Exception, match="output missing"):
        variation.draw_results(folder, CORNER)


def test_direct_decks_run_to_their_stop_time(tmp_path, monkeypatch):
    """Only the Monte Carlo parts stop at the settled output; a direct deck keeps its full transients."""
    monkeypatch.setattr(build, "RUNS", tmp_path / "runs")
    context, meta = edge_part()
    direct = {**context, "stop_when": False}
    job = variation.Job("direct", {"name": CORNER["name"], "vdd": VDD}, "sky130hd", [direct], [meta], "gear")
    text = job.text("sample", notes=[variation.x_note(SAMPLES[0])], altermod=[])
    assert "stop when" not in text and "b0_done" not in text
