# ------------------------------------------------------------------
# test_kit.py  kit header reader and kit views
# ------------------------------------------------------------------
import pytest

from prelay import kit

HEADER = """library ("header_test") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("x") {
    }
}
"""


def write(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def test_kit_header_values(header):
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert header.derate == 1.0
    assert header.scale["time"] == pytest.approx(1e-9)
    assert header.scale["capacitance"] == pytest.approx(1e-12)
    assert header.scale["power"] == pytest.approx(1e-9)
    assert header.scale["energy"] == pytest.approx(1e-12)


def test_written_header_is_read(tmp_path):
    read = kit.read_header(write(tmp_path, HEADER))
    assert read.derate == 0.5
    assert read.level("slew_upper_threshold", "rise", 1.8) == pytest.approx(1.44)


@pytest.mark.parametrize("name", kit.THRESHOLDS + kit.UNITS)
def test_header_without_a_threshold_or_unit_fails(tmp_path, name):
    lines = [line for line in HEADER.splitlines() if not line.strip().startswith(name)]
    with pytest.raises(kit.KitError, match=name):
        kit.read_header(write(tmp_path, "\n".join(lines)))


def test_garbled_header_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_header(write(tmp_path, HEADER.replace('time_unit : "1ns";', 'time_unit : "1 fortnight";')))
    with pytest.raises(kit.KitError):
        kit.read_header(write(tmp_path, HEADER.replace("{", "(", 1)))


def test_slew_thresholds_out_of_order_fail(tmp_path):
    text = HEADER.replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 10.0")
    with pytest.raises(kit.KitError, match="out of order"):
        kit.read_header(write(tmp_path, text))


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spice("nokit")


def test_kit_index_and_area():
    index = kit.kit_index("sky130_fd_sc_hd", "tt_025C_1v80", "sky130_fd_sc_hd__nand2_2")
    assert set(index) == {"A", "B"}
    assert len(index["A"][0]) == 7 and index["A"][0][0] == pytest.approx(0.01)
    assert kit.lef_area("sky130_fd_sc_hd", "sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)
