# ------------------------------------------------------------------
# test_wire.py  wire files, unit reader and the line model
# ------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from prelay import wire

ROOT = Path(__file__).resolve().parent.parent
PAPER = ROOT / "wires" / "paper.yaml"
MET3 = ROOT / "wires" / "sky130_met3.yaml"

# Typed from the paper (sections 3 and 4) and from setRC.tcl, not read
# through the unit reader, in F, H and ohm per mm.
PAPER_VALUES = {"r": 1.59, "l": 0.32e-9, "c": 0.16e-12, "c_coupling": 6.24e-13,
                "c_self": 1.56e-12}
MET3_VALUES = {"r": 156.7, "c": 2.14962e-13}


# ---- wire files -------------------------------------------------------

@pytest.mark.parametrize("key", sorted(PAPER_VALUES))
def test_paper_values_against_typed_constants(key):
    found = getattr(wire.read(PAPER), key)
    assert found == pytest.approx(PAPER_VALUES[key], rel=1e-12), \
        f"{key} read as {found:g} per mm, typed {PAPER_VALUES[key]:g} per mm"


def test_coupling_is_624_ff_per_mm():
    found = wire.read(PAPER).c_coupling
    assert found == pytest.approx(6.24e-13, rel=1e-12), \
        f"c_coupling read as {found:g} F/mm, typed 6.24e-13 F/mm"


def test_met3_values_against_typed_constants():
    found = wire.read(MET3)
    assert (found.r, found.c) == pytest.approx((MET3_VALUES["r"], MET3_VALUES["c"]), rel=1e-12)
    assert found.l is None and found.c_coupling is None


def test_paper_file_states_the_inductance_reading():
    assert "nH/mm" in wire.read(PAPER).inductance_reading


@pytest.mark.parametrize("text, value", [("1 fF/mm", 1e-15), ("1 pF/mm", 1e-12),
                                         ("1 nF/mm", 1e-9), ("1 uF/mm", 1e-6),
                                         ("1 mF/mm", 1e-3), ("1 kF/mm", 1e3),
                                         ("2 F/um", 2e3), ("0.5 fF/um", 0.5e-12)])
def test_accepted_prefixes_and_lengths(text, value):
    assert wire.quantity(text, "capacitance", "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("1.59", "not a number with a unit"),
    ("1.59 V/mm", "not a number with a unit"),
    ("624 aF/mm", "unknown prefix 'a'"),
    ("624 MF/mm", "unknown prefix 'M'"),
    ("0.16 pH/mm", "is in H, the key needs a capacitance in F"),
    ("1 pF/cm", "not per mm or per um"),
    ("-0.16 pF/mm", "must be positive"),
    ("0 pF/mm", "must be positive"),
    (0.16, "as a string")])
def test_rejected_values_name_the_file_and_key(tmp_path, text, message):
    path = tmp_path / "bad.yaml"
    value = f'"{text}"' if isinstance(text, str) else text
    path.write_text("name: bad\nsource: test\nvalues:\n"
                    "  r: {value: \"1 ohm/mm\", source: test}\n"
                    f"  c: {{value: {value}, source: test}}\n")
    with pytest.raises(wire.WireError, match=f"bad.yaml: key 'c'.*{message}"):
        wire.read(path)


@pytest.mark.parametrize("values, message", [
    ("  c: {value: \"1 pF/mm\", source: test}\n", "missing key 'r'"),
    ("  r: {value: \"1 ohm/mm\", source: test}\n  c: {value: \"1 pF/mm\", source: test}\n"
     "  g: {value: \"1 pF/mm\", source: test}\n", "unknown key 'g'"),
    ("  r: {value: \"1 ohm/mm\"}\n  c: {value: \"1 pF/mm\", source: test}\n",
     "key 'r': missing key 'source'")])
def test_missing_or_unknown_key_fails(tmp_path, values, message):
    path = tmp_path / "keys.yaml"
    path.write_text("name: keys\nsource: test\nvalues:\n" + values)
    with pytest.raises(wire.WireError, match=f"keys.yaml.*{message}"):
        wire.read(path)


