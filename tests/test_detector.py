import numpy as np
import pytest

from mesrx.detector import fit_phases, worst_phase_deg, worst_step
from mesrx.detector_bench import DETECTOR, FOUR_TONE, SEGMENT, TONE, VERDICT, at, current_steps, verdicts
from mesrx.rawfile import RawFileError

QUARTER_TURNS = np.array([0, 90, 180, 270])


def steps(a, b, theta0_deg):
    return a + b * np.cos(np.radians(QUARTER_TURNS - theta0_deg))


def test_leakage_between_the_samples():
    samples = steps(30, 8, 45)
    assert samples.min() == pytest.approx(30 - 8 / np.sqrt(2))
    fit = fit_phases(samples)
    assert worst_step(fit) == pytest.approx(22)
    assert worst_phase_deg(fit) == pytest.approx(225)


@pytest.mark.parametrize("theta0_deg", [0, 10, 100, 190, 280, 315])
def test_every_quadrant(theta0_deg):
    fit = fit_phases(steps(40, 5, theta0_deg))
    assert (fit.a, fit.b) == pytest.approx((40, 5))
    assert fit.theta0 == pytest.approx(theta0_deg)
    assert worst_phase_deg(fit) == pytest.approx((theta0_deg + 180) % 360)


def test_no_leakage():
    fit = fit_phases([25, 25, 25, 25])
    assert worst_step(fit) == pytest.approx(25)


def test_uneven_phases():
    phases = np.array([0, 60, 150, 250])
    samples = 30 + 8 * np.cos(np.radians(phases - 45))
    fit = fit_phases(samples, phases)
    assert worst_step(fit) == pytest.approx(22)
    assert worst_phase_deg(fit) == pytest.approx(225)


def test_bad_steps():
    with pytest.raises(ValueError):
        fit_phases([30, 31, 29])
    with pytest.raises(ValueError):
        fit_phases([30, 31, float("nan"), 29])


def test_read_past_the_droop_run():
    record = {"time": np.array([0.0, 1.01e-6]), "xdut.mux_out": np.array([0.5, 0.49])}
    assert at(record, "xdut.mux_out", 1.01e-6) == pytest.approx(0.49)
    with pytest.raises(RawFileError):
        at(record, "xdut.mux_out", 1.016e-6)


def win_ok_record(rise_after_tone, vddd=1.32):
    """WIN_OK low until rise_after_tone past the tone's start, then at vddd within 0.2 ns."""
    time = np.linspace(0, VERDICT + 1e-9, 2001)
    return {"time": time, "win_ok": vddd * np.clip((time - TONE - rise_after_tone) / 0.2e-9, 0, 1)}


def test_verdicts_read_five_ns_after_the_tone():
    quiet = win_ok_record(1.0)
    assert VERDICT - TONE == pytest.approx(5e-9)
    assert verdicts(win_ok_record(4.7e-9), quiet, 1.32) == (True, False)
    assert verdicts(win_ok_record(5.2e-9), quiet, 1.32) == (False, False)
    assert verdicts(win_ok_record(4.7e-9), win_ok_record(4.7e-9), 1.32) == (True, True)


def test_current_steps_average_out_the_ripple():
    time = np.arange(0, FOUR_TONE + 4 * SEGMENT, 1e-12)
    rises = [3e-6, 5e-6, 1e-6, -1e-6]
    level = np.where(time < FOUR_TONE, 0.0, 1.0) * np.choose(
        np.clip(((time - FOUR_TONE) // SEGMENT).astype(int), 0, 3), rises)
    ripple = 20e-6 * np.cos(2 * np.pi * 122e9 * time)
    record = {"time": time, DETECTOR[0]: 50e-6 + level / 2 + ripple, DETECTOR[1]: 50e-6 + level / 2}
    assert current_steps(record, 4) == pytest.approx(rises, abs=0.1e-6)
    with pytest.raises(ValueError):
        current_steps(record, 5)
