"""Writes model_params.txt beside this file, a made-up parameter set for the model's tests, and three variants
for the logic bench's failure cases: no band that brackets 8 GHz, an eye closed at every CTLE code, and a
main-to-replica offset beyond the trim's reach.

Run from the repository root: PYTHONPATH=. python3 tests/cases/model_params.py
"""

import pathlib

import numpy as np

from pathgate.channel import trapezoid_spectrum
from pathgate.model_params import DAC_CODES, UI, write_parameters

HERE = pathlib.Path(__file__).resolve().parent
FREQ_STEP = 50e6
POINTS = 4096
PULSE_PS = 2000
CTLE_PS = 400


def pulse(loss_db, delay, pole, coupling=0.0):
    """Pulse at the pads for one UI of +0.4 V from the driver, half the swing at DC.

    The loss is a causal skin term, exp(-c sqrt(j f)), and two real poles for the dielectric, with c set for
    loss_db at 8 GHz. coupling, when given, is the far-end coupling at 8 GHz, taken as rising with frequency.
    """
    freq = FREQ_STEP * np.arange(POINTS)
    poles = (1 + 1j * freq / pole) ** -2
    skin_db = loss_db + 20 * np.log10(abs(poles[int(8e9 / FREQ_STEP)]))
    depth = skin_db / 20 * np.log(10) * np.sqrt(2)
    transfer = 0.5 * np.exp(-depth * np.sqrt(1j * freq / 8e9) - 2j * np.pi * freq * delay) * poles
    if coupling:
        transfer = transfer * coupling * 1j * freq / 8e9
    spectrum = transfer * trapezoid_spectrum(freq, UI, 25e-12, UI / 2, 0.4)
    # zero padding puts the samples on the 1 ps grid, so no interpolation blurs the edges
    points = int(round(1 / (FREQ_STEP * 1e-12)))
    return np.fft.irfft(spectrum, n=points)[:PULSE_PS] * points * FREQ_STEP


def ctle_step(boost_db):
    """Unit-step response of a zero and two poles, the zero placed for the boost at 8 GHz over DC."""
    first, second = 2 * np.pi * 14e9, 2 * np.pi * 40e9
    omega = 2 * np.pi * 8e9

    def boost(zero):
        return abs((1 + 1j * omega / zero) / ((1 + 1j * omega / first) * (1 + 1j * omega / second)))

    low, high = 2 * np.pi * 0.5e9, first
    for _ in range(60):
        zero = np.sqrt(low * high)
        low, high = (low, zero) if 20 * np.log10(boost(zero)) < boost_db else (zero, high)
    dc = 1.1 / boost(zero)
    time = 1e-12 * np.arange(CTLE_PS)
    return dc * (1 - second * (zero - first) / (zero * (second - first)) * np.exp(-first * time)
                 - first * (zero - second) / (zero * (first - second)) * np.exp(-second * time))


def parameters(long_loss_db=7.2, short_loss_db=2.6):
    values = {
        "osc_dac_codes": list(DAC_CODES),
        "osc_band0_ghz": [7.45, 6.15],
        "osc_band1_ghz": [8.90, 8.40, 7.98, 7.61, 7.30],
        "osc_band2_ghz": [10.40, 8.55],
        "osc_band3_ghz": [12.10, 9.95],
        "limamp_gain": 10.0,
        "limamp_swing_v": 0.28,
        "limamp_bandwidth_ghz": 12.0,
        "match_delay_ps": [40.1] * 9,
        "match_delay_skew_ps": 0.0,
        "match_delay_trim_ps_per_code": -0.6,
        "sampler_offset_v": 0.005,
        "sampler_setup_ps": 2.0,
        "sampler_hold_ps": 2.0,
        "osc_trim_pct_per_code": -0.07,
        "osc_temp_pct_per_k": -0.08,
        "osc_offset_pct": 0.3,
        "osc_offset_scale_per_k": -0.0044,
        "clock_delay_ps": 28.0,
        "clock_duty_ps": 0.6,
        "osc_skew_ps": 0.4,
        "osc_realign_ps": [32.2, 31.8, 31.6, 31.5, 31.5, 31.5, 31.5, 31.5],
        "osc_phase_ps": [0.0] * 5,
    }
    for code in range(8):
        values[f"ctle_code{code}_step"] = ctle_step(1.0 + 8.5 * code / 7)
    for channel, loss, delay, pole in (("long", long_loss_db, 140e-12, 20e9), ("short", short_loss_db, 70e-12, 40e9)):
        values[f"channel_{channel}_victim"] = pulse(loss, delay, pole)
        values[f"channel_{channel}_fext_a"] = pulse(loss, delay, pole, 0.05)
        values[f"channel_{channel}_fext_b"] = pulse(loss, delay, pole, -0.05)
    return values


def variants():
    no_band = parameters() | {"osc_band1_ghz": [7.95, 7.50, 7.12, 6.80, 6.55]}
    closed = parameters(long_loss_db=30.0, short_loss_db=30.0)
    trim_end = parameters() | {"osc_offset_pct": 2.8}
    return {"model_params": parameters(), "model_params_no_band": no_band, "model_params_closed": closed,
            "model_params_trim_end": trim_end}


if __name__ == "__main__":
    for name, values in variants().items():
        write_parameters(HERE / f"{name}.txt", values)
