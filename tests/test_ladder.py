# ------------------------------------------------------------------
# test_ladder.py  RLC ladder against distributed-line figures
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from prelay import measure, wire
from prelay.spice import Engine

ROOT = Path(__file__).resolve().parent.parent

# The paper's line typed here (1.59 ohm, 0.32 nH and 0.16 pF per mm), so
# that a slip of the unit reader shows as a miss.
R_MM, L_MM, C_MM = 1.59, 0.32e-9, 0.16e-12


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    paper = wire.read(ROOT / "wires" / "paper.yaml")
    chosen = [case for case in wire.cases([paper], 800.0) if case.source_ohm == 0]
    deck = wire.ladder_deck(chosen)
    (output,) = Engine(tmp_path_factory.mktemp("build"), jobs=1).run_all([deck])
    return {case.inductive: found for case, found in zip(chosen, wire.ladder_delays(output))}


def test_rc_ladder_gives_the_distributed_line_delay(delays):
    # 0.38 R C d^2 at 10 mm: 0.38 * 15.9 ohm * 1.6 pF = 9.67 ps
    expected = 0.38 * R_MM * C_MM * 10.0 ** 2
    assert delays[False][-1] == pytest.approx(expected, rel=0.05)


def test_rlc_ladder_far_end_crosses_at_the_time_of_flight(delays):
    # d sqrt(L C) at 10 mm: 10 * sqrt(0.32 nH * 0.16 pF) = 71.6 ps
    expected = 10.0 * (L_MM * C_MM) ** 0.5
    assert delays[True][-1] == pytest.approx(expected, rel=0.05)


def test_ladder_output_with_a_missing_measure_fails():
    paper = wire.read(ROOT / "wires" / "paper.yaml")
    deck = wire.ladder_deck(wire.cases([paper], 800.0)[:1])
    lines = ["point = 0"] + [f"{name}_0 = 1e-12" for name in deck.measures
                             if name != "delay4"] + [measure.DONE]
    with pytest.raises(measure.MeasureError, match="measure delay4 missing"):
        measure.parse("\n".join(lines) + "\n", deck)
