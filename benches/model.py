import contextlib
import os
import pathlib
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import ddff_window, logic, share
from benches.rings import frequency, kicks
from benches.spice import corner_temperature, run, signoff_env
from pathgate import characterise, cpu, edges
from pathgate.channel import read_ac
from pathgate.model import Q_BER, RJ_PS, Model
from pathgate.model_params import (BANDS, CODES, DAC_CODES, INTERVAL_KNOTS_UI, PHASE_KNOTS_UI, RUNS, TRIM_MIDDLE,
                                   UI, parameters_from_results, write_parameters)
from pathgate.prbs import prbs
from pathgate.pwl import waveform
from pathgate.wave import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_HZ = 8e9
# block runs at a time; the lane and model benches at a corner share one characterisation (benches/share.py), so
# only one of them runs it
PARALLEL = 4
STEP = 0.5e-12
# the model bench's priority drop once the blocks are characterised, under the lanes' transistor runs
LATER_NICE = 10
# the ring decks' maximum step: ring_step puts both rings within 0.025 % of a 0.5 ps run at 1 ps, inside the
# 0.05 % that the design review asks for, at about two thirds of the CPU
RING_STEP = 1e-12

# ring runs: 1.6 ns gave the same replica frequency as the lane's 2.5 ns run within 0.002 % at typical
RING_SETTLE = 0.8e-9
RING_STOP = 1.6e-9
HOT_KELVIN = 10
# the temperature coefficient is taken 10 K inside the specification's range, because at 135 C the ring's
# operating point was lost at slow
HOTTEST_C = 125

# ctle step at the pads, and the driver pulse into each channel
START = 100e-12
CTLE_STEP_V = 0.2
CTLE_LENGTH = 1.2e-9
PULSE_LENGTH = 2e-9
PULSE_EDGE = 25e-12
# open-circuit differential pulse that puts 0.4 V on a matched pad, one bit of the bench driver
PULSE_SOURCE_V = 0.8
LANES = {"victim": "v", "fext_a": "a", "fext_b": "b"}

# realignment run: idle zeros, 1010, a run of nine zeros, runs of 1 to 7 of each sense, then 8 ones
IDLE_UI = 16
RUN_BITS = ([1, 0, 1, 0] + [0] * 8 + [bit for length in range(1, RUNS) for bit in [1] * length + [0] * length]
            + [1] * RUNS + [0] * 2)
FIRST_RUN_EDGE = 4
# phase run: PRBS7 after 1010, its edges moved off their boundaries by a seeded uniform shift
PHASE_BITS = 127
PHASE_SHIFT_UI = 0.25
PHASE_SEED = 7
DATA_SWING = 0.6
HYSTERESIS = 0.05
DCC_TRIM_PINS = "0 0 0 vcc"

# sampler window and offset by the ddff window bench's search on a shorter grid. The data path's delay moves
# with the trials around it by up to 0.4 ps, so a fine trial can miss its target, and a second fine round
# splits only the edges that the first left wider than the bench's resolution
WINDOW_COARSE = np.arange(-3, 4) * 1.5e-12
WINDOW_FINE_POINTS = 3
WINDOW_ROUNDS = 2
OFFSET_SPAN = 8e-3
OFFSET_PERIODS = 8
OFFSET_FINE_PERIODS = 12

# the main trim's step is taken from the ring at code 32 and at this code, the d trim's from two match_delay
# copies at the ends of its range
TRIM_FAR_CODE = 0
D_TRIM_LOW, D_TRIM_HIGH = -16, 15

# parameters this bench does not simulate, each with its reason in doc/notes/model-bench-parameters.rst
OFFSET_SCALE_PER_K = 0.0


def corner():
    return signoff_env("model", ("header", "netlist", "dir", "corner", "vcc", "vdd"))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def fail(what, error):
    print(f"model: {what}: {error}", file=sys.stderr, flush=True)


@contextlib.contextmanager
def stage(name):
    """Prints the CPU seconds (this process and its simulators) and wall seconds of a stage."""
    cpu_start, wall_start = cpu.process_seconds(), time.monotonic()
    try:
        yield
    finally:
        report({f"cpu_{name}_s": round(cpu.process_seconds() - cpu_start, 1),
                f"wall_{name}_s": round(time.monotonic() - wall_start, 1)})


def header(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}",
            "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "rdd vdd 0 10k"]


def drift_kelvin(env):
    """The temperature step of the drift run: up, unless that leaves the specification's range."""
    return HOT_KELVIN if corner_temperature(env) + HOT_KELVIN <= HOTTEST_C else -HOT_KELVIN


def control_pins(band, dac, trim=TRIM_MIDDLE):
    bits = {f"d{index}": (dac >> index) & 1 for index in range(6)}
    bits |= {f"b{index}": (band >> index) & 1 for index in range(2)}
    bits |= {f"mt{index}": (trim >> index) & 1 for index in range(6)}
    return [f"v{pin} {pin} 0 {'{vcc}' if level else 0}" for pin, level in bits.items()]


def d_trim_pins(code):
    """match_delay's trim pins for a signed code, high at vcc."""
    if not -16 <= code <= 15:
        raise ValueError(f"d trim {code} is not a 5-bit signed code")
    return " ".join("vcc" if (code & 31) >> index & 1 else "0" for index in range(5))


