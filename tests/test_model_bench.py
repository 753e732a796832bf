import math

import numpy as np
import pytest

from benches import ddff_window
from benches import model as bench
from pathgate import characterise
from pathgate.model_params import PHASE_KNOTS_UI, RUNS, UI

ENV = {"header": "header.spice", "netlist": "cells.spice"}


def square(time, edge_times, first=-1.0, width=1e-12):
    """A +-1 waveform that crosses zero exactly at each of edge_times."""
    count = np.sum(0.5 * (1 + np.tanh((time[:, None] - np.asarray(edge_times)[None, :]) / width)), axis=1)
    return first * np.cos(math.pi * count)


def test_square_crosses_at_its_edges():
    time = np.arange(0, 400e-12, 0.1e-12)
    value = square(time, [100e-12, 250e-12])
    assert value[0] == pytest.approx(-1)
    assert value[np.searchsorted(time, 180e-12)] == pytest.approx(1)
    assert abs(np.interp(100e-12, time, value)) < 1e-6


def test_bracketing_bands():
    ends = {0: (7.4e9, 6.1e9), 1: (8.9e9, 7.3e9), 2: (10.4e9, 8.5e9), 3: (7.0e9, 9.0e9)}
    assert characterise.bracketing_bands(ends, 8e9) == [1, 3]
    assert characterise.bracketing_bands(ends, 20e9) == []


def test_interpolated_dac():
    assert characterise.interpolated_dac(9e9, 7e9, 8e9) == 32
    assert characterise.interpolated_dac(7e9, 9e9, 7.5e9) == 16
    assert characterise.interpolated_dac(9e9, 8.5e9, 8e9) == 63
    with pytest.raises(ValueError):
        characterise.interpolated_dac(8e9, 8e9, 8e9)


def test_after_start():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.3 + np.where(time > 0.2e-9, 0.5, 0.0)
    shifted, level = characterise.after_start(time, value, 0.1e-9)
    assert shifted[0] == 0 and level[0] == 0
    assert level[-1] == pytest.approx(0.5)
    assert np.interp(0.15e-9, shifted, level) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        characterise.after_start(time, value, 2e-9)
    with pytest.raises(ValueError):
        characterise.after_start(time, np.where(time > 0.5e-9, np.nan, value), 0.1e-9)


def test_single_pole_gain_and_bandwidth():
    freq = np.logspace(8, 11, 121)
    response = 10 / (1 + 1j * freq / 12e9)
    assert characterise.low_frequency_gain(freq, response) == pytest.approx(10, rel=1e-3)
    assert characterise.bandwidth(freq, response) == pytest.approx(12e9, rel=0.01)
    with pytest.raises(ValueError):
        characterise.bandwidth(freq, np.full(freq.size, 10 + 0j))
    with pytest.raises(ValueError):
        characterise.low_frequency_gain(freq[::-1], response)


def test_limited_swing():
    sweep = np.linspace(-0.4, 0.4, 161)
    assert characterise.limited_swing(0.3 * np.tanh(10 * sweep / 0.3)) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(ValueError):
        characterise.limited_swing(np.sin(10 * sweep))
    with pytest.raises(ValueError):
        characterise.limited_swing([0.1, np.nan, 0.2])


def test_mean_delay():
    start = np.array([0.0, 100e-12, 200e-12])
    assert characterise.mean_delay(start, start + 20e-12) == pytest.approx(20e-12)
    assert characterise.mean_delay(start, np.array([30e-12, 110e-12, 240e-12])) == pytest.approx(26.6667e-12)
    with pytest.raises(ValueError):
        characterise.mean_delay(start, start[:2] + 20e-12)
    with pytest.raises(ValueError):
        characterise.mean_delay([], start)


def test_offset_and_temperature_signs():
    assert characterise.offset_pct(8.08e9, 8e9) == pytest.approx(1.0)
    assert characterise.offset_pct(7.92e9, 8e9) == pytest.approx(-1.0)
    assert characterise.temperature_pct_per_k(7.96e9, 8e9, 10) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        characterise.temperature_pct_per_k(8e9, 8e9, 0)
    with pytest.raises(ValueError):
        characterise.offset_pct(8e9, 0)


