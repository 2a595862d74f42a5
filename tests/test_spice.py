# ------------------------------------------------------------------
# test_spice.py  run engine, cache keys and re-measurement
# ------------------------------------------------------------------
import io
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from prelay import cells, measure, spice
from prelay.decks import Part
from prelay.spice import Deck, Output

ROOT = Path(__file__).resolve().parent.parent
CORNER = cells.Corner("tt_025C_1v80", "tt", 1.8, 25.0)

RAMP = """* ramp test deck
.include "{include}"
.temp 25
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1f
vvpwr vpwr 0 1.8
btsense tsense 0 v=temper
.control
set num_threads=1
set stops = ( {stops} )
foreach k {indices}
  echo "point = $k"
  let j = $k + 1
  tran 1p $stops[$&j] 0 1p
  meas tran tx when v(a)=0.5 rise=1
  meas tran celsius find v(tsense) at=1p
  meas tran supply find v(vpwr) at=1p
  echo "tx_$k = $&tx"
  echo "celsius_$k = $&celsius"
  echo "supply_$k = $&supply"
  destroy all
end
echo "prelay points done"
quit
.endc
.end
"""
MEASURES = ("tx", *measure.GUARD)


def ramp_deck(tmp_path, stops, comment="* empty", corner=CORNER):
    include = tmp_path / "included.sp"
    include.write_text(comment + "\n")
    text = RAMP.format(include=include, stops=" ".join(stops),
                       indices=" ".join(str(k) for k in range(len(stops))))
    return Deck("ramp", text, [{"stop": stop} for stop in stops], MEASURES,
                [corner] * len(stops))


def test_crossing_inside_the_window_is_measured(tmp_path):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    output = engine.run(ramp_deck(tmp_path, ["0.501n"]))
    assert output.values[0]["tx"] == pytest.approx(0.5e-9, abs=1e-15)


def test_crossing_just_past_the_end_fails_and_is_not_cached(tmp_path):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    deck = ramp_deck(tmp_path, ["0.501n", "0.499n"])
    with pytest.raises(measure.MeasureError, match="stop=0.499n"):
        engine.run(deck)
    assert not (tmp_path / "build" / "cache" / spice.deck_key(deck.text)).exists()


def test_cached_output_is_measured_again(tmp_path, monkeypatch):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    deck = ramp_deck(tmp_path, ["0.6n"])
    first = engine.run(deck)
    assert not first.cached

    original = measure.parse

    def changed_measure(text, deck):
        values = original(text, deck)
        return [dict(point, tx=2 * point["tx"]) for point in values]

    monkeypatch.setattr(measure, "parse", changed_measure)
    second = engine.run(deck)
    assert second.cached
    assert second.values[0]["tx"] == pytest.approx(2 * first.values[0]["tx"])


def test_key_follows_deck_and_included_file(tmp_path):
    deck = ramp_deck(tmp_path, ["0.6n"])
    key = spice.deck_key(deck.text)
    assert spice.deck_key(deck.text + "* changed\n") != key
    changed = ramp_deck(tmp_path, ["0.6n"], comment="* changed")
    assert changed.text == deck.text
    assert spice.deck_key(changed.text) != key


def test_key_is_the_same_under_two_project_roots_and_follows_one_byte(tmp_path):
    first, second = tmp_path / "project", tmp_path / "copy"
    first.mkdir()
    second.mkdir()
    deck = ramp_deck(first, ["0.6n"])
    copied = ramp_deck(second, ["0.6n"])
    assert copied.text != deck.text
    key = spice.deck_key(deck.text, root=first)
    assert spice.deck_key(copied.text, root=second) == key
    assert spice.deck_key(copied.text, root=first) != key

    (second / "included.sp").write_text("* emptz\n")
    assert spice.deck_key(copied.text, root=second) != key


def test_missing_included_file_fails(tmp_path):
    deck = ramp_deck(tmp_path, ["0.6n"])
    with pytest.raises(spice.RunError, match="does not exist"):
        spice.deck_key(deck.text.replace("included.sp", "absent.sp"))


def test_point_away_from_its_corner_fails(tmp_path):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    warm = cells.Corner("tt_025C_1v80", "tt", 1.8, 25.01)
    with pytest.raises(measure.MeasureError, match="ran at 25 C, the corner tt_025C_1v80 is at 25.01"):
        engine.run(ramp_deck(tmp_path, ["0.6n"], corner=warm))