IDAC = "xdac d0 d1 d2 d3 d4 d5 b0 b1 mt0 mt1 mt2 mt3 mt4 mt5 vload isteer isteer_r isteer_m vcc 0 idac"


def idac_deck(env, name, band, dac, temperature=None, trim=TRIM_MIDDLE):
    """idac alone with a diode on each steering output, for its operating point."""
    lines = header(env, f"idac band {band} dac {dac}")
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += control_pins(band, dac, trim) + [
        IDAC,
        "xmis isteer isteer 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xmisr isteer_r isteer_r 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xmism isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        ".option rshunt=1e9", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    return lines


def idac_nodeset(text):
    """A .nodeset of vload and every net inside xdac from the printed operating point of idac_deck."""
    values = re.findall(r"^(xdac\.[a-z0-9_]+|vload) = (\S+)$", text, flags=re.MULTILINE | re.IGNORECASE)
    names = [name.lower() for name, _ in values]
    if "vload" not in names or "xdac.pd" not in names:
        raise ValueError("no operating point of idac in the output")
    return ".nodeset " + " ".join(f"v({name})={float(value):.6g}" for name, value in values)


def idac_start(env, folder, name, band, dac, temperature=None, trim=TRIM_MIDDLE):
    """The larger decks with idac and gvco_pair find no operating point at some corners and codes from zero,
    so they start from idac's own, which it finds alone."""
    return idac_nodeset(run(folder, f"{name}_idac", idac_deck(env, f"{name}_idac", band, dac, temperature, trim)))


def ring_deck(env, name, band, dac, data_high=True, temperature=None, step=RING_STEP, nodeset=None,
              trim=TRIM_MIDDLE):
    """Both rings with the idac and a dcc on each, the main ring held in one data loop."""
    high, low = ("datp", "datn") if data_high else ("datn", "datp")
    lines = header(env, f"ring band {band} dac {dac} trim {trim} data {'high' if data_high else 'low'}")
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    if nodeset:
        lines.append(nodeset)
    lines += control_pins(band, dac, trim)
    lines += [
        f"v{high} {high} 0 {{vcc-0.02}}", f"v{low} {low} 0 {{vcc-0.32}}",
        IDAC,
        "xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xosc datp datn oscp oscn roscp roscn vload isteer isteer_r b0 b1 vcc 0 gvco_pair",
        f"xdcc oscp oscn dccp dccn {DCC_TRIM_PINS} vcc 0 dcc",
        f"xdccr roscp roscn rdccp rdccn {DCC_TRIM_PINS} vcc 0 dcc",
        "cw_dccp dccp 0 10f", "cw_dccn dccn 0 10f", "cw_rdccp rdccp 0 10f", "cw_rdccn rdccn 0 10f",
    ] + kicks("xosc")
    lines += [".option rshunt=1e9", ".control", "set num_threads=1", f"tran {step:g} {RING_STOP} 0 {step:g}",
              f"wrdata {name}.txt v(roscp)-v(roscn) v(oscp)-v(oscn)", ".endc", ".end"]
    return lines


def ring_run(env, folder, band, dac, data_high=True, temperature=None, trim=TRIM_MIDDLE):
    """Replica and main ring frequencies (Hz) at these codes."""
    name = (f"ring_b{band}_d{dac}_{'high' if data_high else 'low'}" + ("_drift" if temperature is not None else "")
            + (f"_t{trim}" if trim != TRIM_MIDDLE else ""))
    nodeset = idac_start(env, folder, name, band, dac, temperature, trim)
    run(folder, name, ring_deck(env, name, band, dac, data_high, temperature, nodeset=nodeset, trim=trim))
    waves = read_wrdata(folder / f"{name}.txt", ["replica", "main"])
    return (frequency(waves["time"], waves["replica"], RING_SETTLE),
            frequency(waves["time"], waves["main"], RING_SETTLE))


def ctle_run(env, folder, code):
    """Differential CTLE output for a 1 ps step of CTLE_STEP_V at the pads, the limamp as its load."""
    name = f"ctle_step_{code}"
    half = CTLE_STEP_V / 4
    lines = header(env, f"ctle step code {code}") + [
        "xterm padp padn vtt vcc 0 rx_term",
        f"vsp padp vtt pwl(0 {-half} {START} {-half} {START + 1e-12} {half})",
        f"vsn padn vtt pwl(0 {half} {START} {half} {START + 1e-12} {-half})",
    ]
    lines += [f"vk{index} k{index} 0 {'{vdd}' if (code >> index) & 1 else 0}" for index in range(3)]
    lines += [f"xls{index} k{index} hk{index} vdd vcc 0 lvlshift" for index in range(3)]
    lines += ["xctle padp padn eqp eqn hk0 hk1 hk2 vcc 0 ctle", "xlim eqp eqn datp datn vcc 0 limamp",
              ".control", "set num_threads=1", f"tran {STEP} {START + CTLE_LENGTH} 0 {STEP}",
              f"wrdata {name}.txt v(eqp)-v(eqn)", ".endc", ".end"]
    run(folder, name, lines)
    waves = read_wrdata(folder / f"{name}.txt", ["eq"])
    return (*characterise.after_start(waves["time"], waves["eq"], START), CTLE_STEP_V)


def pwl(name, node, reference, points):
    return f"{name} {node} {reference} pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def channel_run(env, folder, channel):
    """Pulse at the victim's pads for one bit of the bench driver on each lane, the others quiet.

    One copy of the channel a driven lane. Every driver has 50 ohm and 200 fF a side, the victim's far end
    the rx_term and the ctle at code 0, a neighbour's far end 50 ohm a side.
    """
    name = f"channel_{channel}_pulse"
    vtt = 0.8 * float(env["vcc"])
    lines = header(env, f"channel {channel} pulse") + [f".include {ROOT / 'channel' / f'channel_{channel}.sp'}"]
    corners = [0.0, START - PULSE_EDGE / 2, START + PULSE_EDGE / 2, START + UI - PULSE_EDGE / 2,
               START + UI + PULSE_EDGE / 2]
    shape = [0, 0, 1, 1, 0]
    for table, driven in LANES.items():
        for lane in "vab":
            offset = vtt if lane == "v" else 0.0
            for side, sign in (("p", 1), ("n", -1)):
                node = f"{driven}s{lane}{side}"
                if lane == driven:
                    points = [(t, offset + sign * PULSE_SOURCE_V / 2 * level) for t, level in zip(corners, shape)]
                    lines.append(pwl(f"v{node}", node, 0, points))
                else:
                    lines.append(f"v{node} {node} 0 {offset:.4f}")
                lines += [f"r{node} {node} {driven}t{lane}{side} 50", f"c{node} {driven}t{lane}{side} 0 200f"]
        prefix = driven
        lines += [
            f"x{prefix}ch {prefix}tvp {prefix}tvn {prefix}padp {prefix}padn {prefix}tap {prefix}tan {prefix}rap "
            f"{prefix}ran {prefix}tbp {prefix}tbn {prefix}rbp {prefix}rbn 0 channel_{channel}",
            f"r{prefix}rap {prefix}rap 0 50", f"r{prefix}ran {prefix}ran 0 50",
            f"r{prefix}rbp {prefix}rbp 0 50", f"r{prefix}rbn {prefix}rbn 0 50",
            f"x{prefix}term {prefix}padp {prefix}padn {prefix}vtt vcc 0 rx_term",
            f"x{prefix}ctle {prefix}padp {prefix}padn {prefix}eqp {prefix}eqn 0 0 0 vcc 0 ctle",
        ]
    probes = " ".join(f"v({driven}padp)-v({driven}padn)" for driven in LANES.values())
    lines += [".control", "set num_threads=1", f"tran {STEP} {START + PULSE_LENGTH} 0 {STEP}",
              f"wrdata {name}.txt {probes}", ".endc", ".end"]
    run(folder, name, lines)
    waves = read_wrdata(folder / f"{name}.txt", list(LANES))
    return {(channel, table): characterise.after_start(waves["time"], waves[table], START) for table in LANES}


def limamp_run(env, folder):
    """Small-signal gain and bandwidth, and the limited swing of a DC sweep, behind the ctle's 60 ohm."""
    name = "limamp"
    lines = header(env, "limamp gain and swing") + [
        "vcm cm 0 {vcc-0.17}", "vin in 0 dc 0 ac 1",
        "edp srcp cm in 0 0.5", "edn srcn cm in 0 -0.5",
        "rsrcp srcp inp 60", "rsrcn srcn inn 60",
        "xlim inp inn outp outn vcc 0 limamp",
        # two select pairs of about 3 mA, 20 fF a side, as in limamp_tr
        "xla1 ca1 outp ea1 0 npn13G2 Nx=2", "xlb1 cb1 outn ea1 0 npn13G2 Nx=2", "xrt1 ea1 0 0 rppd w=2u l=3.4u b=0",
        "xra1 vcc ca1 0 rppd w=2u l=0.5u b=0", "xrb1 vcc cb1 0 rppd w=2u l=0.5u b=0",
        "xla2 ca2 outp ea2 0 npn13G2 Nx=2", "xlb2 cb2 outn ea2 0 npn13G2 Nx=2", "xrt2 ea2 0 0 rppd w=2u l=3.4u b=0",
        "xra2 vcc ca2 0 rppd w=2u l=0.5u b=0", "xrb2 vcc cb2 0 rppd w=2u l=0.5u b=0",
        "cl_outp outp 0 20f", "cl_outn outn 0 20f",
        ".control", "set num_threads=1",
        "ac dec 40 100meg 100g", f"wrdata {name}_ac.txt v(outp)-v(outn) v(inp)-v(inn)",
        "dc vin -0.4 0.4 0.005", f"wrdata {name}_dc.txt v(outp)-v(outn)",
        ".endc", ".end",
    ]
    run(folder, name, lines)
    ac = read_ac(folder / f"{name}_ac.txt", ["out", "in"])
    transfer = ac["out"] / ac["in"]
    sweep = read_wrdata(folder / f"{name}_dc.txt", ["out"])
    return {"limamp_gain": characterise.low_frequency_gain(ac["freq"], transfer),
            "limamp_bandwidth_ghz": characterise.bandwidth(ac["freq"], transfer) / 1e9,
            "limamp_swing_v": characterise.limited_swing(sweep["out"])}


def data_front(env, name, band, dac, bits, stop, nodeset=None, shifts=None):
    """Header, control pins, idac and the data source through the limamp, up to datp and datn."""
    times, positive, negative = waveform(bits, amplitude=DATA_SWING, hold=stop + 1e-9, shifts=shifts)
    return header(env, name.replace("_", " ")) + ([nodeset] if nodeset else []) + control_pins(band, dac) + [
        "vcm cm 0 {vcc-0.17}",
        pwl("vdp", "srcp", "cm", zip(times, positive)), pwl("vdn", "srcn", "cm", zip(times, negative)),
        "rsrcp srcp inp 60", "rsrcn srcn inn 60", "cw_inp inp 0 5f", "cw_inn inn 0 5f",
        "xlim inp inn datp datn vcc 0 limamp",
        IDAC,
    ]


def realign_deck(env, name, band, dac, bits, shifts=None, nodeset=None):
    """Data through the limamp into the pair, match_delay, dcc and clkbuf."""
    stop = (bits.size + 4) * UI
    lines = data_front(env, name, band, dac, bits, stop, nodeset, shifts) + [
        f"xmd datp datn mdp mdn vload isteer_m b0 b1 {d_trim_pins(0)} vcc 0 match_delay",
        "cw_mdp mdp 0 10f", "cw_mdn mdn 0 10f",
        "xosc datp datn oscp oscn roscp roscn vload isteer isteer_r b0 b1 vcc 0 gvco_pair",
        f"xdcc oscp oscn dccp dccn {DCC_TRIM_PINS} vcc 0 dcc",
        f"xdccr roscp roscn rdccp rdccn {DCC_TRIM_PINS} vcc 0 dcc",
        "cw_rdccp rdccp 0 10f", "cw_rdccn rdccn 0 10f",
        "xbuf dccp dccn ckp ckn vcc 0 clkbuf", "cw_ckp ckp 0 20f", "cw_ckn ckn 0 20f",
    ] + kicks("xosc")
    lines += [".option rshunt=1e9", ".control", "set num_threads=1", f"tran {STEP} {stop} 0 {STEP}",
              f"wrdata {name}.txt v(datp)-v(datn) v(oscp)-v(oscn) v(ckp)-v(ckn) v(mdp)-v(mdn)", ".endc", ".end"]
    return lines


def d_trim_deck(env, name, band, dac, bits, nodeset=None):
    """Two match_delay copies at the ends of the d trim on one limamp, the idac's ring outputs on diodes."""
    stop = (bits.size + 4) * UI
    lines = data_front(env, name, band, dac, bits, stop, nodeset) + [
        "xmis isteer isteer 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xmisr isteer_r isteer_r 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        f"xmdl datp datn lowp lown vload isteer_m b0 b1 {d_trim_pins(D_TRIM_LOW)} vcc 0 match_delay",
        f"xmdh datp datn highp highn vload isteer_m b0 b1 {d_trim_pins(D_TRIM_HIGH)} vcc 0 match_delay",
        "cw_lowp lowp 0 10f", "cw_lown lown 0 10f", "cw_highp highp 0 10f", "cw_highn highn 0 10f",
    ]
    lines += [".option rshunt=1e9", ".control", "set num_threads=1", f"tran {STEP} {stop} 0 {STEP}",
              f"wrdata {name}.txt v(lowp)-v(lown) v(highp)-v(highn)", ".endc", ".end"]
    return lines


def d_trim_run(env, folder, band, dac):
    """match_delay's delay change a d trim code (ps), from its copies at both ends of the trim, with the least
    and largest shift of an edge between them (ps)."""
    bits = np.concatenate([np.zeros(IDLE_UI, int), RUN_BITS])
    nodeset = idac_start(env, folder, "d_trim", band, dac)
    run(folder, "d_trim", d_trim_deck(env, "d_trim", band, dac, bits, nodeset=nodeset))
    waves = read_wrdata(folder / "d_trim.txt", ["low", "high"])
    found = {name: edges.edges(waves["time"], waves[name], hysteresis=HYSTERESIS) for name in ("low", "high")}
    settled = {name: found[name][found[name] > (IDLE_UI - 0.5) * UI] for name in found}
    step, shifts = characterise.delay_per_code(settled["low"], settled["high"], D_TRIM_LOW, D_TRIM_HIGH, 2 * UI,
                                               UI / 2)
    return 1e12 * step, 1e12 * float(shifts.min()), 1e12 * float(shifts.max())


def realign_run(env, folder, band, dac):
    """Realignment by run, clock and data path delays, duty and skew."""
    bits = np.concatenate([np.zeros(IDLE_UI, int), RUN_BITS])
    nodeset = idac_start(env, folder, "realign", band, dac)
    run(folder, "realign", realign_deck(env, "realign", band, dac, bits, nodeset=nodeset))
    return read_wrdata(folder / "realign.txt", ["data", "osc", "clock", "md"])


def phase_run(env, folder, band, dac):
    """PRBS7 with every edge moved off its boundary: the ring's realignment against its phase, and match_delay
    against the interval before each edge."""
    bits, shifts = phase_stimulus()
    nodeset = idac_start(env, folder, "phase", band, dac)
    run(folder, "phase", realign_deck(env, "phase", band, dac, bits, shifts, nodeset=nodeset))
    return read_wrdata(folder / "phase.txt", ["data", "osc", "clock", "md"])


def phase_stimulus():
    """Idle zeros, 1010 on the boundaries, then PRBS7 with each bit's edge moved by up to PHASE_SHIFT_UI."""
    bits = np.concatenate([np.zeros(IDLE_UI, int), [1, 0, 1, 0], prbs(7, PHASE_BITS), [0, 0]]).astype(int)
    shifts = np.zeros(bits.size)
    moved = slice(IDLE_UI + 4, IDLE_UI + 4 + PHASE_BITS + 1)
    shifts[moved] = np.random.default_rng(PHASE_SEED).uniform(-PHASE_SHIFT_UI, PHASE_SHIFT_UI, PHASE_BITS + 1) * UI
    return bits, shifts


def burst_edges(waves, bits):
    """Edges of the data, ring, clock and match_delay output of one run, and the sense of each data and clock
    edge and the interval since the data edge before. The data edges are those sent, from FIRST_RUN_EDGE on, and
    each has its own match_delay edge."""
    time = waves["time"]
    found = {name: edges.edges(time, waves[name], hysteresis=HYSTERESIS) for name in ("data", "osc", "clock", "md")}
    sent = int(np.count_nonzero(np.diff(np.concatenate([[0], bits]))))
    data = found["data"][found["data"] > (IDLE_UI - 0.5) * UI]
    if data.size != sent:
        raise ValueError(f"{data.size} data edges at the limamp output where {sent} were sent")
    md = found["md"][found["md"] > data[0]][:sent]
    if md.size != sent or np.any(md - data <= 0) or np.any(md - data > 2 * UI):
        raise ValueError("match_delay's edges do not follow the data edges one for one")
    return {"data": data[FIRST_RUN_EDGE:], "md": md[FIRST_RUN_EDGE:], "osc": found["osc"], "clock": found["clock"],
            "interval": np.diff(data, prepend=data[0] - RUNS * UI)[FIRST_RUN_EDGE:],
            "data_rising": edges.directions(time, waves["data"], data)[FIRST_RUN_EDGE:] > 0,
            "clock_rising": edges.directions(time, waves["clock"], found["clock"]) > 0}


def realign_figures(realign, phase):
    """Ring, clock and match_delay parameters from the realignment run and the phase run."""
    runs = [burst_edges(realign, RUN_BITS), burst_edges(phase, phase_stimulus()[0][IDLE_UI:])]
    first = runs[0]
    osc = first["osc"][(first["osc"] > first["data"][0]) & (first["osc"] < first["data"][-1])]
    clock_delay = characterise.mean_delay(osc, first["clock"])

    # the phase run's edges are placed after the realignment run's on one time axis, so one fit takes both
    shift = realign["time"][-1] + 1e-9
    joined = {name: np.concatenate([runs[0][name], runs[1][name] + (shift if name in ("data", "md", "osc", "clock")
                                                                     else 0)])
              for name in runs[0]}
    intervals = joined["interval"]
    lengths = np.clip(np.round(intervals / UI), 1, RUNS).astype(int)

    # the ring's free-running half period, from the edges of the long runs
    gaps = np.concatenate([np.diff(run["osc"][(run["osc"] > run["data"][0]) & (run["osc"] < run["data"][-1])])
                           for run in runs])
    half = float(np.median(gaps))

    table, duty, skew, response, kept = characterise.realignment_phase_terms(
        joined["data"], joined["osc"], joined["clock"], half, clock_delay, lengths, joined["data_rising"],
        joined["clock_rising"], RUNS, np.array(PHASE_KNOTS_UI) * UI)
    delays, md_skew = characterise.match_delay_terms(joined["md"] - joined["data"], intervals / UI,
                                                     joined["data_rising"], INTERVAL_KNOTS_UI)
    figures = {"osc_realign_ps": [1e12 * table[run] for run in range(1, RUNS + 1)],
               "osc_phase_ps": [1e12 * float(value) for value in response], "clock_delay_ps": 1e12 * clock_delay,
               "clock_duty_ps": 1e12 * duty, "osc_skew_ps": 1e12 * skew, "half_period_ps": 1e12 * half,
               "match_delay_ps": [1e12 * float(value) for value in delays], "match_delay_skew_ps": 1e12 * md_skew,
               "realign_edges_left_out": int(np.count_nonzero(~kept)), "realign_edges": int(kept.size)}

    sampled = first["md"]
    figures["realign_d_ui"] = float(np.median(edges.sampling_delays(sampled[:-1], first["clock"], UI))) / UI
    return figures


def sampler_figures(trials, flips, folder):
    """Window and offset figures of the ddff, and the CPU seconds of their decks."""
    figures = ddff_window.window_figures(trials) | ddff_window.offset_figures(flips)
    return figures | {"cpu_s": ddff_window.deck_seconds(folder)}


def characterisation(env, folder, parallel=PARALLEL):
    """Every block run at this corner; returns the measured results, a failed block left out."""
    results = {"replica_hz": {band: {} for band in range(BANDS)}, "ctle_step": {}, "pulse": {}}
    failed = []
    with ThreadPoolExecutor(parallel) as pool:
        # band ends first, because the longest runs need the code nearest 8 GHz; the rest longest first, so that
        # the phase run, the longest of them, starts as soon as the band ends are in
        ends = {(band, dac): pool.submit(ring_run, env, folder, band, dac) for band in range(BANDS) for dac in (0, 63)}

        for (band, dac), future in ends.items():
            try:
                results["replica_hz"][band][dac] = future.result()[0]
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"replica band {band} dac {dac} not measured", error)
                failed.append("replica")
        limits = {band: (points[0], points[63]) for band, points in results["replica_hz"].items()
                  if 0 in points and 63 in points}
        fitting = characterise.bracketing_bands(limits, TARGET_HZ)
        # tuning points, both loops and the realignment near 8 GHz
        later = {}
        if fitting:
            band = min(fitting, key=lambda band: abs(np.log(TARGET_HZ ** 2 / (limits[band][0] * limits[band][1]))))
            dac = characterise.interpolated_dac(*limits[band], TARGET_HZ)
            results["near_code"] = (band, dac)
            later["phase"] = pool.submit(phase_run, env, folder, band, dac)
            later["realign"] = pool.submit(realign_run, env, folder, band, dac)
        window = pool.submit(ddff_window.window_search, env, folder, WINDOW_COARSE, WINDOW_FINE_POINTS,
                             WINDOW_ROUNDS)
        offset = pool.submit(ddff_window.offset_search, env, folder, OFFSET_SPAN, OFFSET_PERIODS, OFFSET_FINE_PERIODS)
        if fitting:
            later["d_trim_ps"] = pool.submit(d_trim_run, env, folder, band, dac)
            later["main_low"] = pool.submit(ring_run, env, folder, band, dac, False)
            later["main_trim"] = pool.submit(ring_run, env, folder, band, dac, False, None, TRIM_FAR_CODE)
            results["drift_kelvin"] = drift_kelvin(env)
            later["hot"] = pool.submit(ring_run, env, folder, band, dac, False,
                                       corner_temperature(env) + results["drift_kelvin"])
            for each in fitting:
                for code in DAC_CODES[1:-1]:
                    later[(each, code)] = pool.submit(ring_run, env, folder, each, code)
            # the replica deck holds the main ring in its data-high loop, so a shared code is run once
            later["main_high"] = later.get((band, dac)) or pool.submit(ring_run, env, folder, band, dac, True)
        else:
            fail("oscillator", "no band brackets 8 GHz at dac 0 and 63, so the ring is characterised no further")
            failed.append("oscillator")
        channels = {channel: pool.submit(channel_run, env, folder, channel) for channel in ("long", "short")}
        limamp = pool.submit(limamp_run, env, folder)
        ctle = {code: pool.submit(ctle_run, env, folder, code) for code in range(CODES)}

        for key, future in later.items():
            try:
                value = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"{key} not measured", error)
                failed.append(str(key))
                continue
            if isinstance(key, tuple):
                results["replica_hz"][key[0]][key[1]] = value[0]
            else:
                results[key] = value
        waves = {name: results.pop(name) for name in ("realign", "phase") if name in results}
        if len(waves) == 2:
            try:
                results["realign"] = realign_figures(waves["realign"], waves["phase"])
            except ValueError as error:
                fail("realignment not measured", error)
                failed.append("realign")
        for code, future in ctle.items():
            try:
                results["ctle_step"][code] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"ctle code {code} not measured", error)
                failed.append("ctle")
        for channel, future in channels.items():
            try:
                results["pulse"] |= future.result()
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"channel {channel} not measured", error)
                failed.append("channel")
        try:
            results["limamp"] = limamp.result()
        except (RuntimeError, ValueError, OSError) as error:
            fail("limamp not measured", error)
            failed.append("limamp")
        try:
            results["sampler"] = sampler_figures(window.result()[0], offset.result(), folder)
        except (RuntimeError, ValueError, OSError) as error:
            fail("sampler window not measured", error)
            failed.append("sampler")
    return results, failed


