# ------------------------------------------------------------------
# test_propagation.py  propagated glitch peak and half-peak width
# ------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from prelay import cells, kit, spice
from prelay.noise import glitch, propagation
from prelay.noise.propagation import PropagationError

TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9


def test_peak_is_toward_the_other_rail_whatever_the_kick_and_its_order():
    # a 107.6 mV kick below a low rail and a 58.7 mV dip toward vdd (N1)
    kick_first = [0.0, -0.1076, 0.0, 0.0587, 0.0, 0.0, 0.0]
    dip_first = [0.0, 0.0587, 0.0, -0.1076, 0.0, 0.0, 0.0]
    for volts in (kick_first, dip_first):
        height, _ = propagation.peak(volts, 0.0, 1.0)
        assert height == pytest.approx(0.0587)
    # an output resting high: a kick above vdd and a dip toward 0 V
    for volts in ([1.8, 1.9, 1.8, 1.75, 1.8, 1.8, 1.8], [1.8, 1.75, 1.8, 1.9, 1.8, 1.8, 1.8]):
        height, _ = propagation.peak(volts, 1.8, -1.0)
        assert height == pytest.approx(0.05)


def test_half_peak_width_of_a_triangle_by_hand():
    volts = [0.0, 0.0, 0.4, 0.0, 0.0, 0.0, 0.0]
    found = propagation.measure(TIMES, volts, 0.0, 1.0, "test")
    assert found.peak == pytest.approx(0.4)
    assert found.width == pytest.approx(1e-9)
    high = propagation.measure(TIMES, [1.2 - v for v in volts], 1.2, -1.0, "test")
    assert high.peak == pytest.approx(0.4) and high.width == pytest.approx(1e-9)


def test_waveform_that_ends_before_it_returns_has_no_width():
    volts = [0.0, 0.0, 0.1, 0.3, 0.4, 0.35, 0.25]
    with pytest.raises(PropagationError, match="ends before the output returns"):
        propagation.measure(TIMES, volts, 0.0, 1.0, "test")


def test_output_that_only_kicks_has_no_width():
    with pytest.raises(PropagationError, match="never leaves its rail"):
        propagation.measure(TIMES, [0.0, -0.1, 0.0, 0.0, 0.0, 0.0, 0.0], 0.0, 1.0, "test")


WAVE = """* title
wave begin 0
Index   time            v(y)
----------------------------
0       0.0000000000e+00        1.8000000000e+00
1       1.0000000000e-10        1.7000000000e+00
2       2.0000000000e-10        1.8000000000e+00
wave end 0
"""


def test_printed_waveform_is_read_and_garbled_or_missing_ones_fail():
    ((times, volts),) = propagation.waves(WAVE, "* title", 1)
    assert list(volts) == [1.8, 1.7, 1.8] and times[-1] == pytest.approx(2e-10)
    for text, message in ((WAVE.replace("1.7000000000e+00", "1.7x"), "garbled"),
                          (WAVE.replace("2       2.0", "3       2.0"), "garbled"),
                          (WAVE.replace("wave end 0\n", ""), "cut short"),
                          (WAVE + WAVE, "not expected"),
                          ("* title\n", "no waveform of point 0")):
        with pytest.raises(PropagationError, match=message):
            propagation.waves(text, "* title", 1)


HAND = """* inv_1 glitch read by ngspice's own measures
.lib "{models}" ff
.include "{netlist}"
.temp -40
vvpwr vpwr 0 1.95
vvpb vpb 0 1.95
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 100p 0 {apex} {height} {end} 0)
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
cload y 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran lowest min v(y)
meas tran highest max v(y)
echo "lowest = $&lowest"
echo "highest = $&highest"
quit
.endc
.end
"""


def test_peak_from_the_printed_waveform_equals_a_direct_run_read_by_hand(tmp_path, models,
                                                                        calibration):
    # At 20 ps the glitch kicks the resting-high output above vdd before it
    # dips it, so taking the maximum in place of the minimum fails here.
    inverter = next(cell for cell in calibration.cells if cell.name == "sky130_fd_sc_hd__inv_1")
    corner = cells.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    arc = glitch.arcs(inverter, "A", "low")[0]
    width, load, height = 0.02, 0.002, 0.9
    scale = {"time": 1e-9, "capacitance": 1e-12}
    part = glitch.part(arc, corner, models, (0.2, 0.0), scale,
                       [glitch.Search(width, load, height, steps=0)], wave=True)
    (session,) = spice.sessions([part], 1)
    output = spice.Engine(tmp_path / "build", jobs=1).run(session.deck)
    ((times, volts),) = propagation.waves(output.text, session.deck.text.splitlines()[0], 1)
    found = propagation.measure(times, volts, 1.95, -1.0, "test")

    step, stop = glitch.step_and_stop(width * 1e-9, 0.2e-9)
    deck = HAND.format(models=models, netlist=kit.spice("sky130_fd_sc_hd"),
                       apex=f"{glitch.T0 + width * 1e-9:.6g}", height=height,
                       end=f"{glitch.T0 + 2 * width * 1e-9:.6g}", load=f"{load * 1e-12:g}",
                       step=f"{step:.6g}", stop=f"{stop:.6g}")
    (tmp_path / "hand.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True,
                          text=True, check=True)
    read = {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in done.stdout.splitlines() if line.startswith(("lowest =", "highest ="))}
    assert read["highest"] > 1.95 + 0.02
    assert found.peak == pytest.approx(1.95 - read["lowest"], abs=2e-3)
    assert found.peak > 0.05