def test_deck_without_guard_or_corners_is_refused(tmp_path):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    deck = ramp_deck(tmp_path, ["0.6n"])
    with pytest.raises(spice.RunError, match="1 corners given for 2 points"):
        engine.run(Deck("ramp", deck.text, deck.points * 2, MEASURES, deck.corners))
    with pytest.raises(spice.RunError, match="does not print supply"):
        engine.run(Deck("ramp", deck.text, deck.points, ("tx", "celsius"), deck.corners))


def test_ngspice_error_fails(tmp_path):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    deck = ramp_deck(tmp_path, ["0.6n"])
    deck.text = deck.text.replace("r1 a b 1k", "r1 a b")
    with pytest.raises((measure.MeasureError, spice.RunError)):
        engine.run(deck)


def test_pool_runs_every_deck_in_order(tmp_path):
    lines = []
    engine = spice.Engine(tmp_path / "build", jobs=2, log=lines.append)
    decks = [ramp_deck(tmp_path, [stop]) for stop in ("0.6n", "0.7n", "0.8n")]
    outputs = engine.run_all(decks)
    assert [output.deck for output in outputs] == decks
    assert lines[-1].startswith("  decks 3 of 3, points 3 of 3, ")
    assert sorted(p.name for p in (tmp_path / "build" / "runs").iterdir()) == ["lock", "w0",
                                                                              "w1"]


# ---- progress -------------------------------------------------------

class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def test_progress_logs_a_line_every_few_seconds_and_the_last():
    clock, lines = Clock(), []
    progress = spice.Progress(4, 10, lines.append, clock=clock)
    decks = [Deck(f"d{k}", "", [{}] * (k + 1), ()) for k in range(4)]
    for deck, at in zip(decks, (1.0, spice.PROGRESS_SECONDS - 0.01, spice.PROGRESS_SECONDS,
                                 spice.PROGRESS_SECONDS + 0.1)):
        clock.now = at
        progress.done(deck)
    assert lines == [f"  decks 3 of 4, points 6 of 10, {spice.PROGRESS_SECONDS:.0f} s",
                     f"  decks 4 of 4, points 10 of 10, {spice.PROGRESS_SECONDS:.0f} s"]


def test_progress_on_a_terminal_updates_one_line():
    clock, stream, lines = Clock(), io.StringIO(), []
    progress = spice.Progress(2, 2, lines.append, terminal=stream, clock=clock)
    clock.now = 1.0
    progress.done(Deck("a", "", [{}], ()))
    clock.now = 1.2
    progress.done(Deck("b", "", [{}], ()))
    assert lines == []
    assert stream.getvalue() == ("\r  decks 1 of 2, points 1 of 2, 1 s"
                                 "\r  decks 2 of 2, points 2 of 2, 1 s\n")


def test_progress_counts_points_as_they_finish_and_each_once():
    clock, lines = Clock(), []
    progress = spice.Progress(2, 5, lines.append, clock=clock)
    long, short = Deck("long", "", [{}] * 3, ()), Deck("short", "", [{}] * 2, ())
    for at in (1.0, spice.PROGRESS_SECONDS + 1, spice.PROGRESS_SECONDS + 2):
        clock.now = at
        progress.point(long)
    clock.now = 2 * spice.PROGRESS_SECONDS + 2
    progress.done(long)
    progress.done(short)
    assert lines == [f"  decks 0 of 2, points 2 of 5, {spice.PROGRESS_SECONDS + 1:.0f} s",
                     f"  decks 1 of 2, points 3 of 5, {2 * spice.PROGRESS_SECONDS + 2:.0f} s",
                     f"  decks 2 of 2, points 5 of 5, {2 * spice.PROGRESS_SECONDS + 2:.0f} s"]


def test_progress_past_the_total_fails():
    progress = spice.Progress(1, 1, None)
    progress.done(Deck("a", "", [{}], ()))
    with pytest.raises(spice.RunError, match="2 decks done of 1"):
        progress.done(Deck("b", "", [{}], ()))


def test_progress_counts_a_cell_done_when_its_last_deck_is():
    clock, lines = Clock(), []
    progress = spice.Progress(4, 4, lines.append, clock=clock,
                              cells=["inv_1", "nand2_1", "inv_1", None])
    decks = [Deck(name, "", [{}], ()) for name in "abcd"]
    progress.done(decks[0], "inv_1")
    progress.done(decks[3])
    progress.done(decks[1], "nand2_1")
    assert progress.line().startswith("  cells 1 of 2, decks 3 of 4")
    progress.done(decks[2], "inv_1")
    assert lines == ["  cells 2 of 2, decks 4 of 4, points 4 of 4, 0 s"]