def print_characterisation(results):
    figures = {}
    for band, points in results["replica_hz"].items():
        figures |= {f"replica_band{band}_dac{dac}_ghz": hz / 1e9 for dac, hz in sorted(points.items())}
    if "near_code" in results:
        figures |= {"near_band": results["near_code"][0], "near_dac": results["near_code"][1]}
    for loop in ("high", "low"):
        if f"main_{loop}" in results:
            replica, main = results[f"main_{loop}"]
            figures |= {f"near_replica_{loop}_ghz": replica / 1e9, f"near_main_{loop}_ghz": main / 1e9,
                        f"main_{loop}_offset_pct": characterise.offset_pct(main, replica)}
    if "main_trim" in results and "main_low" in results:
        figures["osc_trim_pct_per_code"] = characterise.trim_pct_per_code(results["main_low"][1],
                                                                          results["main_trim"][1], TRIM_FAR_CODE)
    if "d_trim_ps" in results:
        step, least, largest = results["d_trim_ps"]
        figures["match_delay_trim_ps_per_code"] = step
        figures["d_trim_ui_per_code"] = -step * 1e-12 / UI
        figures |= {"d_trim_shift_least_ps": least, "d_trim_shift_largest_ps": largest}
    if "hot" in results and "main_low" in results:
        figures["osc_temp_pct_per_k"] = characterise.temperature_pct_per_k(results["hot"][0], results["main_low"][0],
                                                                           results["drift_kelvin"])
    for code, (times, value, step) in sorted(results["ctle_step"].items()):
        figures[f"ctle_code{code}_dc_gain"] = float(value[-1] / step)
        figures[f"ctle_code{code}_peak_gain"] = float(np.max(value) / step)
    for (channel, table), (times, value) in sorted(results["pulse"].items()):
        figures[f"channel_{channel}_{table}_peak_v"] = float(value[np.argmax(np.abs(value))])
    figures |= results.get("limamp", {})
    figures |= {f"sampler_{name}": value for name, value in results.get("sampler", {}).items()}
    if "realign" in results:
        for name, value in results["realign"].items():
            if name == "osc_realign_ps":
                figures |= {f"osc_realign_run{run}_ps": delay for run, delay in enumerate(value, 1)}
            elif isinstance(value, list):
                figures |= {f"{name[:-3]}_knot{index}_ps": float(item) for index, item in enumerate(value)}
            else:
                figures[name] = value
    report(figures)
    return figures


