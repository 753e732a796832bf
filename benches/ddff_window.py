import pathlib
import sys

import numpy as np

from benches.spice import run, signoff_env
from pathgate import cpu, window
from pathgate.wave import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 125e-12
UI = PERIOD / 2
PS = 1e-12
STEP = 0.5e-12
MAX_STEP = 0.5e-12
# the clock starts after SETTLE periods and runs LEAD periods before the first decision is read
SETTLE = 4
LEAD = 4
EDGE_BAND = 0.05

# ring output levels against vcc at the codes nearest 8 GHz, and the ring cells' edge and output resistance
RING_HIGH = -0.05
RING_LOW = -0.33
RING_EDGE = 25e-12
RING_RESISTANCE = 100

# the data path's input offset, nulled at the operating point so that the data pins start balanced
NULL_SWEEP = ["dc vdnull -5m 5m 0.05m", "meas dc dnull when v(dp)=v(dn)", "alter vdnull dc = $&dnull"]
BALANCE = 20e-3

# window search, data edge to clock edge at the ddff pins
COARSE = np.arange(-21, 22, 3) * PS
FINE_POINTS = 7
RESOLUTION = 0.5 * PS
REACH = UI / 2
CLEAR = UI / 2

# offset search, a ramp up and down of the static input through the clkbuf copy's output resistance
BUFFER_RESISTANCE = 31
BUFFER_COMMON_MODE = -0.14
COARSE_PERIODS = 20
FINE_PERIODS = 24
PRIME = 2
HISTORY = 30e-3
COARSE_SPAN = 20e-3
# the flips move a little with the ramp's history, so the fine ramps keep room either side
FINE_SPAN = 1.5e-3

VECTORS = ["data", "clock", "q0", "q1"]
PROBES = "v(dp)-v(dn) v(ckp)-v(ckn) v(q0p)-v(q0n) v(q1p)-v(q1n)"
CASES = [(clock, data) for clock in (1, -1) for data in (1, -1)]
SENSE = {1: "rise", -1: "fall"}


def clock_edge(index, sense):
    """Mid-swing time of the clock source's edge: rising edges start at SETTLE periods."""
    return SETTLE * PERIOD + index * PERIOD + (0 if sense > 0 else UI) + RING_EDGE / 2


def common_lines(env, name):
    high, low = RING_HIGH, RING_LOW
    return [
        f"ddff window {name}", f".include {env['header']}", f".include {env['netlist']}",
        "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "rdd vdd 0 10k",

        # clock through the slice's dcc and clkbuf, from a stand-in for the ring's output cell
        f"vckp cksp vcc pulse({low} {high} {SETTLE * PERIOD} {RING_EDGE} {RING_EDGE} {UI - RING_EDGE} {PERIOD})",
        f"vckn cksn vcc pulse({high} {low} {SETTLE * PERIOD} {RING_EDGE} {RING_EDGE} {UI - RING_EDGE} {PERIOD})",
        f"rckp cksp ringp {RING_RESISTANCE}", f"rckn cksn ringn {RING_RESISTANCE}",
        "xdcc ringp ringn dccp dccn 0 0 0 vcc vcc 0 dcc",
        "xbuf dccp dccn ckp ckn vcc 0 clkbuf",
        "cw_ckp ckp 0 5f", "cw_ckn ckn 0 5f",

        # the sampler and its loads as in rx_slice
        "xff dp dn ckp ckn q0p q0n q1p q1n vcc 0 ddff",
        "xdiv4 ckn ckp c4p c4n vcc 0 cml_div2",
        "cw_c4p c4p 0 5f", "cw_c4n c4n 0 5f",
        "xdmev q0p q0n c4p c4n ev0p ev0n ev1p ev1n vcc 0 cml_demux",
        "xdmod q1p q1n c4p c4n od0p od0n od1p od1n vcc 0 cml_demux",
        "cw_dp dp 0 5f", "cw_dn dn 0 5f",
    ]


def control_lines(name, stop, before=()):
    return [".control", "set num_threads=1", *before, f"tran {STEP} {stop} 0 {MAX_STEP}",
            f"wrdata {name}.txt {PROBES}", f"shell python3 {ROOT / 'benches' / 'ngspice_cpu.py'}", ".endc", ".end"]


