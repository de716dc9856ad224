import pytest

from cornersigma import pending


def test_rows_and_left_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ncornersigma:liberty:inv_8/ff_100C_1v20/present  holdout 7% at 1.1 ns (run x)\n"
                    "brief:check:noise   not built yet\n")
    rows = pending.read(path)
    assert [r["key"] for r in rows] == ["cornersigma:liberty:inv_8/ff_100C_1v20/present", "brief:check:noise"]
    assert pending.left_out(rows) == {("inv_8", "ff_100C_1v20")}
    assert pending.left_out(rows, name="other") == set()


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cornersigma:liberty:inv_8/tt_025C_1v80/present\n")
    with pytest.raises(pending.PendingError, match=":1: a row needs a key and a reason"):
        pending.read(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_committed_list_with_a_reason_dropped_fails(tmp_path):
    lines = pending.PENDING.read_text().splitlines()
    rows = [k for k, line in enumerate(lines) if line.strip() and not line.lstrip().startswith("#")]
    assert len(pending.read()) == len(rows)
    last = rows[-1]
    lines[last] = lines[last].split()[0]
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pending.PendingError, match=f":{last + 1}: a row needs a key and a reason"):
        pending.read(path)


def test_listed_arcs_are_read_by_cell_corner_and_pin(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arc:o21ai_2/tt_025C_1v80/A1  holdout 1.05 of the bound at 1.5 ns, 0.5 fF\n"
                    "cornersigma:liberty:inv_8/ff_100C_1v20/present  left out\n"
                    "brief:cell:a22oi_1  not built yet\n")
    rows = pending.read(path)
    assert pending.left_out_arcs(rows) == {("o21ai_2", "tt_025C_1v80", "A1")}
    assert pending.left_out(rows) == {("inv_8", "ff_100C_1v20")}


@pytest.mark.parametrize("key", ["arc:o21ai_2/tt_025C_1v80", "arc:o21ai_2/tt_025C_1v80/A1/Y", "arc:"])
def test_garbled_arc_key_fails(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  a reason\n")
    with pytest.raises(pending.PendingError, match="not arc:CELL/CORNER/PIN"):
        pending.left_out_arcs(pending.read(path))