def test_progress_of_a_cell_past_its_decks_fails():
    progress = spice.Progress(2, 2, None, cells=["inv_1", None])
    progress.done(Deck("a", "", [{}], ()), "inv_1")
    with pytest.raises(spice.RunError, match="a deck of inv_1 done beyond its count"):
        progress.done(Deck("b", "", [{}], ()), "inv_1")


def test_pool_counts_decks_that_finish_out_of_order(tmp_path, monkeypatch):
    finished = []

    def run(self, deck, progress=None):
        time.sleep(0.3 - 0.1 * int(deck.name))      # the last deck ends first
        finished.append(deck.name)
        return Output(deck, "", True, [{}] * len(deck.points))

    monkeypatch.setattr(spice.Engine, "run", run)
    lines = []
    engine = spice.Engine(tmp_path / "build", jobs=3, log=lines.append)
    decks = [Deck(str(k), "", [{}] * (k + 1), ()) for k in range(3)]
    outputs = engine.run_all(decks)
    assert finished == ["2", "1", "0"]
    assert [output.deck.name for output in outputs] == ["0", "1", "2"]
    assert lines[-1].startswith("  decks 3 of 3, points 6 of 6, ")


def test_pool_failure_names_the_deck_and_ends_the_terminal_line(tmp_path):
    stream = io.StringIO()
    engine = spice.Engine(tmp_path / "build", jobs=1, log=print, terminal=stream)
    good = ramp_deck(tmp_path, ["0.6n"])
    bad = ramp_deck(tmp_path, ["0.7n", "0.499n"])
    bad.name = "ramp_late"
    with pytest.raises(measure.MeasureError, match="ramp_late.*stop=0.499n"):
        engine.run_all([good, bad])
    assert stream.getvalue().endswith("\n")


