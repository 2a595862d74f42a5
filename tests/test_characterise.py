# ------------------------------------------------------------------
# test_characterise.py  deck plans, steps and settling checks
# ------------------------------------------------------------------
import pytest

from prelay import characterise, measure


def test_time_step_bounds():
    assert characterise.time_step(10e-12, 1e-9) == characterise.STEP_MIN
    assert characterise.time_step(100e-12, 1e-9) == pytest.approx(4e-12)
    assert characterise.time_step(2.5e-9, 1e-9) == characterise.STEP_LIMIT
    assert characterise.time_step(2.5e-9, 40e-9) == pytest.approx(100e-12)


def test_window_grows_with_load():
    assert characterise.window((1.0, 10.0), 0.5) == pytest.approx(6.0)


def test_settled_output_just_past_one_percent_fails():
    characterise._settled(1.8, 1.8 - 0.0179, 1.8, "here")
    with pytest.raises(measure.MeasureError, match="here"):
        characterise._settled(1.8, 1.8 - 0.0181, 1.8, "here")


def test_delay_decks_cover_every_arc_edge_and_state(calibration, header, models):
    nand = next(c for c in calibration.cells if c.name.endswith("nand2_2"))
    points = {pin: {edge: [(0.01, 0.001), (0.1, 0.01)] for edge in ("rise", "fall")}
              for pin in nand.inputs}
    jobs = characterise.delay_jobs(nand, calibration.corners[0], header, models, points,
                                   (1.0, 10.0))
    assert sorted(job.key for job in jobs) == [
        ("A", "fall", "B"), ("A", "rise", "B"), ("B", "fall", "A"), ("B", "rise", "A")]
    text = next(job.deck.text for job in jobs if job.key == ("A", "rise", "B"))
    assert "vB B 0 1.8" in text
    assert "meas tran tin when v(A)=0.9 fall=1" in text
    assert "meas tran thi when v(Y)=1.44 rise=1" in text
    assert text.count(".lib ") == 1


def test_ramp_share_follows_thresholds_and_derate(header):
    assert characterise._ramp_share(header, "rise") == pytest.approx(0.6)