def deck_seconds(folder):
    """CPU seconds of the window and offset decks in folder, from their logs."""
    logs = sorted(pathlib.Path(folder).glob("window_*.log")) + sorted(pathlib.Path(folder).glob("offset_*.log"))
    if not logs:
        raise ValueError(f"no window or offset deck logs in {folder}")
    return sum(cpu.ngspice_seconds(log.read_text(errors="replace")) for log in logs)


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def schedule(cases):
    """Data edges for the trials, one a clock period, and the record's end.

    cases maps (clock sense, data sense) to source delays from data edge to clock edge. The trials of each
    clock sense run together with the data senses taking turns, so the data is never still for less than
    about 1.3 UI.
    """
    index, edges = LEAD, []
    for clock in (1, -1):
        for delay, sense in interleaved(cases, clock):
            edges.append(clock_edge(index, clock) - delay)
            index += 1
        index += 1
    return edges, clock_edge(index + 2, 1)


def data_source(edges):
    """Data at the source from its edge times, with the ring's levels and edge.

    The data is balanced at the operating point and falls before the first decision is read. The npn13G2
    model heats each device by its own dissipation, and a level held at the operating point would leave the
    tracking data pair several kelvin apart for tens of nanoseconds.
    """
    settle = clock_edge(LEAD - 1, 1) - UI
    points = [(0.0, 0), (settle, 0), (settle + RING_EDGE, -1)]
    level = -1
    for edge in edges:
        points += [(edge - RING_EDGE / 2, level), (edge + RING_EDGE / 2, -level)]
        level = -level
    half = (RING_HIGH - RING_LOW) / 2
    middle = (RING_HIGH + RING_LOW) / 2
    return (pwl([(time, middle + half * value) for time, value in points]),
            pwl([(time, middle - half * value) for time, value in points]))


def window_run(env, folder, name, cases):
    edges, stop = schedule(cases)
    positive, negative = data_source(edges)
    lines = common_lines(env, name) + [
        # data through copies of match_delay's last two stages, a dcc at its middle code and a clkbuf
        f"vdsp dsp vcc pwl({positive})", f"vdsn dsn vcc pwl({negative})",
        "vdnull dsp dspn dc 0", f"rdsp dspn dip {RING_RESISTANCE}", f"rdsn dsn din {RING_RESISTANCE}",
        "xdccd dip din ddp ddn 0 0 0 vcc vcc 0 dcc",
        "xbufd ddp ddn dp dn vcc 0 clkbuf",
    ] + control_lines(name, stop, NULL_SWEEP)
    run(folder, name, lines)
    found, scale, waves = window_trials(folder / f"{name}.txt", cases)
    if abs(waves["data"][0]) > BALANCE:
        raise ValueError(f"{name}: the data pins start {waves['data'][0] * 1e3:.1f} mV apart")
    return found, scale, waves


def window_trials(path, cases):
    """The trials of a window record, each with the source delay that the schedule gave it."""
    waves = read_wrdata(path, VECTORS)
    found, scale = window.trials(waves["time"], waves["data"], waves["clock"], waves, EDGE_BAND,
                                 clock_edge(LEAD, 1) - UI, REACH, CLEAR)
    given = [(clock, data, delay) for clock in (1, -1) for delay, data in interleaved(cases, clock)]
    if len(given) != len(found):
        raise ValueError(f"{path}: {len(found)} trials found where {len(given)} were placed")
    for trial, (clock, data, delay) in zip(found, given):
        if (trial["clock"], trial["data"]) != (clock, data):
            raise ValueError(f"{path}: a trial found on the wrong clock or data edge")
        trial["given"] = delay
    return found, scale, waves


def interleaved(cases, clock):
    """The (delay, data sense) of each trial of one clock sense in the order of the schedule, rising data first.

    The shorter list is padded with its last delay, so that every rising data edge has a falling one after it.
    """
    rising, falling = list(cases.get((clock, 1), [])), list(cases.get((clock, -1), []))
    if not rising or not falling:
        raise ValueError("every clock sense needs trials of both data senses")
    count = max(len(rising), len(falling))
    rising += rising[-1:] * (count - len(rising))
    falling += falling[-1:] * (count - len(falling))
    return [(delays[pair], sense) for pair in range(count) for sense, delays in ((1, rising), (-1, falling))]