def test_inductance_without_its_reading_fails(tmp_path):
    path = tmp_path / "unread.yaml"
    path.write_text("name: unread\nsource: test\nvalues:\n"
                    "  r: {value: \"1 ohm/mm\", source: test}\n"
                    "  l: {value: \"1 nH/mm\", source: test}\n"
                    "  c: {value: \"1 pF/mm\", source: test}\n")
    with pytest.raises(wire.WireError, match="inductance_reading"):
        wire.read(path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(wire.WireError, match="nokit.yaml"):
        wire.read(tmp_path / "nokit.yaml")
    (tmp_path / "garbled.yaml").write_text("values: [\n")
    with pytest.raises(wire.WireError, match="garbled.yaml"):
        wire.read(tmp_path / "garbled.yaml")


# ---- line model ---------------------------------------------------------

def test_paper_line_at_one_mm_by_hand():
    # a = 1.59 ohm * 0.16 pF and b = 0.32 nH * 0.16 pF; the positive root
    # x = 4.392e22 rad2/s2 of b^2 x^2 + (a^2 - 2 b) x + 1 - 1/0.8^2 = 0
    # gives 2 pi / sqrt(x) = 29.98 ps.
    a, b = wire.coefficients(wire.read(PAPER), 1.0)
    assert a == pytest.approx(0.2544e-12, rel=1e-9)
    assert b == pytest.approx(5.12e-23, rel=1e-9)
    tau = wire.tau_oci(a, b)
    assert tau == pytest.approx(29.98e-12, abs=0.005e-12)
    assert wire.magnitude(a, b, 2 * math.pi / tau) == pytest.approx(0.8, abs=1e-6)


def test_no_inductance_gives_the_b_zero_limit():
    a, b = wire.coefficients(wire.read(MET3), 1.0)
    assert b == 0
    limit = 2 * math.pi * a / math.sqrt(1 / 0.8 ** 2 - 1)
    assert wire.tau_oci(a, 0.0) == pytest.approx(limit, rel=1e-12)
    assert wire.tau_oci(a, a ** 2 * 1e-9) == pytest.approx(limit, rel=1e-6)


@pytest.mark.parametrize("share, met", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_lemma_2_just_above_and_below_tau_oci(share, met):
    a, b = wire.coefficients(wire.read(PAPER), 2.0)
    assert wire.meets(a, b, wire.tau_oci(a, b) * share) is met


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1, 1.2])
def test_beta_outside_zero_to_one_fails(beta):
    with pytest.raises(wire.WireError, match="beta must lie between 0 and 1"):
        wire.tau_oci(0.25e-12, 5e-23, beta)
    with pytest.raises(wire.WireError, match="beta must lie between 0 and 1"):
        wire.meets(0.25e-12, 5e-23, 30e-12, beta)


@pytest.mark.parametrize("length", [0.0, -1.0])
def test_length_that_is_not_positive_fails(length):
    with pytest.raises(wire.WireError, match="length must be positive"):
        wire.coefficients(wire.read(PAPER), length)


def test_elmore_by_hand():
    # 800 ohm * 1.6 pF + 15.9 ohm * 1.6 pF / 2 at 10 mm
    found = wire.elmore(wire.read(PAPER), 10.0, 800.0)
    assert found == pytest.approx(800 * 1.6e-12 + 15.9 * 1.6e-12 / 2, rel=1e-12)


# ---- report ------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_farthest_ratio_either_side_of_one(order):
    rows = [{"name": "low", "ratio": 0.5}, {"name": "high", "ratio": 1.5}]
    picked = wire.farthest([rows[index] for index in order], "ratio")
    assert picked["name"] == "low"


def test_farthest_of_no_rows_or_a_ratio_not_positive_fails():
    with pytest.raises(wire.WireError, match="no rows"):
        wire.farthest([], "ratio")
    with pytest.raises(wire.WireError, match="must be positive"):
        wire.farthest([{"ratio": 0.0}], "ratio")


# ---- source resistance -----------------------------------------------------

LIBERTY = """library (check) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell (c) {
        pin (Y) {
            timing () {
                related_pin : "A";
                cell_rise (t) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, %s", "0.5, 0.6, 0.9");
                }
                cell_fall (t) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, %s", "0.5, 0.6, 0.9");
                }
            }
        }
    }
}
"""


def test_output_resistance_from_the_last_load_interval(tmp_path):
    # a rise slope of ln 2 ns/pF is 1 kohm over ln 2, the fall slope is
    # twice it, and the mean is 1.5 kohm
    rise = 0.02 + 0.09 * math.log(2)
    fall = 0.02 + 0.18 * math.log(2)
    text = LIBERTY.replace("%s", f"{rise:.9f}", 1).replace("%s", f"{fall:.9f}", 1)
    (tmp_path / "check.lib").write_text(text)
    assert wire.output_resistance(tmp_path / "check.lib", "c") == pytest.approx(1500.0,
                                                                                rel=1e-6)
    with pytest.raises(wire.WireError, match="0 cells named nokit"):
        wire.output_resistance(tmp_path / "check.lib", "nokit")


@pytest.mark.parametrize("a, b", [(0.2544e-12, 5.12e-23), (25.44e-12, 5.12e-21),
                                  (1e-11, 1e-23)])
def test_root_equals_the_closed_form_on_both_sides_of_a2_equal_2b(a, b):
    excess = 1 / 0.8 ** 2 - 1
    x = ((2 * b - a ** 2) + math.sqrt((a ** 2 - 2 * b) ** 2 + 4 * b ** 2 * excess)) \
        / (2 * b ** 2)
    assert wire.tau_oci(a, b) == pytest.approx(2 * math.pi / math.sqrt(x), rel=1e-9)
