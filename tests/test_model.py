import math
import os
import pathlib
import subprocess

import numpy as np
import pytest

from pathgate import model
from pathgate.model_params import (DAC_CODES, delays_by_run, main_hz, parameters_from_results, pchip,
                                   read_parameters, replica_hz, resample, write_parameters)
from pathgate.prbs import prbs

UI = 62.5e-12
CASES = pathlib.Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params.txt"


@pytest.fixture(scope="module")
def binary():
    folder = pathlib.Path(os.environ.get("PATHGATE_MODEL_BUILD", model.ROOT / "build" / "model"))
    return model.build(folder)


@pytest.fixture(scope="module")
def parameters():
    return read_parameters(PARAMS)


def test_icarus_reads_the_model(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), "-s", "pg_model_bench"]
                            + [str(path) for path in model.sources()], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# piecewise-cubic tuning curve

def test_pchip_follows_a_smooth_tuning_curve():
    curve = lambda code: 8.9 - 0.035 * code + 0.00017 * code ** 2
    codes = np.arange(64)
    found = pchip(DAC_CODES, curve(np.array(DAC_CODES)), codes)
    assert np.max(np.abs(found / curve(codes) - 1)) < 2e-4
    assert found[list(DAC_CODES)] == pytest.approx(curve(np.array(DAC_CODES)), abs=1e-12)


def test_pchip_keeps_a_flat_segment_flat():
    # a straight line through the knots would do as well here, but a cubic spline overshoots
    found = pchip(DAC_CODES, [8.0, 8.0, 7.0, 6.0, 6.0], np.arange(64))
    assert np.all(np.diff(found) <= 1e-12)
    assert found[:17] == pytest.approx(8.0, abs=1e-12)
    assert found[48:] == pytest.approx(6.0, abs=1e-12)


def test_model_tuning_matches_the_python_curve(binary, parameters):
    result = subprocess.run([str(binary), f"+params={PARAMS}", "+tuning"], capture_output=True, text=True, check=True)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("tuning ")]
    assert len(rows) == 4 * 64
    for _, band, dac, hertz in rows:
        assert float(hertz) == pytest.approx(replica_hz(parameters, int(band), int(dac)), rel=1e-9)


def test_model_frequencies_move_with_trim_and_temperature(binary, parameters):
    for trim, kelvin in [(32, 0.0), (0, 0.0), (63, 25.0), (5, -60.0)]:
        result = subprocess.run([str(binary), f"+params={PARAMS}", "+frequencies", "+band=1", "+dac=40",
                                 f"+trim={trim}", f"+dtemp={kelvin}"], capture_output=True, text=True, check=True)
        found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert float(found["main_hz"]) == pytest.approx(main_hz(parameters, 1, 40, trim, kelvin), rel=1e-9)
        assert float(found["replica_hz"]) == pytest.approx(replica_hz(parameters, 1, 40, kelvin), rel=1e-9)


# eye and jitter measures

def nrz(bits, shifts, step=0.5e-12, edge=10e-12):
    """Differential NRZ with linear edges, edge number n moved by shifts[n % len(shifts)]."""
    time = np.arange(0, len(bits) * UI, step)
    value = np.full_like(time, 2.0 * bits[0] - 1)
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for number, k in enumerate(changes):
        centre = k * UI + shifts[number % len(shifts)]
        level = 2.0 * bits[k] - 1
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = np.where(time >= centre - edge / 2, -level + 2 * level * ramp, value)
    return time, value


def test_ctle_eye_is_the_ui_less_the_edge_spread():
    bits = model.victim_bits()
    time, value = nrz(bits, [0.0, 10e-12, -5e-12])
    assert model.ctle_eye(time, value) == pytest.approx(1 - 15 / 62.5, abs=0.01)


def test_clock_jitter_is_the_spread_of_the_sampling_delay():
    # runs of 1 to 5 bits, the clock 1 % fast within each run, the first delay alternating 0.30 and 0.36 UI
    runs = np.tile([1, 3, 2, 5, 1, 4], 8)
    data = np.concatenate([[0], np.cumsum(runs)]) * UI
    delays = np.where(np.arange(data.size) % 2 == 0, 0.30, 0.36) * UI
    clock = np.concatenate([start + delay + np.arange(run) * UI / 1.01
                            for start, delay, run in zip(data, delays, np.append(runs, 1))])
    assert model.clock_jitter(data, clock, 0.0) == pytest.approx(0.06, abs=1e-9)
    # with the roles swapped most bits have no sampling edge
    with pytest.raises(ValueError):
        model.clock_jitter(clock, data, 0.0)