def refine(found, points=FINE_POINTS, resolution=None):
    """Source delays that split the step around each window edge of each case into points + 1 parts.

    With resolution, an edge already bracketed that closely gets no trials, and a case left with none gets one
    at the earliest coarse delay, so that it still pairs with the other data sense.
    """
    cases = {}
    for case in CASES:
        trials = [trial for trial in found if (trial["clock"], trial["data"]) == case]
        delays = np.array([trial["delay"] for trial in trials])
        shift = float(np.median([trial["delay"] - trial["given"] for trial in trials]))
        setup, hold, setup_step, hold_step = window.window(delays, [t["new"] for t in trials],
                                                          [t["old"] for t in trials])
        targets = []
        if resolution is None or setup_step > resolution:
            targets += [setup - setup_step * k / (points + 1) for k in range(1, points + 1)]
        if resolution is None or hold_step > resolution:
            targets += [-hold + hold_step * k / (points + 1) for k in range(1, points + 1)]
        cases[case] = [target - shift for target in targets] or [float(COARSE[0])]
    return cases


def resolved(trials):
    """Whether every window edge of every case is bracketed to RESOLUTION."""
    for case in CASES:
        chosen = [trial for trial in trials if (trial["clock"], trial["data"]) == case]
        steps = window.window([t["delay"] for t in chosen], [t["new"] for t in chosen], [t["old"] for t in chosen])[2:]
        if max(steps) > RESOLUTION:
            return False
    return True


def offset_input(ramps, periods):
    """The static input's breakpoints, the ramps as (start, stop, direction) and the record's end.

    The input is zero at the operating point, so that neither side of a data pair starts warmer. Each ramp
    (from, to) follows PRIME periods at HISTORY volts of the old sign, because the sampler's threshold
    follows its last decisions, and lasts the given clock periods.
    """
    time = clock_edge(LEAD, 1) - UI
    points = [(0.0, 0.0), (time, 0.0)]
    segments = []
    for low, high in ramps:
        direction = 1 if high > low else -1
        points += [(time + STEP, -direction * HISTORY), (time + STEP + PRIME * PERIOD, -direction * HISTORY),
                   (time + 2 * STEP + PRIME * PERIOD, low)]
        time += 2 * STEP + PRIME * PERIOD
        points.append((time + periods * PERIOD, high))
        segments.append((time, time + periods * PERIOD, direction))
        time += periods * PERIOD
    return points, segments, time + 2 * PERIOD


def offset_run(env, folder, name, ramps, periods):
    points, segments, stop = offset_input(ramps, periods)
    positive = pwl([(time, BUFFER_COMMON_MODE + value / 2) for time, value in points])
    negative = pwl([(time, BUFFER_COMMON_MODE - value / 2) for time, value in points])
    lines = common_lines(env, name) + [
        f"vdsp dsp vcc pwl({positive})", f"vdsn dsn vcc pwl({negative})",
        f"rdsp dsp dp {BUFFER_RESISTANCE}", f"rdsn dsn dn {BUFFER_RESISTANCE}",
    ] + control_lines(name, stop)
    run(folder, name, lines)
    return thresholds(folder / f"{name}.txt", segments)


def thresholds(path, segments):
    """For each clock sense, the flip level and its step on each ramp of an offset record.

    segments lists (start, stop, direction) of the ramps, in seconds.
    """
    waves = read_wrdata(path, VECTORS)
    rows = window.decisions(waves["time"], waves["clock"], waves, EDGE_BAND, clock_edge(LEAD, 1) - UI)
    found = {}
    for sense in (1, -1):
        found[sense] = []
        for start, stop, direction in segments:
            edges = [edge for edge, edge_sense, read in rows if edge_sense == sense and start <= edge <= stop]
            high = [read > 0 for edge, edge_sense, read in rows if edge_sense == sense and start <= edge <= stop]
            found[sense].append(window.flip(np.interp(edges, waves["time"], waves["data"]), high, direction))
    return found