def _ngspice_under(folder):
    """Process ids of ngspice runs whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command.endswith(b"ngspice") and cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def test_sigterm_leaves_no_ngspice_running(tmp_path):
    build = tmp_path / "build"
    command = [sys.executable, "-m", "prelay", "--build", str(build), "--jobs", "2", "lib",
               str(ROOT / "cells" / "calibration.yaml"), "--corner", "tt_025C_1v80",
               "--grids", str(ROOT / "cells" / "grids.yaml")]
    run = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                           text=True)
    running = []
    for _ in range(600):                          # 0.1 s polls, at most 60 s
        running = _ngspice_under(build)
        if running or run.poll() is not None:
            break
        time.sleep(0.1)
    assert running, f"no ngspice started: {run.communicate()}"
    run.send_signal(signal.SIGTERM)
    _, stderr = run.communicate(timeout=60)
    assert run.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM" in stderr
    assert _ngspice_under(build) == []
    assert not any(Path(f"/proc/{pid}").exists() for pid in running)


def test_second_run_on_one_build_folder_fails(tmp_path):
    holder = subprocess.Popen(
        [sys.executable, "-c", "import sys, time; from prelay import spice; "
         f"spice.Engine({str(tmp_path)!r}, jobs=1); print('held', flush=True); "
         "sys.stdin.read()"],
        cwd=ROOT, stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with pytest.raises(spice.RunError, match="in use by another prelay run"):
            spice.Engine(tmp_path, jobs=1)
        spice.Engine(tmp_path / "other", jobs=1)
    finally:
        holder.communicate("", timeout=30)
    spice.Engine(tmp_path, jobs=1)
    spice.Engine(tmp_path, jobs=2)


# ---- sessions -------------------------------------------------------

def test_pieces_split_a_group_past_its_share_largest_first():
    both = [spice.pieces(counts, 2) for counts in ({"a": 50, "b": 10, "c": 3},
                                                   {"c": 3, "b": 10, "a": 50})]
    assert both[0] == both[1] == [("a", 0, 25), ("a", 1, 25), ("b", 0, 10), ("c", 0, 3)]


def test_pieces_at_the_share_stay_whole_and_one_past_it_split():
    assert spice.pieces({"a": 5, "b": 5}, 2) == [("a", 0, 5), ("b", 0, 5)]
    assert spice.pieces({"b": 4, "a": 6}, 2) == [("b", 0, 4), ("a", 0, 3), ("a", 1, 3)]
    with pytest.raises(spice.RunError, match="session a has no points"):
        spice.pieces({"a": 0, "b": 3}, 2)


def test_pieces_of_a_small_group_on_many_workers_are_never_empty():
    assert spice.pieces({"a": 2}, 6) == [("a", 0, 1), ("a", 1, 1)]
    assert spice.pieces({"a": 1, "b": 1}, 8) == [("a", 0, 1), ("b", 0, 1)]


def leakage_part(corner, cell="cell_a", points=2, process=None):
    circuit = {"models": "models.lib", "netlist": "cell.sp", "process": process or corner.process,
               "cell": cell, "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "output": "Y",
               "inputs": ["A"], "gmin": "1e-15"}
    return Part(f"{cell} leakage {corner.name}", "leakage.sp.j2", circuit, corner,
                [{"when": f"state{k}"} for k in range(points)],
                {"level_a": [str(k) for k in range(points)]}, ("ipwr", "ipb", "vout", *measure.GUARD))


LOW = cells.Corner("tt_025C_1v20", "tt", 1.2, 25.0)
HOT = cells.Corner("ss_100C_1v60", "ss", 1.6, 100.0)


def test_corners_of_one_process_share_a_session():
    parts = [leakage_part(CORNER), leakage_part(LOW), leakage_part(HOT),
             leakage_part(CORNER, cell="cell_b")]
    built = spice.sessions(parts, 1)
    assert [session.deck.name for session in built] == [
        "leakage cell_a tt", "leakage cell_a ss", "leakage cell_b tt"]
    shared = built[0]
    assert shared.places == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [corner.name for corner in shared.deck.corners] == ["tt_025C_1v80"] * 2 + ["tt_025C_1v20"] * 2
    assert shared.deck.text.count(".lib ") == 1
    assert 'set vdds = ( "1.8" "1.8" "1.2" "1.2" )' in shared.deck.text
    assert 'set temps = ( "25" "25" "25" "25" )' in shared.deck.text
    assert shared.deck.points[2] == {"part": "cell_a leakage tt_025C_1v20", "when": "state0"}
    assert "reset\n  option temp = $temps[$&j]\n" in shared.deck.text


def test_points_past_a_block_are_set_again(monkeypatch):
    monkeypatch.setattr(spice.decks, "BLOCK_POINTS", 3)
    (session,) = spice.sessions([leakage_part(CORNER, points=4)], 1)
    text = session.deck.text
    assert text.count("set level_a = ") == 2
    assert 'foreach k 0 1 2\n' in text and "foreach k 3\n" in text
    assert "let j = $k - 3 + 1" in text


def test_split_parts_come_back_whole_and_in_order(tmp_path, monkeypatch):
    def run(self, deck, progress=None):
        return Output(deck, "", False, [{"label": (point["part"], point["when"])}
                                        for point in deck.points])

    monkeypatch.setattr(spice.Engine, "run", run)
    parts = [leakage_part(CORNER, points=5), leakage_part(LOW, points=1),
             leakage_part(HOT, points=2)]
    built = spice.sessions(parts, 2)
    assert [len(session.deck.points) for session in built] == [3, 3, 2]
    outputs = spice.Engine(tmp_path, jobs=2).run_parts(parts)
    for part, output in zip(parts, outputs):
        assert [found["label"] for found in output.values] == [
            (part.name, point["when"]) for point in part.points]


def test_parts_of_one_session_must_print_the_same_measures():
    other = leakage_part(LOW)
    other.measures = ("ipwr", *measure.GUARD)
    with pytest.raises(spice.RunError, match="differ from cell_a leakage tt_025C_1v80"):
        spice.sessions([leakage_part(CORNER), other], 1)


def test_session_output_missing_one_measure_names_the_part_and_point():
    (session,) = spice.sessions([leakage_part(CORNER), leakage_part(LOW)], 1)
    deck = session.deck
    lines = []
    for k in range(len(deck.points)):
        lines.append(f"point = {k}")
        for name in deck.measures:
            if (k, name) != (3, "vout"):
                lines.append(f"{name}_{k} = 1")
    lines.append(measure.DONE)
    with pytest.raises(measure.MeasureError,
                       match=r"leakage cell_a tt: measure vout missing at "
                             r"part=cell_a leakage tt_025C_1v20, when=state1"):
        measure.parse("\n".join(lines), deck)


def test_run_folder_holds_the_init_file_and_the_key_follows_it(tmp_path, monkeypatch):
    engine = spice.Engine(tmp_path / "build", jobs=1)
    deck = ramp_deck(tmp_path, ["0.6n"])
    engine.run(deck)
    assert (tmp_path / "build" / "runs" / "w0" / ".spiceinit").read_text() == spice.INIT
    key = spice.deck_key(deck.text)
    monkeypatch.setattr(spice, "INIT", spice.INIT + "set ngbehavior=hsa\n")
    assert spice.deck_key(deck.text) != key
