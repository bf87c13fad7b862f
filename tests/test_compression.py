import math

import numpy as np
import pytest

from mesrx.compression import input_p1db


def test_straight_line_compression():
    power = np.arange(-40, -14, 1.0)
    gain = np.where(power <= -30, 20, 20 - 0.3 * (power + 30))
    assert input_p1db(power, gain) == pytest.approx(-30 + 1 / 0.3)


def test_smooth_compression():
    saturation = -20
    power = np.arange(-45, -10, 0.5)
    gain = 18 - 10 * np.log10(1 + 10 ** ((power - saturation) / 10))
    lowest = 10 ** ((power[0] - saturation) / 10)
    expected = saturation + 10 * math.log10(10**0.1 * (1 + lowest) - 1)
    assert input_p1db(power, gain) == pytest.approx(expected, abs=0.05)
    assert input_p1db(power[::-1], gain[::-1]) == pytest.approx(expected, abs=0.05)


def test_expansion_before_compression():
    power = [-40, -35, -30, -25, -20]
    gain = [18.0, 18.5, 18.2, 17.4, 16.4]
    assert input_p1db(power, gain) == pytest.approx(-25 + 0.4 / 1.0 * 5)


def test_never_compresses():
    with pytest.raises(ValueError, match="never compresses"):
        input_p1db([-40, -30, -20], [18.0, 17.8, 17.1])


@pytest.mark.parametrize(
    "power, gain",
    [([-30], [18.0]), ([-40, -20, -30], [18, 16, 17]), ([-40, -40, -30], [18, 18, 16]), ([-40, -30], [18.0])],
)
def test_bad_sweeps(power, gain):
    with pytest.raises(ValueError):
        input_p1db(power, gain)


def stepped_record(gains_db, powers, phases=(0, 120, 240), flo=61e9, cycles=120, points_per_cycle=16):
    """IF difference of a homodyne run stepped through powers, each at every phase."""
    from mesrx.homodyne import available_voltage

    period = 1 / flo
    count = len(phases)
    time = np.arange(0, len(powers) * count * cycles * period, period / points_per_cycle)
    segment = np.minimum((time / (cycles * period)).astype(int), count * len(powers) - 1)
    level, phase = segment // count, np.radians(np.asarray(phases, dtype=float))[segment % count]
    amplitude = np.array([10 ** (g / 20) * available_voltage(p) for g, p in zip(gains_db, powers)])
    ripple = 0.01 * np.cos(2 * np.pi * 2 * flo * time)
    return time, amplitude[level] * np.cos(phase - 0.3) + 0.004 + ripple


def test_level_gains_read_each_power():
    from mesrx.compression import level_gains

    powers = [-40, -25, -22, -19]
    gains = [20.0, 19.6, 18.7, 17.2]
    time, vdiff = stepped_record(gains, powers)
    measured = level_gains(time, vdiff, powers, 61e9, 120, 10)
    assert measured == pytest.approx(gains, abs=0.05)
    assert input_p1db(powers, measured) == pytest.approx(-25 + 0.6 / 0.9 * 3, abs=0.1)


def test_level_gains_with_quarter_turns():
    from mesrx.compression import level_gains

    powers = [-40, -20]
    gains = [20.0, 18.0]
    quarters = (0, 90, 180, 270)
    time, vdiff = stepped_record(gains, powers, quarters)
    assert level_gains(time, vdiff, powers, 61e9, 120, 10, quarters) == pytest.approx(gains, abs=0.05)
    # read with the wrong phase count, the levels run into each other
    with pytest.raises(ValueError):
        level_gains(time, vdiff, powers + [-10], 61e9, 120, 10)


def test_level_gains_refuse_a_short_record():
    from mesrx.compression import level_gains

    powers = [-40, -25]
    time, vdiff = stepped_record([20.0, 19.0], powers)
    keep = time < time[-1] / 2
    with pytest.raises(ValueError):
        level_gains(time[keep], vdiff[keep], powers, 61e9, 120, 10)
