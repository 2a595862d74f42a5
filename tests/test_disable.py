# ------------------------------------------------------------------
# test_disable.py  three-state table playback on ebufn_2
# ------------------------------------------------------------------
import csv
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from prelay import cells, disable, kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "calibration__tt_025C_1v80.lib"
CELLS = ROOT / "cells" / "calibration.yaml"
GRIDS = ROOT / "cells" / "grids.yaml"
CELL = "sky130_fd_sc_hd__ebufn_2"
WHERE = ("grid", "slew", "load", "both", "last")


@pytest.fixture(scope="module")
def playback(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    rows = disable.run(LIBRARY, CELLS, GRIDS, build, jobs=2)
    return build, rows


def shared_build(playback, tmp_path):
    """A fresh build folder on the cache of the first run."""
    (tmp_path / "cache").symlink_to(playback[0] / "cache")
    return tmp_path


def read_csv(build):
    with (build / disable.CSV_PATH).open() as handle:
        reader = csv.DictReader(handle)
        return reader.fieldnames, list(reader)


def moved(text, row, shift):
    """Liberty text with one disable table entry moved by shift (ns)."""
    table = next(t for t in disable.read_tables(LIBRARY)[1][CELL]
                 if t.name == row["table"] and t.type == "three_state_disable")
    i, j = table.slews.index(row["slew_ns"]), table.loads.index(row["load_pf"])
    start = text.index(f'cell ("{CELL}")')
    start = text.index('"three_state_disable"', start)
    start = text.index(f'{row["table"]} (', start)
    start = text.index("values (", start)
    line = list(re.finditer(r'"([^"]*)"', text[start:]))[i]
    entries = line.group(1).split(", ")
    entries[j] = f"{float(entries[j]) + shift:.10f}"
    return (text[:start + line.start(1)] + ", ".join(entries)
            + text[start + line.end(1):])


# ---- committed library ------------------------------------------------

def test_committed_library_passes(playback):
    build, rows = playback
    released = [row for row in rows if "type" not in row]
    driven = [row for row in rows if "type" in row]
    assert sorted((row["table"], row["where"]) for row in released) == \
        sorted((table, where) for table in disable.TABLES for where in WHERE)
    assert sorted((row["type"], row["table"], row["where"]) for row in driven) == sorted(
        (kind, table, where) for kind in disable.DRIVEN_TYPES for table in disable.DRIVEN
        for where in WHERE)
    assert all(row["cell"] == CELL and row["status"] == "pass" for row in rows)

    columns, written = read_csv(build)
    assert tuple(columns) == disable.COLUMNS
    assert [row["status"] for row in written] == ["pass"] * len(released)
    with (build / disable.DRIVEN_CSV_PATH).open() as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == disable.DRIVEN_COLUMNS
        assert len(list(reader)) == len(driven)


def test_driven_deck_load_is_the_index_less_the_output_capacitance(playback):
    library, found = disable.read_tables(LIBRARY)
    table = next(t for t in found[CELL] if t.type == "combinational" and t.name == "cell_rise")
    assert table.own == pytest.approx(0.0032048833)
    cell_list = cells.read(CELLS)
    cell = next(c for c in cell_list.cells if c.name == CELL)
    header = kit.table_header(LIBRARY)
    (job,) = disable.driven_jobs(cell, cell_list.corners[0], header,
                                 kit.models(cell_list.kit), table, (1.0, 60.0))
    loads = [float(value) for value in job.part.columns["loads"]]
    indexed = [load for _, _, load in disable.spots(table)]
    assert loads == pytest.approx([(load - table.own) * 1e-12 for load in indexed])
    assert job.part.columns["first_levels"][0] == "0.36"
    assert job.part.columns["second_levels"][0] == "1.44"


def test_playback_that_takes_the_whole_index_as_load_fails(playback, tmp_path):
    """Z's capacitance written as zero: the deck then loads Z with the whole
    index, as signoff does, and the data and enable tables miss."""
    text = LIBRARY.read_text()
    start = text.index('pin ("Z")', text.index(f'cell ("{CELL}")'))
    end = text.index("max_capacitance", start)
    zeroed = re.sub(r"(rise_capacitance|fall_capacitance) : [0-9.]+;", r"\1 : 0.0000000000;",
                    text[start:end])
    copy = tmp_path / "zero_z.lib"
    copy.write_text(text[:start] + zeroed + text[end:])
    build = shared_build(playback, tmp_path)
    with pytest.raises(disable.DisableError, match="combinational cell_rise from A"):
        disable.run(copy, CELLS, GRIDS, build, jobs=2)


def test_moved_entry_fails(playback, tmp_path):
    row = next(r for r in playback[1]
               if r["table"] == "cell_fall" and r["where"] == "grid" and "type" not in r)
    limit = max(disable.LIMIT_PCT / 100 * abs(row["ngspice_ps"]), disable.LIMIT_PS)
    assert 3.0 - row["error_ps"] > limit
    copy = tmp_path / "moved.lib"
    copy.write_text(moved(LIBRARY.read_text(), row, 0.003))
    build = shared_build(playback, tmp_path)

    with pytest.raises(disable.DisableError,
                       match=rf"{CELL} three_state_disable cell_fall from TE_B at grid"):
        disable.run(copy, CELLS, GRIDS, build, jobs=2)
    _, written = read_csv(build)
    failed = [(r["table"], r["where"]) for r in written if r["status"] == "fail"]
    assert failed == [("cell_fall", "grid")]


@pytest.mark.parametrize("table, vend, passes", [
    ("cell_rise", 1.783, True), ("cell_rise", 1.781, False),
    ("fall_transition", 0.017, True), ("fall_transition", 0.019, False)])
def test_driven_output_must_end_within_one_percent_of_its_rail(table, vend, passes):
    job = SimpleNamespace(table=SimpleNamespace(name=table),
                          part=SimpleNamespace(name="probe", points=[{"where": "grid"}]))
    values = [{"delay": 1e-10, "swing": 5e-11, "vend": vend}]
    if passes:
        expected = 1e-10 if table == "cell_rise" else 5e-11 * 0.5
        assert disable.driven_measured(job, values, 1.8, 0.5) == [pytest.approx(expected)]
    else:
        with pytest.raises(disable.DisableError, match="ends at"):
            disable.driven_measured(job, values, 1.8, 0.5)


# ---- checks that cannot run ---------------------------------------------

def drop_delay(text):
    return re.sub(r"^delay_2 = .*\n", "", text, flags=re.M)


def cut_before_done(text):
    return text[:text.index("prelay points done")]


def failed_measure(text):
    return re.sub(r"^delay_2 = .*$", " meas tran delay failed!\ndelay_2 = ", text, flags=re.M)


@pytest.mark.parametrize("damage, message", [
    (drop_delay, "measure delay missing"),
    (cut_before_done, "output ends before the last point"),
    (failed_measure, "meas tran delay failed"),
])
def test_damaged_output_fails(playback, tmp_path, monkeypatch, damage, message):
    cache = playback[0] / "cache"

    def run(engine, deck, progress=None):
        ran = spice.one_section_deck(deck.text, playback[0] / "models")
        text = damage((cache / spice.deck_key(ran) / "output").read_text())
        return spice.Output(deck, text, False, spice.measured(text, deck))

    # The same worker count as the first run, so that the sessions and
    # their cache keys are the same.
    monkeypatch.setattr(spice.Engine, "run", run)
    with pytest.raises(disable.DisableError, match=message):
        disable.run(LIBRARY, CELLS, GRIDS, tmp_path, jobs=2)
    assert not (tmp_path / disable.CSV_PATH).exists()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(disable.DisableError, match="does not exist"):
        disable.run(tmp_path / "missing.lib", CELLS, GRIDS, tmp_path, jobs=1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) { cell (")
    with pytest.raises(disable.DisableError, match="cannot parse"):
        disable.run(garbled, CELLS, GRIDS, tmp_path, jobs=1)


def test_missing_disable_tables_fail(tmp_path):
    copy = tmp_path / "enable_only.lib"
    copy.write_text(LIBRARY.read_text().replace('"three_state_disable"', '"skew_rising"'))
    with pytest.raises(disable.DisableError, match=f"no three_state_disable tables for {CELL}"):
        disable.run(copy, CELLS, GRIDS, tmp_path, jobs=1)


# ---- pass rule ------------------------------------------------------------

@pytest.mark.parametrize("ngspice, table, expected", [
    (100.0, 104.99, True), (100.0, 105.01, False),
    (100.0, 95.01, True), (100.0, 94.99, False),
    (-100.0, -104.99, True), (-100.0, -105.01, False),
    (10.0, 11.99, True), (10.0, 12.01, False),
    (10.0, 8.01, True), (10.0, 7.99, False),
])
def test_limit_is_five_percent_or_two_ps(ngspice, table, expected):
    assert disable.passes(table, ngspice) is expected


def test_library_of_no_list_or_of_two_lists_fails(tmp_path):
    copy = tmp_path / "other.lib"
    copy.write_text(LIBRARY.read_text().replace("calibration__tt_025C_1v80", "nokit__tt_025C_1v80"))
    with pytest.raises(disable.DisableError, match="corner of 0 of the cell lists"):
        disable.run(copy, CELLS, GRIDS, tmp_path, jobs=1)
    with pytest.raises(disable.DisableError, match="corner of 2 of the cell lists"):
        disable.run(LIBRARY, [CELLS, CELLS], GRIDS, tmp_path, jobs=1)
