import numpy as np
import pytest

from mesrx.headroom import extremes, main, runs


def test_extremes_within_the_window_only():
    time = np.linspace(0, 10e-9, 1001)
    record = {
        "time": time,
        "c": 1.2 + 0.2 * np.sin(2 * np.pi * 1e9 * time) + np.where(time > 8e-9, 1.0, 0.0),
        "b": np.full_like(time, 0.9),
        "e": np.full_like(time, 0.1),
    }
    rows = extremes(record, [("xq", "c", "b", "e"), ("xg", "c", "b", "0")], 1e-9, 7e-9)
    (_, vce, vcb), (_, vce_ground, _) = rows
    assert vce == pytest.approx(1.3, abs=1e-3)
    assert vcb == pytest.approx(0.1, abs=1e-3)
    assert vce_ground == pytest.approx(1.4, abs=1e-3)


def test_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    record = {"time": time, "c": time, "b": time, "e": time}
    with pytest.raises(ValueError):
        extremes(record, [("xq", "c", "b", "e")], 2e-9, 3e-9)


def test_one_run_without_lo_or_rf():
    assert runs(None, None) == [("off", {})]
    assert runs([57e9, 64e9], -10) == [
        ("57ghz", {"FLO": "5.7e+10", "PRF": "-10"}),
        ("64ghz", {"FLO": "6.4e+10", "PRF": "-10"}),
    ]


def test_lo_without_rf_power_is_refused():
    with pytest.raises(SystemExit):
        main(["--flo", "57e9", "--window", "receive", "0", "1e-9"])