def test_clock_jitter_ignores_edges_before_the_first_checked_bit():
    data = np.arange(10, 60) * UI
    delays = np.full(data.size, 0.31 * UI)
    delays[:5] = 0.6 * UI
    clock = data + delays
    assert model.clock_jitter(data, clock, 15.5 * UI) == pytest.approx(0.0, abs=1e-9)
    assert model.clock_jitter(data, clock, 0.0) == pytest.approx(0.29, abs=1e-9)


def test_margins_take_each_side_apart():
    data = np.array([0.0, 1.0, 3.0, 4.0]) * UI
    samples = np.array([0.30, 1.25, 2.25, 3.45]) * UI
    early, late = model.margins(data, samples, 0.0, 0.0, 0.0, 4 * UI)
    assert early == pytest.approx(0.25 * UI)
    assert late == pytest.approx(0.55 * UI)
    early, late = model.margins(data, samples, 3e-12, 1e-12, 0.0, 4 * UI)
    assert early == pytest.approx(0.25 * UI - 3e-12)
    assert late == pytest.approx(0.55 * UI - 1e-12)
    # a negative setup time, data allowed to arrive after the clock, widens the early side
    early, late = model.margins(data, samples, -2e-12, 1e-12, 0.0, 4 * UI)
    assert early == pytest.approx(0.25 * UI + 2e-12)


def test_margins_need_edges_on_both_sides():
    with pytest.raises(ValueError):
        model.margins([1e-9], [0.5e-9, 1.5e-9], 0.0, 0.0, 0.0, 2e-9)


# jitter tolerance

def test_bound_matches_hand_values():
    assert model.liang_bound(160e6, 0.161) == pytest.approx(0.738, abs=0.002)
    assert model.liang_bound(1e9, 0.161) == pytest.approx(0.164, abs=0.001)
    # Eq. (7), the small-angle form, is 1.4 times lower at 1 GHz
    assert 0.161 / (2 * math.pi * 1e9 * UI * 7 / 2) < model.liang_bound(1e9, 0.161) / 1.35


def test_tolerance_search_finds_a_known_threshold():
    for threshold in [0.37, 2.5, 41.0]:
        found = model.tolerance(lambda amplitude: amplitude <= threshold, 0.1)
        assert threshold * 0.99 <= found <= threshold
    assert model.tolerance(lambda amplitude: False, 1.0) == 0.0


def ideal_margins(amplitude, frequency, d=0.31, bits=4000):
    """Margins of an ideal gated oscillator: each data edge launches samples d and then every UI after it."""
    sent = np.concatenate([[1, 0, 1, 0], prbs(7, bits - 4)])
    changes = np.nonzero(np.diff(np.concatenate([[0], sent])))[0]
    data = (changes + amplitude / 2 * np.sin(2 * math.pi * frequency * changes * UI)) * UI
    runs = np.diff(np.append(changes, bits))
    samples = np.concatenate([start + (d + np.arange(run)) * UI for start, run in zip(data, runs)])
    return model.margins(data, samples, 0.0, 0.0, 8 * UI, (bits - 10) * UI)


def test_ideal_gated_oscillator_meets_eq_6():
    need = model.Q_BER * model.RJ_PS * 1e-12
    for frequency in [40e6, 160e6, 1e9]:
        late = ideal_margins(0.0, frequency)[1]
        found = model.tolerance(lambda amplitude: min(ideal_margins(amplitude, frequency)) >= need, 0.5)
        bound = model.liang_bound(frequency, (late - need) / UI)
        assert bound * 0.98 <= found <= bound * 1.03


# parameter file

def test_parameters_round_trip(tmp_path, parameters):
    path = tmp_path / "copy.txt"
    write_parameters(path, parameters)
    again = read_parameters(path)
    assert set(again) == set(parameters)
    for name in parameters:
        assert again[name] == pytest.approx(parameters[name], rel=1e-8, abs=1e-15)


def test_resample_holds_the_last_value():
    found = resample([0.0, 2e-12, 4e-12], [0.0, 1.0, 3.0], 7)
    assert found == pytest.approx([0.0, 0.5, 1.0, 2.0, 3.0, 3.0, 3.0])


def broken_copies(tmp_path):
    text = PARAMS.read_text()
    copies = {
        "missing": tmp_path / "absent.txt",
        "garbled": text.replace("limamp_gain 1\n10", "limamp_gain 1\nten"),
        "dropped": text.replace("sampler_offset_v 1\n0.005\n", ""),
        "unknown": text.replace("limamp_gain 1", "limamp_gains 1"),
        "short": text[: text.index("channel_short_fext_b") + 40],
        "header": text.replace("pathgate_model 1", "pathgate_model 2"),

    }
    paths = {}
    for name, content in copies.items():
        if isinstance(content, pathlib.Path):
            paths[name] = content
        else:
            paths[name] = tmp_path / f"{name}.txt"
            paths[name].write_text(content)
    return paths


