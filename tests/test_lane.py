import numpy as np
import pytest

from benches import lane


def ring_waves(idle_hz, flush_hz, drift_v=0.0):
    """A main ring at idle_hz up to the end of the payload and flush_hz after it, and bias nodes that move by
    drift_v from the release to the last compared bit."""
    time = np.arange(-8e-9, (lane.LAST_BIT + lane.FLUSH) * lane.UI, 0.5e-12)
    split = (lane.LAST_BIT + 1) * lane.UI
    phase = np.where(time < split, 2 * np.pi * idle_hz * time,
                     2 * np.pi * idle_hz * split + 2 * np.pi * flush_hz * (time - split))
    waves = {"time": time, "osc": 0.3 * np.sin(phase)}
    ramp = np.clip((time + 4e-9) / ((lane.LAST_BIT + 1) * lane.UI + 4e-9), 0, 1)
    for index, node in enumerate(lane.BIAS_NODES):
        waves[node] = 0.5 + 0.1 * index + drift_v * ramp
    return waves


def test_start_figures_read_both_frequencies_and_their_sign():
    figures = lane.start_figures(ring_waves(8.0e9, 8.016e9), release=-6e-9)
    assert figures["start_idle_ghz"] == pytest.approx(8.0, rel=1e-4)
    assert figures["start_flush_ghz"] == pytest.approx(8.016, rel=1e-4)
    assert figures["start_frequency_pct"] == pytest.approx(-0.2, abs=0.01)
    figures = lane.start_figures(ring_waves(8.016e9, 8.0e9), release=-6e-9)
    assert figures["start_frequency_pct"] == pytest.approx(0.2, abs=0.01)


def test_start_figures_measure_the_drift_of_each_bias_node():
    figures = lane.start_figures(ring_waves(8e9, 8e9, drift_v=-3e-3), release=-6e-9)
    for node in lane.BIAS_NODES:
        assert figures[f"start_drift_{node}_mv"] == pytest.approx(-3.0, abs=0.3)
    assert figures["start_frequency_pct"] == pytest.approx(0.0, abs=0.005)


