import os
import stat

import pytest

from cornersigma import csm, corners, spice

DECK = """* cornersigma test deck
v1 a 0 1
r1 a 0 {resistance}
.control
op
print i(v1)
echo "cornersigma done"
quit
.endc
.end
"""


def test_run_key_follows_deck_and_parser(monkeypatch):
    first = spice.run_key(DECK.format(resistance="1k"))
    assert spice.run_key(DECK.format(resistance="1k")) == first
    assert spice.run_key(DECK.format(resistance="2k")) != first
    monkeypatch.setattr(spice, "PARSER_VERSION", spice.PARSER_VERSION + "x")
    assert spice.run_key(DECK.format(resistance="1k")) != first


def test_changed_corner_renders_a_new_run(tmp_path):
    data = corners.build(["inv_8"], tmp_path / "corners.json")
    corner = dict(data["corners"][0])
    cell = corner["cells"]["inv_8"]
    text, meta = csm.render_pincap(corner, cell, "sky130hd", "A", {}, corner["header_fields"]["driver_waveform"], 0.1)
    first = csm.stage(text, meta, tmp_path / "runs")
    corner["temp"] = 26
    text, meta = csm.render_pincap(corner, cell, "sky130hd", "A", {}, corner["header_fields"]["driver_waveform"], 0.1)
    second = csm.stage(text, meta, tmp_path / "runs")
    assert first != second and first.exists() and second.exists()


def test_good_run_is_done_and_reused(tmp_path):
    folder = spice.stage(DECK.format(resistance="1k"), tmp_path)
    spice.run(folder)
    assert spice.is_done(folder)
    assert (folder / ".spiceinit").read_text().strip() == "set num_threads=1"
    (folder / "ngspice.log").write_text("not run again\n")
    spice.run(folder)
    assert (folder / "ngspice.log").read_text() == "not run again\n"


def test_nonzero_exit_fails(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'cornersigma done'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    folder = spice.stage(DECK.format(resistance="1k"), tmp_path / "runs")
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(folder, ngspice=str(fake))
    assert not spice.is_done(folder)


def test_error_line_fails(tmp_path):
    folder = spice.stage(DECK.format(resistance="1k").replace("r1 a 0", "x1 a 0 nosuchcell\nr1 a 0"), tmp_path)
    with pytest.raises(spice.SpiceError, match="deck.sp"):
        spice.run(folder)
    assert not spice.is_done(folder)


def test_altermod_on_a_model_that_does_not_exist_fails(tmp_path):
    # ngspice prints an Error line and goes on with the old model
    deck = DECK.format(resistance="1k").replace("r1 a 0 1k", "d1 a 0 dmod\n.model dmod d is=1e-14")
    folder = spice.stage(deck.replace("op\n", "altermod @dmod[is] = 2e-14\naltermod @dmod2[is] = 2e-14\nop\n"), tmp_path)
    with pytest.raises(spice.SpiceError, match="no such device or model name dmod2"):
        spice.run(folder)
    good = spice.stage(deck.replace("op\n", "altermod @dmod[is] = 2e-14\nop\n"), tmp_path)
    spice.run(good)


def test_missing_end_marker_fails(tmp_path):
    folder = spice.stage(DECK.format(resistance="1k").replace('echo "cornersigma done"\n', ""), tmp_path)
    with pytest.raises(spice.SpiceError, match="end marker"):
        spice.run(folder)


def test_missing_ngspice_fails(tmp_path):
    folder = spice.stage(DECK.format(resistance="1k"), tmp_path)
    with pytest.raises(spice.SpiceError, match="not found on PATH"):
        spice.run(folder, ngspice="no-such-ngspice")


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="output missing"):
        spice.read_wrdata(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(spice.SpiceError, match="expected 1 traces"):
        spice.read_wrdata(short, 1)