def test_broken_parameter_files_fail_in_python(tmp_path):
    for name, path in broken_copies(tmp_path).items():
        with pytest.raises(ValueError):
            read_parameters(path)


def test_broken_parameter_files_fail_in_the_model(tmp_path, binary):
    for name, path in broken_copies(tmp_path).items():
        result = subprocess.run([str(binary), f"+params={path}", "+frequencies"], capture_output=True, text=True)
        assert result.returncode != 0, name
    result = subprocess.run([str(binary), "+frequencies"], capture_output=True, text=True)
    assert result.returncode != 0
    text = PARAMS.read_text()
    for old, new in (("osc_phase_ps 5\n0 0 0 0 0", "osc_phase_ps 5\n0 0 40 0 0"),
                     ("match_delay_ps 9\n40.1", "match_delay_ps 9\n-3"),
                     ("match_delay_ps 9\n40.1", "match_delay_ps 8\n40.1"),
                     ("sampler_hold_ps 1\n2", "sampler_hold_ps 1\n-3")):
        path = tmp_path / "range.txt"
        assert old in text
        path.write_text(text.replace(old, new, 1))
        result = subprocess.run([str(binary), f"+params={path}", "+frequencies"], capture_output=True, text=True)
        assert result.returncode != 0, new


def test_writer_refuses_a_missing_entry(tmp_path, parameters):
    partial = dict(parameters)
    del partial["clock_delay_ps"]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "partial.txt", partial)


# lane runs

def test_prbs7_crosses_the_lane_with_no_errors(tmp_path, binary):
    trace = model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, channel="long")
    result = model.comparison(trace)
    assert result.errors == 0
    assert result.bits_compared == 124
    assert result.first_good_bit <= 8
    d_min, d_median, d_max = model.sampling_offsets(trace.data_edges, trace.clock_edges)
    assert 0.2 < d_min <= d_median <= d_max < 0.45


def test_d_trim_moves_the_sample_by_its_step(tmp_path, binary, parameters):
    # the test parameters shorten match_delay by 0.6 ps a code, so code 15 samples 9 ps later than code 0
    step = -parameters["match_delay_trim_ps_per_code"][0] * 1e-12 / UI
    found = {}
    for code in (0, 15, -16):
        trace = model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, dtrim=code)
        found[code] = model.sampling_offsets(trace.data_edges, trace.clock_edges)[1]
    assert found[15] - found[0] == pytest.approx(15 * step, abs=0.01)
    assert found[-16] - found[0] == pytest.approx(-16 * step, abs=0.01)


def test_d_trim_out_of_range_fails(tmp_path, binary):
    with pytest.raises(RuntimeError):
        model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, dtrim=16)


def test_words_hold_prbs7_with_the_earliest_bit_first(tmp_path, binary):
    trace = model.run(binary, PARAMS, tmp_path, burst_bits=1000, band=1, dac=31, trim=37, ctle=5)
    inside = [word for time, word in zip(trace.word_times, trace.words)
              if (model.PREAMBLE_START + 100) * UI < time < (model.PREAMBLE_START + 1000) * UI]
    assert len(inside) >= 10
    for word in inside:
        bits = [(word >> index) & 1 for index in range(64)]
        assert all(bits[index] == bits[index - 7] ^ bits[index - 6] for index in range(7, 64))


def test_seeds_change_nothing_without_random_jitter(tmp_path, binary):
    first = model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, seed=1)
    second = model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, seed=7)
    assert np.array_equal(first.clock_edges, second.clock_edges)
    jittered = model.run(binary, PARAMS, tmp_path, band=1, dac=31, trim=37, ctle=5, seed=7, rj_ps=0.5)
    assert not np.array_equal(first.data_edges, jittered.data_edges)


def word_log(binary, folder, name, *options):
    path = folder / f"{name}.txt"
    subprocess.run([str(binary), f"+params={PARAMS}", "+band=1", "+dac=31", "+trim=37", "+ctle=5",
                    "+burst_bits=2000", "+bursts=3", "+gap_ui=20000", f"+words={path}", *options],
                   capture_output=True, text=True, check=True)
    rows = [line.split() for line in path.read_text().splitlines()]
    return np.array([float(row[1]) for row in rows]), [int(row[2], 16) for row in rows]


