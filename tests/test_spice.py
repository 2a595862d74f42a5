# ------------------------------------------------------------------
# test_spice.py  run engine, cache keys and re-measurement
# ------------------------------------------------------------------
import pytest

from prelay import measure, spice
from prelay.spice import Deck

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
    assert lines[-1] == "  decks 3 of 3, points 3 of 3"
    assert sorted(p.name for p in (tmp_path / "build" / "runs").iterdir()) == ["w0", "w1"]
