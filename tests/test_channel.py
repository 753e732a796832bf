import numpy as np
import pytest

from pathgate.channel import (differential_s21, group_delay, loss_db, magnitude_db, pulse_error_pct, pulse_response,
                              read_ac, trapezoid_spectrum)

TAU = 10e-12
STEP = 50e6
FREQ = np.arange(0, 400e9 + STEP / 2, STEP)


def rc_port_voltages(freq):
    """Pad voltages of a 50 ohm source (1 V differential, open circuit) into 50 ohm and 400 fF on each side."""
    jw = 2j * np.pi * freq
    half = 1 / (2 + jw * 50 * 400e-15)
    return 0.5 * half, -0.5 * half


def write_wrdata(path, freq, vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def ramp(time):
    """Response of 1 / (1 + j w TAU) to a unit-slope ramp that starts at 0."""
    time = np.maximum(time, 0)
    return time - TAU * (1 - np.exp(-time / TAU))


def rc_pulse(time, width, edge, centre, amplitude):
    rise = centre - width / 2 - edge / 2
    fall = centre + width / 2 - edge / 2
    shape = ramp(time - rise) - ramp(time - rise - edge) - ramp(time - fall) + ramp(time - fall - edge)
    return amplitude / 2 * shape / edge


def test_rc_loss_through_the_reader(tmp_path):
    path = tmp_path / "ac.txt"
    outp, outn = rc_port_voltages(FREQ)
    write_wrdata(path, FREQ, [outp, outn])
    data = read_ac(path, ["outp", "outn"])
    s21 = differential_s21(data["outp"], data["outn"])
    corner = 1 / (2 * np.pi * TAU)
    assert loss_db(data["freq"], s21, 0) == pytest.approx(0, abs=1e-9)
    assert loss_db(FREQ, s21, 8e9) == pytest.approx(10 * np.log10(1 + (8e9 / corner) ** 2), abs=1e-6)
    assert loss_db(FREQ, s21, 15.9e9) == pytest.approx(3.01, abs=0.02)
    assert magnitude_db(FREQ, s21, 8e9) == pytest.approx(-loss_db(FREQ, s21, 8e9))


def test_source_voltage_scales_s21():
    outp, outn = rc_port_voltages(np.array([0.0]))
    assert differential_s21(outp, outn)[0] == pytest.approx(1)
    assert differential_s21(2 * outp, 2 * outn, source=2.0)[0] == pytest.approx(1)
    with pytest.raises(ValueError):
        differential_s21(outp, outn, source=0)


def test_trapezoid_spectrum_area_and_delay():
    spectrum = trapezoid_spectrum(np.array([0.0, 1e9]), 62.5e-12, 25e-12, 100e-12, amplitude=2.0)
    assert spectrum[0] == pytest.approx(125e-12)
    assert np.angle(spectrum[1]) == pytest.approx(-2 * np.pi * 1e9 * 100e-12)


@pytest.mark.parametrize("centre", [150e-12, 400e-12])
def test_rc_pulse_matches_the_closed_form(centre):
    outp, outn = rc_port_voltages(FREQ)
    s21 = differential_s21(outp, outn)
    time = np.linspace(0, 1e-9, 2001)
    computed = pulse_response(FREQ, s21, time, 62.5e-12, 25e-12, centre, amplitude=0.8)
    expected = rc_pulse(time, 62.5e-12, 25e-12, centre, 0.8)
    assert pulse_error_pct(expected, computed) < 0.3
    assert time[np.argmax(computed)] == pytest.approx(centre + 19e-12, abs=3e-12)


def test_negative_amplitude_inverts_the_pulse():
    outp, outn = rc_port_voltages(FREQ)
    s21 = differential_s21(outp, outn)
    time = np.linspace(0, 1e-9, 501)
    positive = pulse_response(FREQ, s21, time, 62.5e-12, 25e-12, 300e-12, amplitude=1.0)
    negative = pulse_response(FREQ, s21, time, 62.5e-12, 25e-12, 300e-12, amplitude=-1.0)
    assert np.max(positive) > 0.4
    assert negative == pytest.approx(-positive)


def test_pulse_error_takes_the_largest_deviation_either_way():
    expected = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    early = np.array([0.1, 1.0, 2.0, 1.0, 0.0])
    late = np.array([0.0, 1.0, 2.0, 1.0, -0.2])
    assert pulse_error_pct(expected, early) == pytest.approx(5)
    assert pulse_error_pct(expected, late) == pytest.approx(10)
    both = np.array([0.1, 1.0, 2.0, 1.0, -0.2])
    assert pulse_error_pct(expected, both) == pytest.approx(10)
    assert pulse_error_pct(expected, both[::-1]) == pytest.approx(10)
    assert pulse_error_pct(-expected, -early) == pytest.approx(5)


def test_reader_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        read_ac(tmp_path / "missing.txt", ["v"])
    path = tmp_path / "ac.txt"
    path.write_text("0 1 0\nnot a number\n")
    with pytest.raises(ValueError):
        read_ac(path, ["v"])
    path.write_text("0 1 0 0 1 0\n1e9 1 0 1e9 1 0\n")
    with pytest.raises(ValueError):
        read_ac(path, ["v"])
    path.write_text("0 1 0\n1e9 nan 0\n")
    with pytest.raises(ValueError):
        read_ac(path, ["v"])
    path.write_text("1e9 1 0\n0 1 0\n")
    with pytest.raises(ValueError):
        read_ac(path, ["v"])
    path.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        read_ac(path, ["v"])


def test_pulse_response_rejects_bad_grids():
    s21 = np.ones(11, dtype=complex)
    time = np.array([0.0, 1e-12])
    with pytest.raises(ValueError):
        pulse_response(np.linspace(1e9, 11e9, 11), s21, time, 62.5e-12, 25e-12, 50e-12)
    with pytest.raises(ValueError):
        pulse_response(np.geomspace(1, 10e9, 11) - 1, s21, time, 62.5e-12, 25e-12, 50e-12)
    with pytest.raises(ValueError):
        pulse_response(np.linspace(0, 10e9, 11), s21, np.array([2e-9]), 62.5e-12, 25e-12, 50e-12)
    with pytest.raises(ValueError):
        pulse_response(np.linspace(0, 10e9, 11), s21[:5], time, 62.5e-12, 25e-12, 50e-12)
    with pytest.raises(ValueError):
        pulse_response(np.linspace(0, 10e9, 11), s21, time, 62.5e-12, 80e-12, 50e-12)


def test_loss_outside_the_grid_raises():
    with pytest.raises(ValueError):
        loss_db(np.linspace(0, 10e9, 11), np.ones(11), 12e9)
    with pytest.raises(ValueError):
        loss_db(np.linspace(0, 10e9, 11), np.zeros(11), 5e9)
    with pytest.raises(ValueError):
        pulse_error_pct(np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError):
        pulse_error_pct(np.ones(3), np.ones(4))


def test_group_delay_of_a_delayed_rc():
    outp, outn = rc_port_voltages(FREQ)
    s21 = differential_s21(outp, outn) * np.exp(-2j * np.pi * FREQ * 130e-12)
    low = group_delay(FREQ, s21, 0.1e9, 1e9)
    assert low == pytest.approx(130e-12 + TAU, rel=0.01)
    assert group_delay(FREQ, np.exp(-2j * np.pi * FREQ * 65e-12), 1e9, 8e9) == pytest.approx(65e-12)
    with pytest.raises(ValueError):
        group_delay(FREQ, s21, 8e9, 8.01e9)
