# ------------------------------------------------------------------
# test_noise_kit.py  kit dc_current contours and their levels
# ------------------------------------------------------------------
import numpy as np
import pytest

from prelay import kit
from prelay.noise import kit_reference as noise_kit, margins as noise
from prelay.noise.kit_reference import KitNoiseError, Table

HEADER = """library (x) {
    lu_table_template ("ccsn_dc") {
        variable_1 : "%s";
        variable_2 : "%s";
    }
}
"""
FORWARD = HEADER % ("input_voltage", "output_voltage")
SWAPPED = HEADER % ("output_voltage", "input_voltage")

# Rows over the input (-0.5 to 1 V), columns over the output (0 to 2 V).
# The four corners differ, and the row at 0 V crosses zero in the last
# interval inside the rails, at 0.5 + 0.5 * 0.6 / 0.8 = 0.875 V.
INPUTS = "-0.5, 0, 0.5, 1"
OUTPUTS = "0, 0.5, 1, 2"
ROWS = ["1.0, 0.8, 0.5, -0.5", "0.9, 0.6, -0.2, -1.0", "0.4, -0.1, -0.7, -1.2",
        "0.3, -0.5, -0.8, -1.5"]
BY_HAND = [0.875, 0.4, 0.1875]


def cell_text(rows=ROWS, first=INPUTS, second=OUTPUTS, stage=True):
    values = ", ".join(f'"{row}"' for row in rows)
    table = (f'ccsn_first_stage () {{ dc_current ("ccsn_dc") {{ index_1 ("{first}"); '
             f'index_2 ("{second}"); values ({values}); }} }}') if stage else ""
    return (f'cell ("c") {{ pin ("Y") {{ direction : "output"; timing () {{ '
            f'related_pin : "A"; {table} }} }} }}')


def table_of(text=None, header=FORWARD):
    transposed = noise_kit.orientation(header, "test")
    stages = noise_kit.first_stages(text or cell_text(), "c", "Y", "test")
    return noise_kit.read_tables(stages, "c", transposed, "test")["A"]


# ---- reading -----------------------------------------------------

def test_contour_by_hand():
    vin, vout = noise_kit.contour(table_of(), 1.0, "test")
    assert list(vin) == [0.0, 0.5, 1.0]
    assert vout == pytest.approx(BY_HAND)


def test_template_gives_the_input_axis():
    assert noise_kit.orientation(FORWARD, "test") is False
    assert noise_kit.orientation(SWAPPED, "test") is True
    with pytest.raises(KitNoiseError, match="not input_voltage and output_voltage"):
        noise_kit.orientation(HEADER % ("input_net_transition", "output_voltage"), "test")


def test_transposed_table_is_read_by_its_template():
    columns = [", ".join(row.split(", ")[k] for row in ROWS) for k in range(4)]
    flipped = table_of(cell_text(columns, OUTPUTS, INPUTS), SWAPPED)
    assert noise_kit.contour(flipped, 1.0, "test")[1] == pytest.approx(BY_HAND)
    with pytest.raises(KitNoiseError, match="0 zero crossings"):
        noise_kit.contour(table_of(header=SWAPPED), 1.0, "test")


def test_missing_first_stage_fails():
    with pytest.raises(KitNoiseError, match="0 ccsn_first_stage groups"):
        table_of(cell_text(stage=False))


@pytest.mark.parametrize("row, message", [("0.4, -0.1 -0.7, -1.2", "cannot read"),
                                          ("0.4, -0.1, -0.7", "3 entries for 4"),
                                          ("0.4, -0.1, nan, -1.2", "not finite")])
def test_garbled_values_row_fails(row, message):
    with pytest.raises(KitNoiseError, match=f"values row 3.*{message}"):
        table_of(cell_text(ROWS[:2] + [row] + ROWS[3:]))


# ---- crossings ---------------------------------------------------

@pytest.mark.parametrize("row, count", [([0.4, 0.1, 0.05, -1.2], 0),
                                        ([0.4, -0.1, 0.2, -1.2], 2)])
def test_one_crossing_inside_the_rails(row, count):
    table = table_of()
    currents = table.currents.copy()
    currents[2] = row
    with pytest.raises(KitNoiseError, match=f"{count} zero crossings .* input 0.5000 V"):
        noise_kit.contour(Table(table.inputs, table.outputs, currents), 1.0, "test")


def test_crossing_just_past_a_rail_is_taken_at_the_rail():
    outputs = np.array([0.0, 1.0, 2.0])
    near = Table(np.array([0.0, 0.5, 1.0]), outputs, np.array([[1, 1e-6, -1]] * 3, float))
    assert noise_kit.contour(near, 1.0, "test")[1] == pytest.approx([1.0] * 3)
    far = Table(near.inputs, outputs, np.array([[1, 1e-3, -1]] * 3, float))
    with pytest.raises(KitNoiseError, match="0 zero crossings"):
        noise_kit.contour(far, 1.0, "test")


