import math

import numpy as np
import pytest

from mesrx import model


def test_friis_two_stages():
    # 3 dB then 10 dB of gain, then a stage of noise factor 5
    assert model.friis([(2.0, 10.0), (5.0, 1.0)]) == pytest.approx(2.4)


def test_friis_order_of_unequal_stages():
    quiet_first = model.friis([(2.0, 10.0), (4.0, 2.0)])
    noisy_first = model.friis([(4.0, 2.0), (2.0, 10.0)])
    assert quiet_first == pytest.approx(2.3)
    assert noisy_first == pytest.approx(4.5)


def test_friis_refuses_what_is_not_physical():
    with pytest.raises(ValueError):
        model.friis([])
    with pytest.raises(ValueError):
        model.friis([(0.5, 10.0)])
    with pytest.raises(ValueError):
        model.friis([(2.0, 0.0), (2.0, 1.0)])


def test_lo_path_density_over_both_sidebands():
    assert model.lo_path_density(1e-22, 50.0) == pytest.approx(5e-19)
    assert model.lo_path_density(1e-22, -100.0) == pytest.approx(2e-18)


def test_dsb_noise_of_a_noiseless_rf_part():
    # IF noise equal to the source's converted noise doubles the noise factor
    gain = 12.0
    if_density = model.thermal_density(50.0) * gain**2 / 2
    assert model.dsb_noise_factor(1.0, if_density, gain) == pytest.approx(2.0)
    assert model.dsb_noise_factor(1.0, 2 * if_density, gain) == pytest.approx(3.0)
    assert model.dsb_noise_factor(1.0, if_density, 2 * gain) == pytest.approx(1.25)


def test_rf_noise_factor_at_t0_and_warm():
    assert model.rf_noise_factor(3.0, 1.0, model.T0 - model.KELVIN) == pytest.approx(3.0)
    # a hot source makes more noise, so the same excess weighs less
    hot = 85.0
    assert model.rf_noise_factor(3.0, 1.0, hot) == pytest.approx(1 + 2 * (hot + model.KELVIN) / model.T0)


def test_open_port_doubles_a_matched_thru():
    assert model.loaded_voltage_gain(0, 1, 1, 0) == pytest.approx(2.0)
    assert model.loaded_voltage_gain(0, 1, 1, 0, gamma_load=0) == pytest.approx(1.0)
    # a reflecting output port is seen through the two-port
    assert model.input_reflection(0, 1, 1, 0.5, gamma_load=1) == pytest.approx(2.0)


def test_cascade_gain_multiplies_magnitudes():
    assert model.cascade_gain(-2 + 0j, 3.0, 0.5) == pytest.approx(3.0)


def test_merged_conversion_gain():
    assert model.merged_conversion_gain(0.04, 0.01j) == pytest.approx(4.0)
    assert model.merged_conversion_gain(0.04, -0.02) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        model.merged_conversion_gain(0.04, 0.0)


def test_driven_reflection_of_known_loads():
    # a 50 ohm source into 50, 100 and 25 ohm, and into an open port
    assert model.driven_reflection(0.5, 1.0) == pytest.approx(0.0)
    assert model.driven_reflection(2 / 3, 1.0) == pytest.approx(1 / 3)
    assert model.driven_reflection(1 / 3, 1.0) == pytest.approx(-1 / 3)
    assert model.driven_reflection(0.02j, 0.02j) == pytest.approx(1.0)
    assert model.impedance(1 / 3) == pytest.approx(100.0)
    assert model.impedance(-1 / 3) == pytest.approx(25.0)


def test_drive_response_cancels_what_does_not_follow_the_drive():
    response, leakage = 0.012 * np.exp(-0.5j), 0.004 * np.exp(2.0j)
    phases = (0, 120, 240)
    readings = [response * np.exp(-1j * math.radians(p)) + leakage for p in phases]
    assert model.drive_response(readings, phases) == pytest.approx(response)
    assert model.drive_response(readings[::-1], phases[::-1]) == pytest.approx(response)
    with pytest.raises(ValueError):
        model.drive_response(readings[:2], phases[:2])
    with pytest.raises(ValueError):
        model.drive_response(readings, (0, 90, 180))


def test_shunt_twoport_halves_a_matched_line():
    # 50 ohm across a 50 ohm line
    s11, s21, s12, s22 = model.shunt_twoport(50.0)
    assert (s11, s21, s12, s22) == pytest.approx((-1 / 3, 2 / 3, 2 / 3, -1 / 3))
    # 100 ohm across the line takes 2/3 of the open-circuit voltage
    assert model.loaded_voltage_gain(*model.shunt_twoport(100.0)) == pytest.approx(4 / 3)


def test_pair_noise_weights_for_a_large_lo():
    temp_c = 27.0
    amplitude = 0.5
    base, collector = model.pair_noise_weights(amplitude, temp_c)
    thermal = model.thermal_voltage(temp_c)
    assert base == pytest.approx(8 / (3 * math.pi) * thermal / amplitude, rel=0.01)
    assert collector == pytest.approx(4 / math.pi * thermal / amplitude, rel=0.01)
    assert base < collector


def test_pair_noise_weights_for_no_lo_swing():
    base, collector = model.pair_noise_weights(1e-6, 27.0)
    assert (base, collector) == pytest.approx((1.0, 1.0), abs=1e-6)
    with pytest.raises(ValueError):
        model.pair_noise_weights(0.0, 27.0)


def test_if_noise_density_weights_each_share():
    assert model.if_noise_density(1.0, 10.0, 100.0, (0.1, 0.01)) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.if_noise_density(1.0, 1.0, 1.0, (1.5, 0.1))


def test_rapp_is_one_db_down_at_its_compression_point():
    gain = 4.0
    output_at_1db = 0.12
    saturation = model.saturation_from_1db(output_at_1db)
    x = model.compression_point() * saturation / gain
    y = model.rapp(x, gain, saturation)
    assert y == pytest.approx(output_at_1db)
    assert 20 * math.log10(y / (gain * x)) == pytest.approx(-1.0)


def test_input_p1db_from_the_merged_stage():
    # a stage 1 of 10 dB halves the available level that the merged stage sees alone
    alone = model.input_p1db_dbm(1.0, 4.0, 0.5)
    behind = model.input_p1db_dbm(math.sqrt(10), 4.0, 0.5)
    assert behind == pytest.approx(alone - 10)


def test_self_mixing_offset_follows_the_phase():
    conversion = 4.0
    phase = 0.7
    leak = 0.002 * np.exp(1j * phase)
    assert model.self_mixing_offset(leak, conversion, phase) == pytest.approx(0.008)
    assert model.self_mixing_offset(-leak, conversion, phase) == pytest.approx(-0.008)
    assert model.self_mixing_offset(1j * leak, conversion, phase) == pytest.approx(0.0, abs=1e-15)


def test_phasor_of_a_known_sine():
    frequency = 61e9
    time = np.linspace(0, 10 / frequency, 2000, endpoint=False)
    values = 0.3 + 0.5 * np.cos(2 * math.pi * frequency * time - 1.0)
    found = model.phasor(time, values, frequency)
    assert abs(found) == pytest.approx(0.5)
    assert np.angle(found) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        model.phasor(time[:3], values[:3], frequency)


def test_if_response_pole():
    assert abs(model.if_response(1e3, 0.9, 400e6)) == pytest.approx(0.9, rel=1e-6)
    assert abs(model.if_response(400e6, 0.9, 400e6)) == pytest.approx(0.9 / math.sqrt(2))