def parameters(results, figures):
    """The model's parameters from the block results; raises KeyError naming what is missing."""
    needed = ["limamp", "realign", "main_low", "main_trim", "d_trim_ps", "hot", "sampler"]
    missing = [name for name in needed if name not in results]
    if len(results["ctle_step"]) < CODES:
        missing.append("ctle")
    if len(results["pulse"]) < 2 * len(LANES):
        missing.append("channel")
    if any(not {0, 63} <= set(points) for points in results["replica_hz"].values()):
        missing.append("replica")
    if missing:
        raise KeyError(", ".join(missing))
    realign = results["realign"]
    sampler = results["sampler"]
    scalars = results["limamp"] | {
        "match_delay_skew_ps": realign["match_delay_skew_ps"], "clock_delay_ps": realign["clock_delay_ps"],
        "clock_duty_ps": realign["clock_duty_ps"], "osc_skew_ps": realign["osc_skew_ps"],
        "osc_phase_ps": realign["osc_phase_ps"], "match_delay_ps": realign["match_delay_ps"],
        "osc_offset_pct": figures["main_low_offset_pct"], "osc_temp_pct_per_k": figures["osc_temp_pct_per_k"],
        "sampler_offset_v": sampler["offset_mv"] * 1e-3, "sampler_setup_ps": sampler["setup_ps"],
        "sampler_hold_ps": sampler["hold_ps"],
        "osc_trim_pct_per_code": figures["osc_trim_pct_per_code"],
        "match_delay_trim_ps_per_code": figures["match_delay_trim_ps_per_code"],
        "osc_offset_scale_per_k": OFFSET_SCALE_PER_K,
    }
    realign_s = {run: delay * 1e-12 for run, delay in enumerate(realign["osc_realign_ps"], 1)}
    return parameters_from_results(scalars | {"pulse": results["pulse"], "ctle_step": results["ctle_step"],
                                              "replica_hz": results["replica_hz"], "realign_s": realign_s})