# ---- levels ------------------------------------------------------

def test_levels_of_a_contour_are_those_of_noise_levels():
    inputs, outputs = np.linspace(-0.25, 1.25, 31), np.linspace(-0.5, 1.5, 9)
    curve = 1 / (1 + np.exp((inputs - 0.45) / 0.05))
    table = Table(inputs, outputs, curve[:, None] - outputs[None, :])
    inside = slice(5, 26)
    expected = noise.levels(inputs[inside], curve[inside], 1.0, "logistic")
    found = noise_kit.kit_levels(table, 1.0, "logistic")
    for name in ("vm", "vil", "vih", "vol", "voh"):
        assert getattr(found, name) == pytest.approx(getattr(expected, name), abs=1e-12)
    assert 0.25 < found.vil < found.vm < found.vih < 0.65


def test_kit_inv_1_switches_near_852_mv():
    path = kit.liberty("sky130_fd_sc_hd", "ff_n40C_1v95_ccsnoise")
    transposed = noise_kit.orientation(kit.header_text(path), path.name)
    stages = noise_kit.first_stages(kit.cell_text(path, "sky130_fd_sc_hd__inv_1"),
                                    "sky130_fd_sc_hd__inv_1", "Y", path.name)
    tables = noise_kit.read_tables(stages, "sky130_fd_sc_hd__inv_1", transposed, path.name)
    assert noise_kit.input_steps(tables["A"], 1.95) == pytest.approx([0.0975] * 20)
    found = noise_kit.kit_levels(tables["A"], 1.95, "inv_1")
    assert found.vm == pytest.approx(0.852, abs=0.001)


# ---- propagated noise waveforms ----------------------------------

def noise_text(high="0.5, 1.0, 0.6", low="0.3, 0.1, 0.2", times="1, 2, 3", extra=""):
    def vector(values):
        return (f'vector ("ccsn_pnlh") {{ index_1 ("0.9"); index_2 ("0.4"); '
                f'index_3 ("0.002"); index_4 ("{times}"); values ("{values}"); {extra} }}')
    stage = (f'ccsn_first_stage () {{ propagated_noise_high () {{ {vector(high)} }} '
             f'propagated_noise_low () {{ {vector(low)} }} }}')
    return (f'cell ("c") {{ pin ("Y") {{ direction : "output"; timing () {{ '
            f'related_pin : "A"; {stage} }} }} }}')


def test_extreme_is_the_least_of_a_high_and_the_greatest_of_a_low_waveform():
    for high, low in (("0.5, 1.0, 0.6", "0.3, 0.1, 0.2"), ("0.6, 1.0, 0.5", "0.2, 0.1, 0.3")):
        stages = noise_kit.first_stages(noise_text(high, low), "c", "Y", "test")
        found = noise_kit.read_propagated(stages, "c", "test")["A"]
        assert found["high"][0].extreme == 0.5 and found["low"][0].extreme == 0.3
        assert (found["high"][0].height, found["high"][0].width,
                found["high"][0].load) == (0.9, 0.4, 0.002)
    assert noise_kit.kit_peak(found["high"][0], "high", 1.8) == pytest.approx(1.3)
    assert noise_kit.kit_peak(found["low"][0], "low", 1.8) == pytest.approx(0.3)


@pytest.mark.parametrize("text, message", [
    (noise_text(high="0.5, 1.0"), "2 values for 3 index_4 points"),
    (noise_text(times="1, 3, 2"), "index_4 does not rise"),
    (noise_text(low="0.3, x, 0.2"), "cannot read"),
    (noise_text().replace('index_1 ("0.9")', 'index_1 ("0.9, 1.0")', 1),
     "index_1 holds 2 values"),
    (noise_text().replace('index_3 ("0.002"); ', "", 1), "no single index_3"),
    (noise_text().replace("propagated_noise_low", "propagated_noise_lox"),
     "propagated_noise_low: 0 groups"),
])
def test_garbled_noise_vector_fails(text, message):
    with pytest.raises(KitNoiseError, match=message):
        noise_kit.read_propagated(noise_kit.first_stages(text, "c", "Y", "test"), "c", "test")


def test_noise_template_must_name_its_four_axes():
    header = """library (x) {
    lu_table_template ("ccsn_pnlh") {
        variable_1 : "input_noise_height";
        variable_2 : "input_noise_width";
        variable_3 : "total_output_net_capacitance";
        variable_4 : "%s";
    }
}
"""
    noise_kit.check_noise_template(header % "time", "test")
    with pytest.raises(KitNoiseError, match="not input_noise_height"):
        noise_kit.check_noise_template(header % "input_net_transition", "test")


def test_kit_inv_1_output_arcs_rest_where_asked(calibration):
    inverter = next(cell for cell in calibration.cells if cell.name == noise_kit.CELLS[0])
    assert noise_kit.output_arc(inverter, "A", "high").level == "low"
    assert noise_kit.output_arc(inverter, "A", "low").level == "high"
