# ------------------------------------------------------------------
# test_crosstalk.py  receiver flags and the released victim
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from prelay import cells, crosstalk, grids, measure, netlist, wire
from prelay.noise import margins as noise
from prelay.spice import Engine

ROOT = Path(__file__).resolve().parent.parent

# Typed from the paper's section 3, not read from the wire file.
C_COUPLING, C_SELF = 0.624, 1.56      # pF/mm


@pytest.fixture(scope="module")
def setting(tmp_path_factory, models):
    build = tmp_path_factory.mktemp("build")
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    netlist.write_all(cell_list, build, log=lambda text: None)
    return {"build": build, "cells": cell_list, "models": models,
            "line": wire.read(ROOT / "wires" / "paper.yaml"),
            "grids": grids.load(ROOT / "cells" / "grids.yaml")}


# ---- flags ------------------------------------------------------------

@pytest.mark.parametrize("margin, flag", [(0.301, False), (0.299, True)])
def test_flag_with_the_margin_just_above_and_below_the_peak(margin, flag):
    assert crosstalk.flagged(0.300, margin) is flag


def test_hvt_receiver_at_1v8_flags_a_low_victim_and_not_a_high_one(setting):
    """Margins from the hvt sweep at tt_025C_1v80 (NM_L 651 mV, NM_H
    881 mV), taken through the code that assigns them, so that swapped
    margins reverse both flags."""
    sweeps = noise.margin_sessions(setting["cells"], setting["models"], setting["build"],
                                   corner_name="tt_025C_1v80", library="prelay",
                                   flavours=["hvt"])
    outputs = Engine(setting["build"], jobs=1).run_all([sweep.deck for sweep in sweeps])
    table = noise.margin_records(sweeps, outputs)
    receiver = next(cell for cell in setting["cells"].cells
                    if cell.name == "prelay_rpt_hvt_7")
    low = crosstalk.receiver_margin(table, receiver, "tt_025C_1v80", "low")
    high = crosstalk.receiver_margin(table, receiver, "tt_025C_1v80", "high")
    assert crosstalk.flagged(0.75, low) and not crosstalk.flagged(0.75, high)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_is_the_highest_peak_over_margin(order):
    rows = [{"name": "near", "peak": 0.40, "margin": 0.58},
            {"name": "over", "peak": 0.30, "margin": 0.25}]
    assert crosstalk.worst([rows[index] for index in order])["name"] == "over"


def test_missing_margin_names_the_receiver_flavour_and_corner(setting):
    receiver = next(cell for cell in setting["cells"].cells
                    if cell.name == "prelay_rpt_lvt_8")
    table = {"hvt": {"tt_025C_1v80": {"stages": {}}}}
    with pytest.raises(crosstalk.CrosstalkError,
                       match="prelay_rpt_lvt_8: no noise margin of lvt inverter at "
                             "ss_100C_1v60"):
        crosstalk.receiver_margin(table, receiver, "ss_100C_1v60", "low")


# ---- decks and their output ----------------------------------------------

def released_deck(setting):
    return crosstalk.case_deck(crosstalk.RELEASED, setting["cells"], setting["line"],
                               setting["models"], setting["grids"], states=("low",),
                               lengths=(1.0,))


def test_garbled_output_fails(setting):
    deck = released_deck(setting)[0]
    lines = ["point = 0", "vstart_0 = 0", "vext_0 = 0.5x1", "aswung_0 = 1.8",
             "celsius_0 = 25", "supply_0 = 1.8", measure.DONE]
    with pytest.raises(measure.MeasureError, match="vext garbled"):
        measure.parse("\n".join(lines) + "\n", deck)


@pytest.mark.parametrize("values, message", [
    ({"vstart": 0.02, "vext": 0.1, "aswung": 1.8}, "victim starts at 0.0200 V"),
    ({"vstart": 0.0, "vext": 0.1, "aswung": 1.6}, "aggressor ends at 1.6000 V")])
def test_victim_off_its_rail_or_an_aggressor_short_of_its_swing_fails(setting, values,
                                                                     message):
    deck, _, victim_corner, aggressor_corner, _ = released_deck(setting)
    output = type("Output", (), {"values": [values]})()
    with pytest.raises(crosstalk.CrosstalkError, match=message):
        crosstalk.peaks(deck, output, victim_corner, aggressor_corner)


def test_released_victim_against_charge_sharing_by_hand(setting):
    # 0.624 / (0.624 + 1.56) of a 1.8 V swing is 514.3 mV
    deck, _, victim_corner, aggressor_corner, _ = released_deck(setting)
    (output,) = Engine(setting["build"], jobs=1).run_all([deck])
    (peak,) = crosstalk.peaks(deck, output, victim_corner, aggressor_corner)
    assert peak == pytest.approx(C_COUPLING / (C_COUPLING + C_SELF) * 1.8, rel=0.05)


@pytest.mark.parametrize("share, passes", [(1.049, True), (1.051, False), (0.951, True),
                                           (0.949, False)])
def test_released_check_limit_is_five_percent_either_way(share, passes):
    figure = C_COUPLING / (C_COUPLING + C_SELF) * 1.8
    assert crosstalk.released_check(figure * share, 1.8)["pass"] is passes
