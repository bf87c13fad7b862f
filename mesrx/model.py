import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
T0 = 290.0
KELVIN = 273.15


def db(ratio):
    """Voltage ratio in dB."""
    return 20 * math.log10(abs(ratio))


def db_power(ratio):
    """Power ratio in dB."""
    return 10 * math.log10(ratio)


# gain

def loaded_voltage_gain(s11, s21, s12, s22, gamma_load=1.0):
    """Voltage at port 2 over the available source voltage at port 1, for a load gamma_load.

    The source is matched to z0, so a1 = v_available / sqrt(z0) and
    v2 = sqrt(z0) (1 + gamma_load) b2. An open port 2 (gamma_load = 1) is the
    two-port that already holds its load.
    """
    return s21 * (1 + gamma_load) / (1 - s22 * gamma_load)


def input_reflection(s11, s21, s12, s22, gamma_load=1.0):
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def shunt_twoport(impedance, z0=50.0):
    """S-parameters of an impedance across the line, as (s11, s21, s12, s22)."""
    y = z0 / impedance
    return -y / (2 + y), 2 / (2 + y), 2 / (2 + y), -y / (2 + y)


def impedance(gamma, z0=50.0):
    return z0 * (1 + gamma) / (1 - gamma)


def driven_reflection(port_voltage, open_circuit):
    """Input reflection of a port driven from a source of z0, from its voltage.

    The incident wave is half the source's open-circuit voltage, so
    port_voltage = (open_circuit / 2) (1 + gamma).
    """
    return 2 * port_voltage / open_circuit - 1


def drive_response(phasors, phases_deg):
    """Response at drive phase 0 from phasors read with the drive at phases_deg.

    A drive cos(wt - phase) has the phasor exp(-j phase), so each reading is
    H exp(-j phase) plus what does not follow the drive (the LO's own leakage).
    Equally spaced phases cancel the latter.
    """
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    rotations = np.exp(1j * phases)
    if len(phases) < 3 or abs(rotations.sum()) > 1e-9 * len(phases):
        raise ValueError("the drive phases must be three or more, equally spaced")
    return complex(np.mean(np.asarray(phasors) * rotations))


def cascade_gain(stage1, merged, if_buffer):
    """Conversion gain, in the homodyne sense, of the three parts in a row.

    stage1 is rf1 over the available source voltage with the merged stage as
    its load, merged the IF swing at the pair's collectors over the amplitude
    at rf1, and if_buffer the buffer's voltage gain.
    """
    return abs(stage1) * merged * if_buffer


def if_response(frequency, gain_dc, pole):
    """IF buffer gain with its single pole."""
    return gain_dc / (1 + 1j * np.asarray(frequency) / pole)


def merged_conversion_gain(swing, rf1):
    """IF swing at the pair's collectors over the 61 GHz amplitude at rf1."""
    if abs(rf1) <= 0:
        raise ValueError("no 61 GHz amplitude at rf1")
    return swing / abs(rf1)


# noise

def friis(stages):
    """Noise factor of a cascade of (noise factor, available gain) stages, input first."""
    if not stages:
        raise ValueError("a cascade needs at least one stage")
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(stages):
        if factor < 1 or stage_gain <= 0:
            raise ValueError(f"stage {index}: noise factor {factor} and gain {stage_gain} are not physical")
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