def training(folder, params):
    """Bring-up by the logic's testbench on the model, long and short channel; returns each case's values."""
    lane = logic.LaneModel()
    lane.base = params
    work = folder / "logic"
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        model = pool.submit(Model, params, folder / "model", "long")
        binary = logic.build(lane, work)
        cases = {name: pool.submit(logic.run_case, binary, lane, work, name, [f"+channel={name}"], {}, False)
                 for name in ("long", "short")}
        results = {}
        for name, future in cases.items():
            try:
                results[name] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"training on the {name} channel", error)
        return results, model.result()


def characterised(env, folder, params, parallel=PARALLEL):
    """Every block run here, its figures printed and the parameter file written; returns the figures, the names
    of the blocks that failed, the number of problems and the parameter file's text (None when there is none)."""
    results, failed = characterisation(env, folder, parallel)
    figures = print_characterisation(results)
    problems = len(failed)
    try:
        write_parameters(params, parameters(results, figures))
    except KeyError as error:
        fail("no parameter file", f"blocks not measured: {error.args[0]}")
        problems += 1
    except ValueError as error:
        fail("no parameter file", error)
        problems += 1
    return {"figures": figures, "failed": failed, "problems": problems,
            "params": params.read_text() if params.is_file() else None}


def train(env, folder, bench, parallel=PARALLEL, later_nice=0):
    """Block simulations into the parameter file, then the logic's training on the model on both channels.

    The blocks are run by whichever of the lane and model benches comes first at this corner of the signoff run,
    and the other takes its record. With later_nice, the bench lowers its priority by that much once the blocks
    are in hand, so that what it runs after them gives way to the lanes' transistor runs. Returns the trained
    codes (None when training gave none), the model built for the long channel (None when there is none) and the
    number of problems met.
    """
    params = folder / "model_params.txt"
    params.unlink(missing_ok=True)
    for built in ("model", "logic"):
        shutil.rmtree(folder / built, ignore_errors=True)

    with stage("characterisation"):
        record, source = share.once(share.slot(env), bench,
                                    lambda: characterised(env, folder, params, parallel))
        problems = record["problems"]
        if source is not None:
            print(f"model: blocks characterised by the {source} bench of this signoff run at this corner, from the"
                  " same header, netlist and bench code; its figures follow")
            report(record["figures"])
            for name in record["failed"]:
                fail(f"{name} not measured", f"in the {source} bench's characterisation")
            if record["params"] is None:
                fail("no parameter file", f"the {source} bench's characterisation wrote none")
            else:
                params.write_text(record["params"])
        if params.is_file():
            print(f"model: parameters written to {params}; the offset scale {OFFSET_SCALE_PER_K} /K is not"
                  " simulated here")
    if later_nice:
        os.nice(later_nice)

    codes = None
    model = None
    if params.is_file():
        with stage("training"):
            try:
                cases, model = training(folder, params)
            except (RuntimeError, ValueError, OSError) as error:
                fail("training", error)
                cases = {}
            for name, result in cases.items():
                print(f"model: training on the {name} channel: {result['checks']} checks,"
                      f" {len(result['failed'])} failed")
                if result["failed"]:
                    fail(f"training on the {name} channel", "failed checks: " + "; ".join(result["failed"]))
            found = {name: result["values"] for name, result in cases.items()}
            if all(name in found and {"band", "dac", "trim", "ctle_code"} <= set(found[name])
                   for name in ("long", "short")):
                codes = {name: int(found["long"][name]) for name in ("band", "dac", "trim")}
                codes |= {"ctle_long": int(found["long"]["ctle_code"]), "ctle_short": int(found["short"]["ctle_code"])}
                report({"code_band": codes["band"], "code_dac": codes["dac"], "code_trim": codes["trim"],
                        "ctle_code_long": codes["ctle_long"], "ctle_code_short": codes["ctle_short"]})
                if any(int(found["short"][name]) != codes[name] for name in ("band", "dac", "trim")):
                    print("model: the short channel's case found band {band:.0f}, dac {dac:.0f}, trim {trim:.0f};"
                          " the long channel's codes are used".format(**found["short"]))
            else:
                fail("training", "a case gave no codes")
                problems += 1
    else:
        fail("training skipped", "no parameter file")
    return codes, model, problems


