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

from prelay import measure, spice
from prelay.spice import Deck, Output

ROOT = Path(__file__).resolve().parent.parent

RAMP = """* ramp test deck
.include "{include}"
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1f
.control
set num_threads=1
set stops = ( {stops} )
foreach k {indices}
  echo "point = $k"
  let j = $k + 1
  tran 1p $stops[$&j] 0 1p
  meas tran tx when v(a)=0.5 rise=1
  echo "tx_$k = $&tx"
  destroy all
end
echo "prelay points done"
quit
.endc
.end
"""


def ramp_deck(tmp_path, stops, comment="* empty"):
    include = tmp_path / "included.sp"
    include.write_text(comment + "\n")
    text = RAMP.format(include=include, stops=" ".join(stops),
                       indices=" ".join(str(k) for k in range(len(stops))))
    return Deck("ramp", text, [{"stop": stop} for stop in stops], ("tx",))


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
        return [{name: 2 * value for name, value in point.items()} for point in values]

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


def test_missing_included_file_fails(tmp_path):
    deck = ramp_deck(tmp_path, ["0.6n"])
    with pytest.raises(spice.RunError, match="does not exist"):
        spice.deck_key(deck.text.replace("included.sp", "absent.sp"))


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
    assert sorted(p.name for p in (tmp_path / "build" / "runs").iterdir()) == ["w0", "w1"]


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


def test_progress_past_the_total_fails():
    progress = spice.Progress(1, 1, None)
    progress.done(Deck("a", "", [{}], ()))
    with pytest.raises(spice.RunError, match="2 decks done of 1"):
        progress.done(Deck("b", "", [{}], ()))


def test_pool_counts_decks_that_finish_out_of_order(tmp_path, monkeypatch):
    finished = []

    def run(self, deck):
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