def test_idle_stretch_keeps_wclk_and_words(tmp_path, binary):
    fast_times, fast_words = word_log(binary, tmp_path, "skip")
    slow_times, slow_words = word_log(binary, tmp_path, "no_skip", "+no_skip")
    second_burst = (model.PREAMBLE_START + 2000 + 20000) * 62.5
    before = np.searchsorted(slow_times, second_burst)
    assert before > 300
    assert np.allclose(fast_times[:before], slow_times[:before], atol=1e-3)
    for words in (fast_words, slow_words):
        carrying = [word for word in words if word not in (0, (1 << 64) - 1)]
        valid = [word for word in carrying
                 if all((word >> index & 1) == (word >> (index - 7) & 1) ^ (word >> (index - 6) & 1)
                        for index in range(7, 64))]
        assert len(carrying) >= 90
        assert len(carrying) - len(valid) <= 6


def test_parameters_from_simulation_results(tmp_path, parameters):
    time = 0.5e-12 * np.arange(3000)
    results = {name: parameters[name][0] for name in
               ["limamp_gain", "limamp_swing_v", "limamp_bandwidth_ghz", "match_delay_skew_ps", "match_delay_trim_ps_per_code",
                "sampler_offset_v",
                "sampler_setup_ps", "sampler_hold_ps", "osc_trim_pct_per_code", "osc_temp_pct_per_k",
                "osc_offset_pct", "osc_offset_scale_per_k", "clock_delay_ps", "clock_duty_ps", "osc_skew_ps"]}
    results["osc_phase_ps"] = [-12.0, 1.0, 0.0, -8.0, -14.0]
    results["match_delay_ps"] = [34.0, 40.0, 42.0, 42.0, 42.0, 42.0, 42.0, 42.0, 42.5]
    results["pulse"] = {(channel, lane): (time, 0.1 * np.exp(-((time - 200e-12) / 30e-12) ** 2))
                        for channel in ("long", "short") for lane in ("victim", "fext_a", "fext_b")}
    # a 0.2 V input step, the output rising from a 0.3 V common level
    results["ctle_step"] = {code: (time[:800], 0.3 + 0.2 * (1 - np.exp(-time[:800] / 20e-12)), 0.2)
                            for code in range(8)}
    results["replica_hz"] = {0: {0: 7.4e9, 63: 6.2e9}, 1: dict(zip(DAC_CODES, [8.9e9, 8.4e9, 8.0e9, 7.6e9, 7.3e9])),
                             2: {0: 10.4e9, 63: 8.6e9}, 3: {0: 12.1e9, 63: 9.9e9}}
    results["realign_s"] = {run: 31.5e-12 for run in range(1, 9)}
    path = tmp_path / "from_results.txt"
    write_parameters(path, parameters_from_results(results))
    found = read_parameters(path)
    assert found["channel_long_victim"].size == 1500
    assert found["channel_long_victim"][200] == pytest.approx(0.1)
    assert found["ctle_code3_step"][0] == pytest.approx(0.0)
    assert found["ctle_code3_step"][-1] == pytest.approx(1 - math.exp(-399 / 20), rel=1e-6)
    assert list(found["osc_band1_ghz"]) == pytest.approx([8.9, 8.4, 8.0, 7.6, 7.3])
    assert found["osc_band0_ghz"].size == 2
    assert found["osc_realign_ps"] == pytest.approx([31.5] * 8)
    assert list(found["osc_phase_ps"]) == [-12.0, 1.0, 0.0, -8.0, -14.0]
    assert found["match_delay_ps"][-1] == 42.5


def test_error_rate_of_known_margins():
    sigma = 0.5e-12
    # 7.034 sigma leaves 1e-12 on one side
    assert model.error_rate([7.034 * sigma], [100 * sigma], sigma) == pytest.approx(1e-12, rel=0.02)
    assert model.error_rate([100 * sigma, 7.034 * sigma], [7.034 * sigma, 100 * sigma], sigma) \
        == pytest.approx(1e-12, rel=0.02)
    assert model.error_rate([0.0], [100 * sigma], sigma) == pytest.approx(0.5)