def window_search(env, folder, coarse=COARSE, points=FINE_POINTS, rounds=1):
    """Every trial of the coarse and fine window runs, the output scales and the coarse run's waves.

    A fine round after the first splits only the edges that are not yet bracketed to RESOLUTION.
    """
    found, scale, waves = window_run(env, folder, "window_coarse", {case: list(coarse) for case in CASES})
    fine, _, _ = window_run(env, folder, "window_fine", refine(found, points))
    trials = found + fine
    for round_number in range(2, rounds + 1):
        if resolved(trials):
            break
        fine, _, _ = window_run(env, folder, f"window_fine{round_number}", refine(trials, points, RESOLUTION))
        trials += fine
    return trials, scale, waves


def window_figures(trials):
    """Setup, hold and bracketing step of each case, the worst of each and the aperture, in ps."""
    figures = {}
    setups, holds = [], []
    for clock, data in CASES:
        case = [trial for trial in trials if (trial["clock"], trial["data"]) == (clock, data)]
        setup, hold, setup_step, hold_step = window.window([t["delay"] for t in case], [t["new"] for t in case],
                                                           [t["old"] for t in case])
        if max(setup_step, hold_step) > RESOLUTION:
            raise ValueError(f"clock {SENSE[clock]}, data {SENSE[data]}: window edge found to"
                             f" {max(setup_step, hold_step) / PS:.2f} ps only")
        label = f"clock_{SENSE[clock]}_data_{SENSE[data]}"
        figures[f"setup_{label}_ps"] = setup / PS
        figures[f"hold_{label}_ps"] = hold / PS
        figures[f"step_{label}_ps"] = max(setup_step, hold_step) / PS
        setups.append(setup)
        holds.append(hold)
    figures["setup_ps"] = max(setups) / PS
    figures["hold_ps"] = max(holds) / PS
    figures["aperture_ps"] = (max(setups) + max(holds)) / PS
    return figures


def offset_search(env, folder, span=COARSE_SPAN, periods=COARSE_PERIODS, fine_periods=FINE_PERIODS):
    """Flip levels of the fine offset run by clock sense, the coarse ramps going from -span to span and back."""
    coarse = offset_run(env, folder, "offset_coarse", [(-span, span), (span, -span)], periods)
    ramps = []
    for ramp, direction in enumerate((1, -1)):
        levels = [coarse[sense][ramp][0] for sense in (1, -1)]
        width = FINE_SPAN + abs(levels[0] - levels[1]) / 2
        centre = sum(levels) / 2
        ramps.append((centre - direction * width, centre + direction * width))
    return offset_run(env, folder, "offset_fine", ramps, fine_periods)


def offset_figures(fine):
    """Offset and hysteresis of each clock edge, the worst of each and the largest bracketing step, in mV."""
    figures = {}
    offsets, widths, steps = [], [], []
    for sense in (1, -1):
        (up, up_step), (down, down_step) = fine[sense]
        figures[f"offset_clock_{SENSE[sense]}_mv"] = (up + down) / 2 * 1e3
        figures[f"hysteresis_clock_{SENSE[sense]}_mv"] = (up - down) / 2 * 1e3
        offsets.append((up + down) / 2)
        widths.append((up - down) / 2)
        steps += [up_step, down_step]
    figures["offset_mv"] = max(offsets, key=abs) * 1e3
    figures["hysteresis_mv"] = max(widths, key=abs) * 1e3
    figures["offset_step_mv"] = max(steps) * 1e3
    return figures


def main():
    env = signoff_env("ddff_window")
    folder = pathlib.Path(env["dir"])

    trials, scale, waves = window_search(env, folder)
    figures = window_figures(trials)
    figures |= offset_figures(offset_search(env, folder))

    swing, edge = window.edge_time(waves["time"], waves["data"])
    clock_swing, clock_edge_time = window.edge_time(waves["time"], waves["clock"])
    figures["data_swing_mv"] = swing * 1e3
    figures["data_edge_ps"] = edge / PS
    figures["clock_swing_mv"] = clock_swing * 1e3
    figures["clock_edge_ps"] = clock_edge_time / PS
    figures["q0_swing_mv"] = scale[1] * 1e3
    figures["q1_swing_mv"] = scale[-1] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ddff_window: {error}", file=sys.stderr)
        sys.exit(1)
    cpu.report("ddff_window")