def test_start_drift_counts_a_hold_that_ends_unsettled_but_not_the_release_kick():
    release = -6e-9
    waves = ring_waves(8e9, 8e9)
    time = waves["time"]
    kick = np.where((time > release) & (time < release + 3e-9), 5e-3, 0.0)
    waves["vload"] = waves["vload"] + kick
    waves["isteer"] = waves["isteer"] + np.where(time < release, -2e-3, 0.0)
    figures = lane.start_figures(waves, release=release)
    assert figures["start_drift_vload_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["start_drift_isteer_mv"] == pytest.approx(2.0, abs=0.05)


def test_start_faults_name_a_ring_or_a_node_past_its_limit():
    settled = lane.start_figures(ring_waves(8e9, 8.004e9, drift_v=0.5e-3), release=-6e-9)
    assert lane.start_faults(settled) == []
    moving = lane.start_figures(ring_waves(8e9, 8.016e9, drift_v=3e-3), release=-6e-9)
    faults = lane.start_faults(moving)
    assert len(faults) == 1 + len(lane.BIAS_NODES)
    assert "frequencies differ" in faults[0]


def test_start_without_a_running_ring_fails():
    waves = ring_waves(8e9, 8e9)
    waves["osc"] = np.full_like(waves["time"], 0.2)
    with pytest.raises(ValueError):
        lane.start_figures(waves, release=-6e-9)


def test_start_with_a_release_outside_the_record_fails():
    with pytest.raises(ValueError):
        lane.start_figures(ring_waves(8e9, 8e9), release=-20e-9)


def test_timeline_holds_each_corner_past_its_settling():
    for corner, settle in lane.BIAS_SETTLE.items():
        release, start = lane.timeline(corner)
        assert release == pytest.approx(lane.RAMP + settle + lane.SETTLE_MARGIN)
        assert start == pytest.approx(release + lane.HOLD_RELEASE + lane.FREE_RUN)
    with pytest.raises(ValueError):
        lane.timeline("nokit_corner")


def test_victim_ramps_with_the_supplies_and_neighbours_stay_quiet():
    victim, first, second = lane.stimulus()
    lines = lane.drivers(2.0, victim, first, second, start=40e-9)
    rows = lines[lines.index("vsvp svp 0 pwl(") + 1].split()[1:]
    points = [float(value) for value in rows]
    assert points[:4] == [0.0, 0.0, lane.RAMP, pytest.approx(1.6)]
    quiet = [float(value) for value in lines[lines.index("vsap sap 0 pwl(") + 1].split()[1:5]]
    assert quiet == [0.0, 0.0, pytest.approx(40e-9 - 12.5e-12), 0.0]


def test_drivers_take_the_named_channel():
    bits = lane.stimulus()
    for channel in ("long", "short"):
        lines = lane.drivers(2.0, *bits, channel=channel)
        assert lines[0].endswith(f"channel/channel_{channel}.sp")
        instance = [line for line in lines if line.startswith("xch ")]
        assert len(instance) == 1 and instance[0].endswith(f" channel_{channel}")


def test_drivers_refuse_a_channel_with_no_model():
    with pytest.raises(ValueError):
        lane.drivers(2.0, *lane.stimulus(), channel="nokit")


def test_ramped_refuses_a_waveform_that_moves_during_the_ramp():
    time = np.array([0.0, 0.5e-9, 2e-9])
    with pytest.raises(ValueError):
        lane.ramped(time, np.zeros(3), np.zeros(3))


def test_saved_vectors_keep_each_term_once():
    assert lane.saved_vectors(["v(a)-v(b)", "v(b)", "i(vm)"]) == ["v(a)", "v(b)", "i(vm)"]


def test_holds_ramp_off_after_the_release():
    lines = lane.holds("xslice.xosc", 40e-9)
    assert lines[0].startswith("ihold xslice.xosc.c1p 0 ")
    assert lines[1].startswith("iholdr xslice.xosc.rc1p 0 ")
    assert "4e-08 0.001 4.15e-08 0)" in lines[0]


def test_transistor_corners_from_the_environment(monkeypatch):
    monkeypatch.delenv("PATHGATE_LANE_CORNERS", raising=False)
    assert lane.transistor_corners() is None
    monkeypatch.setenv("PATHGATE_LANE_CORNERS", "typical")
    assert lane.transistor_corners() == {"typical"}
    monkeypatch.setenv("PATHGATE_LANE_CORNERS", "slow, cold")
    assert lane.transistor_corners() == {"slow", "cold"}
    monkeypatch.setenv("PATHGATE_LANE_CORNERS", "typical,nokit")
    with pytest.raises(ValueError):
        lane.transistor_corners()


def test_signed_bits_in_twos_complement():
    assert lane.signed_bits(0, 5) == [0, 0, 0, 0, 0]
    assert lane.signed_bits(5, 5) == [1, 0, 1, 0, 0]
    assert lane.signed_bits(-1, 5) == [1, 1, 1, 1, 1]
    assert lane.signed_bits(-16, 5) == [0, 0, 0, 0, 1]
    assert lane.signed_bits(15, 5) == [1, 1, 1, 1, 0]
    for code in (16, -17):
        with pytest.raises(ValueError):
            lane.signed_bits(code, 5)


def test_control_sources_drive_the_main_and_d_trims():
    codes = {"ctle": 3, "dac": 33, "band": 1, "dcc": 8, "trim": 34, "d": -3}
    levels = {line.split()[0][1:]: line.split()[-1] for line in lane.control_sources(codes)}
    assert [levels[f"mtrim{index}"] for index in range(6)] == ["0", "{vdd}", "0", "0", "0", "{vdd}"]
    # -3 is 11101
    assert [levels[f"dtrim{index}"] for index in range(5)] == ["{vdd}", "0", "{vdd}", "{vdd}", "{vdd}"]
    ports = lane.slice_ports()
    assert ports.index("mtrim0") == ports.index("trim3") + 1
    assert ports.index("dtrim0") == ports.index("mtrim5") + 1
    assert ports.index("w0_0") == ports.index("dtrim4") + 1
    with pytest.raises(KeyError):
        lane.control_sources({name: value for name, value in codes.items() if name != "trim"})