def main():
    env = corner()
    folder = pathlib.Path(env["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # training, the oscillators and the jitter tolerance are no part of the longest path of a signoff run
    codes, model, problems = train(env, folder, "model", later_nice=LATER_NICE)

    if codes and model:
        with stage("oscillators"):
            problems += oscillators(env, folder, model, codes)
    else:
        fail("oscillators on transistors skipped", "no trained codes or no model build")

    if model and codes:
        with stage("jtol"):
            model.codes = {name: codes[name] for name in ("band", "dac", "trim")} | {"ctle": codes["ctle_long"]}
            try:
                value, early, late = model.jitter_tolerance(160e6)
                report({"jtol_uipp": value, "jtol_margin_early_ui": early / UI, "jtol_margin_late_ui": late / UI})
                print(f"model: jtol_uipp at 160 MHz on the long channel at the trained codes, BER 1e-12 estimate with"
                      f" {Q_BER} x {RJ_PS} ps rms random jitter")
            except (RuntimeError, ValueError, OSError) as error:
                fail("jtol_uipp", error)
                problems += 1
    else:
        fail("jtol skipped", "no parameter file or no trained codes")
    return 1 if problems else 0


def oscillators(env, folder, model, codes):
    """Replica and main ring on transistors at the trained codes, each beside the model's frequency."""
    band, dac = codes["band"], codes["dac"]
    with ThreadPoolExecutor(2) as pool:
        high = pool.submit(ring_run, env, folder, band, dac, True, None, codes["trim"])
        low = pool.submit(ring_run, env, folder, band, dac, False, None, codes["trim"])
        try:
            model_main, model_replica = model.frequencies(band, dac, codes["trim"])
        except (RuntimeError, ValueError, OSError) as error:
            fail("model frequencies", error)
            model_main = model_replica = None
        measured = {}
        for loop, future in (("high", high), ("low", low)):
            try:
                measured[loop] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                fail(f"ring in the data-{loop} loop", error)
    rings = {}
    if "high" in measured:
        rings["replica"] = measured["high"][0]
        rings["main_high"] = measured["high"][1]
    if "low" in measured:
        rings["main_low"] = measured["low"][1]
    figures = {}
    for name, hz in rings.items():
        figures[f"{name}_ghz"] = hz / 1e9
        if model_main is not None:
            figures[f"{name}_model_ghz"] = (model_replica if name == "replica" else model_main) / 1e9
        figures[f"{name}_error_pct"] = 100 * (hz / TARGET_HZ - 1)
    report(figures)
    if len(rings) < 3:
        fail("freq_error_pct", "not every ring was measured")
        return 1
    report({"freq_error_pct": characterise.worst_error_pct(rings.values(), TARGET_HZ)})
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (RuntimeError, ValueError, OSError) as error:
        fail("stopped", error)
        status = 1
    cpu.report("model")
    sys.exit(status)