def test_duty_and_skew_move_the_clock_edges(tmp_path, binary, parameters):
    def delays(duty, skew):
        path = tmp_path / f"duty{duty}_skew{skew}.txt"
        write_parameters(path, parameters | {"clock_duty_ps": duty, "osc_skew_ps": skew})
        trace = model.run(binary, path, tmp_path, band=1, dac=31, trim=37, ctle=5)
        # the burst's first edge rises out of the idle zeros
        data = trace.data_edges[trace.data_edges > (model.PREAMBLE_START - 1) * UI]
        rising_data = np.arange(data.size) % 2 == 0
        kept = (data > model.FIRST_COMPARED * UI) & (data < (model.PREAMBLE_START + model.PAYLOAD) * UI)
        data, rising_data = data[kept], rising_data[kept]
        following = np.searchsorted(trace.clock_edges, data, side="right")
        return trace.clock_edges[following] - data, following % 2 == 0, rising_data

    base, _, _ = delays(0.0, 0.0)
    shifted, rising_clock, _ = delays(4.0, 0.0)
    assert rising_clock.any() and not rising_clock.all()
    assert np.mean((shifted - base)[rising_clock]) == pytest.approx(2e-12, abs=0.05e-12)
    assert np.mean((shifted - base)[~rising_clock]) == pytest.approx(-2e-12, abs=0.05e-12)
    skewed, _, rising_data = delays(0.0, 3.0)
    assert np.mean((skewed - base)[rising_data]) == pytest.approx(1.5e-12, abs=0.05e-12)
    assert np.mean((skewed - base)[~rising_data]) == pytest.approx(-1.5e-12, abs=0.05e-12)


def test_match_delay_follows_the_interval_and_the_sense(tmp_path, binary, parameters):
    def arrivals(curve, skew):
        path = tmp_path / f"match{curve[0]}_{skew}.txt"
        write_parameters(path, parameters | {"match_delay_ps": curve, "match_delay_skew_ps": skew})
        return model.run(binary, path, tmp_path, band=1, dac=31, trim=37, ctle=5).data_edges

    base = arrivals([40.0] * 9, 0.0)
    limamp = base - 40e-12
    intervals = np.diff(limamp, prepend=limamp[0] - 8 * UI)
    rising = np.arange(base.size) % 2 == 0
    curve = [30.0, 40.0, 50.0, 50.0, 50.0, 50.0, 50.0, 50.0, 56.0]
    shift = arrivals(curve, 0.0) - base
    expected = 1e-12 * np.interp(intervals / UI, [0.5, 1, 2, 3, 4, 5, 6, 7, 8], curve) - 40e-12
    assert shift == pytest.approx(expected, abs=1e-15)
    assert np.ptp(expected) > 5e-12
    skewed = arrivals([40.0] * 9, 4.0) - base
    assert skewed == pytest.approx(np.where(rising, 2e-12, -2e-12), abs=1e-15)


def test_phase_response_moves_the_realigned_edges(tmp_path, binary, parameters):
    def delays(response):
        path = tmp_path / f"phase{response[0]}.txt"
        write_parameters(path, parameters | {"osc_phase_ps": response})
        trace = model.run(binary, path, tmp_path, band=1, dac=31, trim=37, ctle=5)
        data = trace.data_edges[(trace.data_edges > model.FIRST_COMPARED * UI)
                                & (trace.data_edges < (model.PREAMBLE_START + model.PAYLOAD) * UI)]
        return trace.clock_edges[np.searchsorted(trace.clock_edges, data, side="right")] - data

    base = delays([0.0] * 5)
    assert delays([-5.0] * 5) - base == pytest.approx(np.full(base.size, -5e-12), abs=1e-15)
    # a response that keeps part of each phase error spreads the delays
    assert np.ptp(delays([-15.0, -7.5, 0.0, 7.5, 15.0])) > np.ptp(base) + 1e-12


def test_delays_by_run_sorts_the_delays():
    runs = [8, 1, 2, 3, 1, 4, 5, 6, 7, 9, 1, 2]
    data = np.cumsum(runs) * UI
    extra = {1: 1e-12, 2: 0.5e-12, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0, 7: -0.2e-12, 8: -0.4e-12}
    # each data edge's delay follows the run before it, and its clock edges fill the run after it
    clock = np.concatenate([[start + 20e-12 + extra[min(before, 8)] + step * UI for step in range(after)]
                            for start, before, after in zip(data, runs, runs[1:] + [1])])
    found = delays_by_run(data, np.sort(clock))
    # the first edge counts as a long run, so run 8 pools it with the run of 9
    for run in range(1, 9):
        assert found[run] == pytest.approx(20e-12 + extra[run], abs=1e-16)
    with pytest.raises(ValueError):
        delays_by_run(data[:5], np.sort(clock))


def test_error_pct_is_taken_against_the_transistors():
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 0.9) == pytest.approx(11.111, abs=1e-3)


def test_error_pct_without_a_transistor_figure_fails():
    with pytest.raises(ValueError):
        model.error_pct(0.5, 0.0)