def thermal_density(resistance, temperature=T0):
    """Open-circuit noise voltage density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * temperature * resistance


def rf_noise_factor(upstream, source, temp_c):
    """Noise factor of stage 1 and Q3 from their output noise and the source's, at T0.

    upstream holds every contribution of the rf part, the source's included, as
    output noise powers. The source resistor sits at the simulated temperature,
    so its share is rescaled to T0.
    """
    if source <= 0:
        raise ValueError("the source resistor makes no noise")
    excess = upstream - source
    return 1 + excess / (source * T0 / (temp_c + KELVIN))


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / ELECTRON


def pair_noise_weights(lo_amplitude, temp_c, points=4096):
    """Time averages, over one LO period, of the pair's noise gains against their value at
    the crossing.

    With a differential base voltage v the pair's transconductance goes as
    sech^2(v / 2 V_T). Noise on the bases reaches the IF with that gain, so it
    is weighted by the mean of sech^4; the collector shot noise of the pair goes
    as the product of the two currents, so by the mean of sech^2. A steered
    pair passes neither.
    """
    if lo_amplitude <= 0:
        raise ValueError("the LO has no amplitude at the pair")
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    sech = 1 / np.cosh(lo_amplitude * np.sin(theta) / (2 * thermal_voltage(temp_c)))
    return float(np.mean(sech**4)), float(np.mean(sech**2))


def if_noise_density(steered, base, collector, weights):
    """IF output noise density averaged over an LO period.

    steered is the density with the pair fully steered: the loads, the
    followers and what else does not pass through the pair. base and collector
    are the pair's own shares at the crossing, from its bases and from its
    collector shot noise, weighted as in pair_noise_weights.
    """
    base_weight, collector_weight = weights
    for name, weight in (("base", base_weight), ("collector", collector_weight)):
        if not 0 <= weight <= 1:
            raise ValueError(f"{name} weight {weight} is outside 0 to 1")
    return steered + base_weight * base + collector_weight * collector


def lo_path_density(current_density, transimpedance):
    """IF output noise density from noise current into the LO tank near the LO.

    Noise at f_LO + f_IF and at f_LO - f_IF each reach the IF at f_IF with the
    tank-to-IF transimpedance of a current at f_LO (the homodyne swing over the
    current's amplitude), so both sidebands add.
    """
    return 2 * abs(transimpedance) ** 2 * current_density


def dsb_noise_factor(rf_factor, if_density, gain, resistance=50.0):
    """Double-sideband noise factor by Friis.

    The source's noise at both sidebands reaches the IF with half the
    homodyne gain each, so the rf part's conversion gain in noise power is
    gain^2 / 2, and the IF part's factor is its output noise over kT0 into
    the source resistance.
    """
    if_factor = 1 + if_density / thermal_density(resistance)
    return friis([(rf_factor, gain**2 / 2), (if_factor, 1.0)])


# compression

def rapp(amplitude, gain, saturation, smoothness=1.0):
    """Output amplitude of a soft limiter of small-signal gain and saturation level."""
    linear = gain * np.asarray(amplitude, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def compression_point(smoothness=1.0):
    """Linear output over saturation where a soft limiter is 1 dB down."""
    loss = 10 ** (-1 / 20)
    return (loss ** (-2 * smoothness) - 1) ** (1 / (2 * smoothness))


def saturation_from_1db(output_at_1db, smoothness=1.0):
    """Saturation level of a soft limiter from its output at the 1 dB point."""
    return output_at_1db / (10 ** (-1 / 20) * compression_point(smoothness))


def input_p1db_dbm(gain_ahead, merged_gain, merged_saturation, smoothness=1.0, z0=50.0):
    """Available input power at which the merged stage is 1 dB down, stage 1 taken as linear."""
    rf1_amplitude = compression_point(smoothness) * merged_saturation / merged_gain
    v_available = rf1_amplitude / abs(gain_ahead)
    return 10 * math.log10(v_available**2 / (2 * z0) / 1e-3)


# offset

def self_mixing_offset(leakage, conversion, conversion_phase):
    """DC at the IF from an LO leakage phasor at rf1.

    A phasor V at rf1 gives conversion |V| cos(arg V - conversion_phase), the
    same law as the homodyne tone.
    """
    return conversion * abs(leakage) * math.cos(np.angle(leakage) - conversion_phase)


def phasor(time, values, frequency):
    """Least-squares phasor at one frequency, v(t) = Re{P exp(j 2 pi f t)}."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 4:
        raise ValueError("too few samples for a phasor")
    w = 2 * math.pi * frequency * time
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(in_phase, -quadrature)