def test_worst_error():
    assert characterise.worst_error_pct([7.98e9, 8.02e9, 8.032e9], 8e9) == pytest.approx(0.4)
    assert characterise.worst_error_pct([7.968e9, 8.0e9], 8e9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        characterise.worst_error_pct([], 8e9)


def test_ring_deck_holds_each_loop():
    high = bench.ring_deck(ENV, "r", 1, 33, data_high=True)
    low = bench.ring_deck(ENV, "r", 1, 33, data_high=False)
    assert "vdatp datp 0 {vcc-0.02}" in high and "vdatn datn 0 {vcc-0.32}" in high
    assert "vdatn datn 0 {vcc-0.02}" in low and "vdatp datp 0 {vcc-0.32}" in low
    assert "vd0 d0 0 {vcc}" in high and "vd1 d1 0 0" in high and "vd5 d5 0 {vcc}" in high
    assert "vb0 b0 0 {vcc}" in high and "vb1 b1 0 0" in high
    assert not any(line.startswith(".temp") for line in high)
    assert ".temp 35" in bench.ring_deck(ENV, "r", 1, 33, temperature=35)


def test_ring_decks_take_the_ring_step_and_the_data_decks_the_fine_step():
    ring = bench.ring_deck(ENV, "r", 1, 33)
    assert "tran 1e-12 1.6e-09 0 1e-12" in ring
    assert "tran 5e-13 1.6e-09 0 5e-13" in bench.ring_deck(ENV, "r", 1, 33, step=0.5e-12)
    realign = bench.realign_deck(ENV, "a", 1, 33, np.array([0, 1, 0, 1]))
    assert any(line.startswith("tran 5e-13 ") and line.endswith(" 0 5e-13") for line in realign)


def test_ring_deck_sets_the_main_trim():
    middle = bench.ring_deck(ENV, "r", 1, 33)
    assert "vmt5 mt5 0 {vcc}" in middle and all(f"vmt{index} mt{index} 0 0" in middle for index in range(5))
    far = bench.ring_deck(ENV, "r", 1, 33, trim=5)
    assert "vmt0 mt0 0 {vcc}" in far and "vmt1 mt1 0 0" in far and "vmt2 mt2 0 {vcc}" in far
    assert "vmt5 mt5 0 0" in far
    assert any(line.startswith("xdac ") and " mt0 mt1 mt2 mt3 mt4 mt5 vload " in line for line in far)


def test_d_trim_pins_are_twos_complement():
    assert bench.d_trim_pins(0) == "0 0 0 0 0"
    assert bench.d_trim_pins(-1) == "vcc vcc vcc vcc vcc"
    assert bench.d_trim_pins(15) == "vcc vcc vcc vcc 0"
    assert bench.d_trim_pins(-16) == "0 0 0 0 vcc"
    for code in (16, -17):
        with pytest.raises(ValueError):
            bench.d_trim_pins(code)


def test_d_trim_deck_has_a_copy_at_each_end():
    lines = bench.d_trim_deck(ENV | {"vcc": "2.5", "vdd": "1.2"}, "d", 1, 33, np.array([0, 1, 0, 1, 1, 0]))
    low = [line for line in lines if line.startswith("xmdl ")]
    high = [line for line in lines if line.startswith("xmdh ")]
    assert low == ["xmdl datp datn lowp lown vload isteer_m b0 b1 0 0 0 0 vcc vcc 0 match_delay"]
    assert high == ["xmdh datp datn highp highn vload isteer_m b0 b1 vcc vcc vcc vcc 0 vcc 0 match_delay"]


def test_trim_step_from_two_codes():
    # 1 % faster at code 0 than at 32 is -1/32 % a code, since the higher code is the slower one
    assert characterise.trim_pct_per_code(8e9, 8.08e9, 0) == pytest.approx(-1 / 32)
    assert characterise.trim_pct_per_code(8e9, 7.92e9, 63) == pytest.approx(-1 / 31)
    assert characterise.trim_pct_per_code(8e9, 8.08e9, 63) == pytest.approx(1 / 31)
    for middle, far, code in ((8e9, 8.1e9, 32), (0.0, 8e9, 0), (8e9, float("nan"), 0)):
        with pytest.raises(ValueError):
            characterise.trim_pct_per_code(middle, far, code)


def test_delay_per_code_from_paired_edges():
    low = 1e-12 * np.array([100.0, 162.5, 287.5, 350.0, 475.0])
    high = low - 31 * 1.9e-12
    reach, spread = 125e-12, 15e-12
    step, shifts = characterise.delay_per_code(low, high, -16, 15, reach, spread)
    assert step == pytest.approx(-1.9e-12) and shifts == pytest.approx(high - low)
    assert characterise.delay_per_code(high, low, 15, -16, reach, spread)[0] == pytest.approx(-1.9e-12)
    assert characterise.delay_per_code(high, low, -16, 15, reach, spread)[0] == pytest.approx(1.9e-12)
    # one narrow pulse moves less; the median keeps the other edges' step
    narrow = high.copy()
    narrow[1] += 10e-12
    assert characterise.delay_per_code(low, narrow, -16, 15, reach, spread)[0] == pytest.approx(-1.9e-12)
    with pytest.raises(ValueError):
        characterise.delay_per_code(low, high[:-1], -16, 15, reach, spread)
    lost = np.concatenate([high[:2], high[3:], [high[-1] + 125e-12]])
    with pytest.raises(ValueError):
        characterise.delay_per_code(low, lost, -16, 15, reach, spread)
    with pytest.raises(ValueError):
        characterise.delay_per_code(low, high, 3, 3, reach, spread)


def ring_edges(data, lengths, rising, realign_ps, skew=0.0, phase_ps=(0, 0, 0, 0, 0)):
    """Ring edges every UI that each data edge moves as the model does, from a free ring before the first."""
    osc = list(np.arange(0.4 * UI, data[0], UI))
    for edge, run, sense in zip(data, lengths, rising):
        target = edge + realign_ps[run - 1] + skew * (0.5 if sense else -0.5)
        free = osc[-1] + UI
        while free < max(target - UI / 2, edge):
            osc.append(free)
            free += UI
        osc.append(target + np.interp(free - target, np.array(PHASE_KNOTS_UI) * UI, np.array(phase_ps) * 1e-12))
    osc += list(osc[-1] + UI * np.arange(1, 12))
    return np.array(osc)


def record(bits, shifts, realign_ps, clock_delay, match_delay, limamp_delay, skew, phase_ps, md_skew):
    changes = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    data = changes * UI + limamp_delay + shifts[changes]
    rising = bits[changes] == 1
    intervals = np.diff(data, prepend=data[0] - RUNS * UI)
    lengths = np.clip(np.round(intervals / UI), 1, RUNS).astype(int)
    osc = ring_edges(data, lengths, rising, realign_ps, skew, phase_ps)
    md = data + np.array([match_delay(interval) for interval in intervals]) + np.where(rising, 0.5, -0.5) * md_skew
    time = np.arange(0, osc[-1] + 2 * UI, 0.25e-12)
    return {"time": time, "data": square(time, data), "osc": square(time, osc),
            "clock": square(time, osc + clock_delay), "md": square(time, md)}


def realign_waves(realign_ps, clock_delay=20e-12, match_delay=lambda interval: 40e-12, limamp_delay=15e-12, skew=0.0,
                  phase_ps=(0, 0, 0, 0, 0), md_skew=0.0):
    """Waves of the realignment run and of the phase run from known delays."""
    bits = np.concatenate([np.zeros(bench.IDLE_UI, int), bench.RUN_BITS])
    terms = (realign_ps, clock_delay, match_delay, limamp_delay, skew, phase_ps, md_skew)
    return record(bits, np.zeros(bits.size), *terms), record(*bench.phase_stimulus(), *terms)


def test_realign_figures_known_delays():
    table = np.array([26.0, 27.0, 28.0, 29.0, 30.0, 31.0, 32.0, 33.0]) * 1e-12
    figures = bench.realign_figures(*realign_waves(table))
    assert figures["osc_realign_ps"] == pytest.approx(list(table * 1e12), abs=0.05)
    assert figures["osc_phase_ps"] == pytest.approx([0] * 5, abs=0.05)
    assert figures["clock_delay_ps"] == pytest.approx(20, abs=0.05)
    assert figures["match_delay_ps"] == pytest.approx([40] * 9, abs=0.05)
    assert figures["osc_skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["match_delay_skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["realign_d_ui"] == pytest.approx((np.median(table) + 20e-12 - 40e-12) / UI, abs=0.02)


def test_realign_figures_phase_response_and_match_delay_curve():
    table = np.full(RUNS, 36e-12)
    phase = (-12.0, 1.0, 0.0, -8.0, -14.0)
    # match_delay 6 ps shorter after half a UI than after a whole one, 2 ps longer after two or more
    curve = lambda interval: 1e-12 * np.interp(interval / UI, [0.5, 1, 2, 8], [34, 40, 42, 42])
    figures = bench.realign_figures(*realign_waves(table, phase_ps=phase, match_delay=curve, md_skew=1.5e-12))
    assert figures["osc_phase_ps"] == pytest.approx(list(phase), abs=0.3)
    assert figures["osc_realign_ps"] == pytest.approx([36] * RUNS, abs=0.3)
    assert figures["match_delay_ps"] == pytest.approx([34, 40, 42, 42, 42, 42, 42, 42, 42], abs=0.05)
    assert figures["match_delay_skew_ps"] == pytest.approx(1.5, abs=0.05)


def test_realign_figures_skip_the_clock_edge_of_the_ring_edge_before():
    # a clock path longer than the realignment puts the previous ring edge's clock edge after the data edge
    table = np.full(RUNS, 20e-12)
    figures = bench.realign_figures(*realign_waves(table, clock_delay=50e-12))
    assert figures["clock_delay_ps"] == pytest.approx(50, abs=0.05)
    assert figures["osc_realign_ps"] == pytest.approx([20] * RUNS, abs=0.05)


def test_realign_figures_take_the_skew_out():
    table = np.full(RUNS, 30e-12)
    figures = bench.realign_figures(*realign_waves(table, skew=2e-12))
    assert figures["osc_skew_ps"] == pytest.approx(2, abs=0.05)
    assert figures["osc_realign_ps"] == pytest.approx([30] * RUNS, abs=0.05)
    assert figures["clock_duty_ps"] == pytest.approx(0, abs=0.05)


def test_hat_weights():
    weights = characterise.hat_weights([0.25, 1.0, 1.5, 5.0, -1.0], [0.5, 1, 2])
    assert weights == pytest.approx(np.array([[1, 0, 0], [0, 1, 0], [0, 0.5, 0.5], [0, 0, 1], [1, 0, 0]]))
    with pytest.raises(ValueError):
        characterise.hat_weights([1.0], [2, 1])
    with pytest.raises(ValueError):
        characterise.hat_weights([np.nan], [1, 2])


def test_match_delay_terms():
    intervals = np.array([0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 3.0, 0.7, 1.1, 2.2])
    rising = np.arange(intervals.size) % 2 == 0
    delays = 30 + 10 * np.minimum(intervals, 2) / 2 + np.where(rising, 1.0, -1.0)
    values, skew = characterise.match_delay_terms(delays, intervals, rising, [0.5, 1, 2, 3])
    assert values == pytest.approx([32.5, 35, 40, 40])
    assert skew == pytest.approx(2.0)
    with pytest.raises(ValueError):
        characterise.match_delay_terms(delays, intervals, rising, [0.5, 1, 2, 3, 6])
    with pytest.raises(ValueError):
        characterise.match_delay_terms(delays, intervals, np.ones(intervals.size, bool), [0.5, 1, 2, 3])
    with pytest.raises(ValueError):
        characterise.match_delay_terms(delays[:-1], intervals, rising, [0.5, 1, 2, 3])
    with pytest.raises(ValueError):
        characterise.match_delay_terms(np.where(rising, np.nan, delays), intervals, rising, [0.5, 1, 2, 3])


def test_realignment_phase_terms_refuse_garbled_edges():
    data = np.arange(1, 40) * UI + 3e-12
    lengths = np.array(([8] + list(range(1, 8))) * 5)[:data.size]
    rising = np.arange(data.size) % 2 == 0
    ring = np.arange(0, 45) * UI + 0.6 * UI
    clock = ring + 20e-12
    senses = np.arange(clock.size) % 2 == 0
    knots = np.array(PHASE_KNOTS_UI) * UI
    arguments = [data, ring, clock, UI, 20e-12, lengths, rising, senses, RUNS, knots]
    broken = {0: data[:-1], 1: ring[::-1], 3: 0.0, 5: np.where(lengths == 3, 2, lengths), 7: senses[:-1],
              9: knots[knots != 0]}
    for position, value in broken.items():
        with pytest.raises(ValueError):
            characterise.realignment_phase_terms(*(arguments[:position] + [value] + arguments[position + 1:]))
    # edges all on the grid leave the phase terms undetermined
    with pytest.raises(ValueError):
        characterise.realignment_phase_terms(*arguments)


def test_realign_figures_missing_edge_fails():
    for broken in range(2):
        waves = realign_waves(np.full(RUNS, 30e-12))
        cut = waves[broken]["time"] > (bench.IDLE_UI + 20) * UI
        waves[broken]["data"] = np.where(cut, waves[broken]["data"][np.argmax(cut)], waves[broken]["data"])
        with pytest.raises(ValueError):
            bench.realign_figures(*waves)


def test_realign_figures_lost_match_delay_edge_fails():
    waves = realign_waves(np.full(RUNS, 30e-12))
    cut = waves[1]["time"] > (bench.IDLE_UI + 40) * UI
    waves[1]["md"] = np.where(cut, -1.0, waves[1]["md"])
    with pytest.raises(ValueError):
        bench.realign_figures(*waves)


def test_parameters_name_missing_blocks():
    results = {"replica_hz": {band: {0: 9e9, 63: 7e9} for band in range(4)}, "ctle_step": {}, "pulse": {}}
    with pytest.raises(KeyError) as error:
        bench.parameters(results, {})
    for name in ("limamp", "realign", "ctle", "channel", "sampler", "main_trim", "d_trim_ps"):
        assert name in error.value.args[0]
    assert "replica" not in error.value.args[0]


class Captured(Exception):
    pass


def captured_deck(monkeypatch, function, *arguments):
    lines = []

    def fake_run(folder, name, deck):
        lines.extend(deck)
        raise Captured

    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(Captured):
        function(ENV | {"vcc": "2.5", "vdd": "1.2"}, None, *arguments)
    return lines


def pwl_levels(line):
    values = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[1::2])


def test_channel_pulse_is_one_driver_bit(monkeypatch):
    lines = captured_deck(monkeypatch, bench.channel_run, "long")
    sources = {line.split()[0]: line for line in lines if "pwl(" in line}
    assert set(sources) == {"vvsvp", "vvsvn", "vasap", "vasan", "vbsbp", "vbsbn"}
    victim = pwl_levels(sources["vvsvp"]) - pwl_levels(sources["vvsvn"])
    assert victim[0] == pytest.approx(0) and victim.max() == pytest.approx(0.8)
    neighbour = pwl_levels(sources["vasap"]) - pwl_levels(sources["vasan"])
    assert neighbour.max() == pytest.approx(0.8) and neighbour.min() == pytest.approx(0)
    assert any(line.startswith("xvterm vpadp vpadn") for line in lines)


def test_ctle_step_amplitude(monkeypatch):
    lines = captured_deck(monkeypatch, bench.ctle_run, 5)
    sources = {line.split()[0]: line for line in lines if "pwl(" in line}
    step = pwl_levels(sources["vsp"]) - pwl_levels(sources["vsn"])
    assert step[-1] - step[0] == pytest.approx(bench.CTLE_STEP_V)
    assert "vk0 k0 0 {vdd}" in lines and "vk1 k1 0 0" in lines and "vk2 k2 0 {vdd}" in lines


def test_idac_nodeset_takes_vload_and_every_idac_net():
    text = "Circuit: idac\nisteer = 8.40e-01\nvload = 1.0147e+00\nxdac.pd = 1.373e+00\nxdac.na = 1.032e+00\n"
    line = bench.idac_nodeset(text)
    assert line.startswith(".nodeset ")
    assert "v(vload)=1.0147" in line and "v(xdac.pd)=1.373" in line and "v(xdac.na)=1.032" in line
    assert "isteer" not in line


def test_idac_nodeset_without_an_operating_point_fails():
    with pytest.raises(ValueError):
        bench.idac_nodeset("Warning: source stepping failed\n")
    with pytest.raises(ValueError):
        bench.idac_nodeset("xdac.pd = 1.373e+00\n")


def test_model_window_grid_holds_the_full_sweep_within_its_reach():
    full = np.round(ddff_window.COARSE / 1e-12, 6)
    short = np.round(bench.WINDOW_COARSE / 1e-12, 6)
    assert set(full[np.abs(full) <= short.max()]) <= set(short)
    assert short.min() <= -4.5 and short.max() >= 4.5
    assert np.diff(short).max() / (bench.WINDOW_FINE_POINTS + 1) < ddff_window.RESOLUTION / 1e-12
    assert 2 * bench.OFFSET_SPAN / bench.OFFSET_PERIODS == pytest.approx(
        2 * ddff_window.COARSE_SPAN / ddff_window.COARSE_PERIODS)


def test_end_knots_held_at_their_inner_neighbour():
    knots = np.array(PHASE_KNOTS_UI)
    free = [index for index, knot in enumerate(knots) if knot != 0]
    kept = np.ones(6, dtype=bool)

    # nothing past +0.25 UI: the +0.5 knot takes the +0.25 knot's value, the -0.5 knot is fitted
    weights = characterise.hat_weights(np.array([-0.5, -0.4, -0.2, 0.1, 0.2, 0.25]), knots)
    columns, fitted, held = characterise.end_knots_held(weights, kept, free)
    assert held == {4: 3}
    assert fitted == [0, 1, 3]
    assert columns.shape == (6, 3)

    # the same from the other side
    weights = characterise.hat_weights(np.array([-0.25, -0.2, 0.1, 0.3, 0.4, 0.5]), knots)
    assert characterise.end_knots_held(weights, kept, free)[2] == {0: 1}

    # a held end adds its weight to its neighbour, and a left-out edge does not count as support
    weights = characterise.hat_weights(np.array([-0.5, -0.3, 0.25, 0.1, 0.2, 0.45]), knots)
    columns, fitted, held = characterise.end_knots_held(weights, np.array([1, 1, 1, 1, 1, 0], bool), free)
    assert held == {4: 3}
    assert columns[5, fitted.index(3)] == pytest.approx(1.0)

    # an inner knot with no support is not hidden, so the fit still refuses it
    weights = characterise.hat_weights(np.zeros(6), knots)
    assert characterise.end_knots_held(weights, kept, free)[2] == {}


@pytest.mark.parametrize("later_nice, calls", [(10, [10]), (0, [])])
def test_train_lowers_its_priority_only_when_asked_and_after_the_blocks(monkeypatch, tmp_path, later_nice, calls):
    seen = []
    record = {"problems": 0, "figures": {}, "failed": [], "params": None}
    monkeypatch.setattr(bench.share, "slot", lambda env: None)
    monkeypatch.setattr(bench.share, "once", lambda place, name, compute: (seen.append("blocks"), (record, "lane"))[1])
    monkeypatch.setattr(bench.os, "nice", lambda step: seen.append(step))
    codes, model, problems = bench.train(ENV, tmp_path, "model", later_nice=later_nice)
    assert (codes, model) == (None, None)
    assert seen == ["blocks"] + calls


def test_characterisation_starts_the_phase_run_first_after_the_band_ends(monkeypatch, tmp_path):
    started = []
    ends = {0: (7.6e9, 6.2e9), 1: (8.7e9, 7.1e9), 2: (10.0e9, 8.2e9), 3: (11.0e9, 9.1e9)}

    def ring(env, folder, band, dac, data_high=True, temperature=None, trim=bench.TRIM_MIDDLE):
        started.append(("ring", band, dac, data_high, temperature is not None, trim))
        high, low = ends[band]
        return (high * (low / high) ** (dac / 63),) * 2

    def named(name, value=None):
        return lambda *args, **kwargs: (started.append((name,)), value)[1]

    monkeypatch.setattr(bench, "ring_run", ring)
    for name in ("phase_run", "realign_run", "d_trim_run", "channel_run", "limamp_run", "ctle_run"):
        monkeypatch.setattr(bench, name, named(name, {}))
    monkeypatch.setattr(bench.ddff_window, "window_search", named("window_search", ([], None, None)))
    monkeypatch.setattr(bench.ddff_window, "offset_search", named("offset_search", {}))
    monkeypatch.setattr(bench, "realign_figures", lambda realign, phase: {})
    monkeypatch.setattr(bench, "sampler_figures", lambda trials, flips, folder: {})
    monkeypatch.setattr(bench, "corner_temperature", lambda env: 25.0)
    results, failed = bench.characterisation(ENV, tmp_path, parallel=1)

    band_ends = [entry for entry in started[:8] if entry[0] == "ring"]
    assert sorted((entry[1], entry[2]) for entry in band_ends) == [(band, dac) for band in range(4) for dac in (0, 63)]
    assert [entry[0] for entry in started[8:12]] == ["phase_run", "realign_run", "window_search", "offset_search"]
    assert started[12] == ("d_trim_run",)
    assert results["near_code"][0] == 1 and not failed
    # every run of the characterisation is still made, each once
    names = [entry[0] for entry in started]
    assert names.count("ctle_run") == bench.CODES and names.count("channel_run") == 2
    assert names.count("limamp_run") == 1 and names.count("phase_run") == 1
    assert ("ring", 1, results["near_code"][1], False, True, bench.TRIM_MIDDLE) in started
