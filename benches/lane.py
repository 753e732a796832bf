import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import model as model_bench
from benches.rings import frequency_between
from benches.spice import run, signoff_env
from pathgate import cpu, edges, window
from pathgate.compare import compare, compare_words, serialise
from pathgate.energy import energy_per_bit, mean_current
from pathgate.eye import eye_width
from pathgate.model import clock_jitter, error_pct
from pathgate.prbs import prbs
from pathgate.pwl import SOURCE_SWING, waveform
from pathgate.wave import crossings, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 62.5e-12
BIT_RATE = 1 / UI

SETTLE = 16
IDLE = 16
PREAMBLE = [1, 0, 1, 0]
PAYLOAD = 127
FLUSH = 40
PREAMBLE_START = SETTLE + IDLE
LAST_BIT = PREAMBLE_START + len(PREAMBLE) + PAYLOAD - 1
FIRST_COMPARED = PREAMBLE_START + 7
STEP = 1e-12
MAX_STEP = 2.5e-12
# 50 mV, against 0.56 V of differential swing, so a glitch at the sampler input is not taken for an edge
HYSTERESIS = 0.05
# data edges closer than this to the one before are runts
RUNT_UI = 0.25
# the dcc's middle code, since no bring-up step searches it
DCC_CODE = 8
# pg_regs' d_trim after reset, which bring-up leaves as it is
D_CODE = 0
D_BITS = 5
# held start: supplies, control bits and the victim's first level ramp up from zero over RAMP, while a bench
# current into one node of each ring holds both rings static until the bias has settled
RAMP = 1e-9
HOLD_CURRENT = 1e-3
HOLD_RELEASE = 1.5e-9
# free run between the end of the release and the first stimulus bit, ahead of its settle and idle bits
FREE_RUN = 6e-9
# the latest of vload, pd, the steering nodes and both rings to settle after the ramp in the power-up bench
# at each corner (doc/power_up.rst), held 10 ns longer
BIAS_SETTLE = {"typical": 21.7e-9, "slow": 19.9e-9, "fast": 18.9e-9, "cold": 24.2e-9}
SETTLE_MARGIN = 10e-9
# the start is judged on the main ring and on the bias after the release
START_FREQUENCY_PCT = 0.1
START_DRIFT = 1e-3
BIAS_NODES = ["vload", "isteer", "isteer_r", "isteer_m"]

# the eight cmos streams in the order of their bits in time within a 2 GHz group
STREAM_ORDER = [7, 3, 5, 1, 6, 2, 4, 0]

SUPPLIES = {
    "front": "vcc", "osc": "vcc", "clk": "vcc", "match": "vcc", "ddff": "vcc", "tree": "vcc", "conv": "vcc",
    "ctl": "vcc", "conv_cmos": "vdd", "tspc": "vdd", "ctl_cmos": "vdd",
}
PORT_OF_SUPPLY = {
    "front": "vcc_front", "osc": "vcc_osc", "clk": "vcc_clk", "match": "vcc_match", "ddff": "vcc_ddff",
    "tree": "vcc_tree", "conv": "vcc_conv", "ctl": "vcc_ctl", "conv_cmos": "vdd_conv", "tspc": "vdd_tspc",
    "ctl_cmos": "vdd_ctl",
}


def stimulus():
    """Victim bits and the two neighbours' bits, one per UI from time zero."""
    length = PREAMBLE_START + len(PREAMBLE) + PAYLOAD + FLUSH
    victim = np.concatenate([np.zeros(PREAMBLE_START, int), PREAMBLE, prbs(7, PAYLOAD), np.zeros(FLUSH, int)])
    return victim.astype(int), prbs(9, length).astype(int), prbs(11, length).astype(int)


def corner():
    return signoff_env("lane", ("header", "netlist", "dir", "corner", "vcc", "vdd"))


def pwl_source(name, node, time, value):
    points = [f"{t:.6e} {v:.6e}" for t, v in zip(time, value)]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return [f"{name} {node} 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )"]


def drivers(vtt, victim, first, second, start=None, channel="long"):
    """The bench driver on each lane and the channel, long unless named.

    The sources are inline PWL, so that their corners are breakpoints and the time step need not be capped.
    Each side has 50 ohm and 200 fF of pad, as in channel/driver.sp. With start, the stimulus begins there: the
    victim's first level ramps up from zero with the supplies and the neighbours stay quiet until then.
    """
    begin = start or 0.0
    hold = begin + len(victim) * UI + 2e-9
    model = ROOT / "channel" / f"channel_{channel}.sp"
    if not model.is_file():
        raise ValueError(f"no channel model {model.name}")
    lines = [f".include {model}"]
    for lane, bits, offset in (("v", victim, vtt), ("a", first, 0.0), ("b", second, 0.0)):
        if start is None:
            time, positive, negative = waveform(bits, offset=offset, hold=hold)
        elif lane == "v":
            time, positive, negative = waveform(bits, offset=offset, idle_time=start,
                                                idle_level=(bits[0] - 0.5) * SOURCE_SWING, hold=hold)
            time, positive, negative = ramped(time, positive, negative)
        else:
            time, positive, negative = waveform(bits, offset=offset, idle_time=start, hold=hold)
        lines += pwl_source(f"vs{lane}p", f"s{lane}p", time, positive)
        lines += pwl_source(f"vs{lane}n", f"s{lane}n", time, negative)
        lines += [f"rs{lane}p s{lane}p t{lane}p 50", f"rs{lane}n s{lane}n t{lane}n 50",
                  f"cp{lane}p t{lane}p 0 200f", f"cp{lane}n t{lane}n 0 200f"]
    lines += [f"xch tvp tvn padp padn tap tan rxap rxan tbp tbn rxbp rxbn 0 channel_{channel}",
              "rrxap rxap 0 50", "rrxan rxan 0 50", "rrxbp rxbp 0 50", "rrxbn rxbn 0 50"]
    return lines


def ramped(time, positive, negative):
    """A held waveform that rises from zero to its first level over RAMP."""
    if time[1] <= RAMP:
        raise ValueError("the waveform moves before the end of the supply ramp")
    time = np.concatenate(([0.0, RAMP], time[1:]))
    return time, np.concatenate(([0.0], positive)), np.concatenate(([0.0], negative))


def header(env, title):
    return [f"pathgate lane {title}", f".include {env['header']}", f".include {env['netlist']}"]


def control_sources(codes, ramp=False):
    """Static control pins at vdd levels, as the register block drives them; with ramp, rising with the supply."""
    bits = {f"code{index}": (codes["ctle"] >> index) & 1 for index in range(3)}
    bits |= {f"dac{index}": (codes["dac"] >> index) & 1 for index in range(6)}
    bits |= {f"band{index}": (codes["band"] >> index) & 1 for index in range(2)}
    bits |= {f"trim{index}": (codes["dcc"] >> index) & 1 for index in range(4)}
    bits |= {f"mtrim{index}": (codes["trim"] >> index) & 1 for index in range(6)}
    bits |= {f"dtrim{index}": bit for index, bit in enumerate(signed_bits(codes["d"], D_BITS))}
    if ramp:
        return [f"v{name} {name} 0 pwl(0 0 {RAMP:g} {'{vdd}' if level else 0})" for name, level in bits.items()]
    return [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in bits.items()]


def signed_bits(code, width):
    """Bits of a two's complement code, least significant first."""
    if not -2 ** (width - 1) <= code < 2 ** (width - 1):
        raise ValueError(f"code {code} does not fit {width} signed bits")
    return [(code >> index) & 1 for index in range(width)]


def ctle_run(env, folder, codes, neighbours, channel="long"):
    """Pad to CTLE output with the limamp as its load; returns time and the CTLE's differential output."""
    name = f"ctle_{codes['ctle']}_{'on' if neighbours else 'quiet'}"
    stop = stimulus()[0].size * UI
    victim, first, second = stimulus()
    if not neighbours:
        first, second = np.zeros_like(first), np.zeros_like(second)
    lines = header(env, name) + drivers(0.8 * float(env["vcc"]), victim, first, second, channel=channel)
    lines += [
        "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
        "xterm padp padn vtt vcc 0 rx_term",
    ] + [f"xls{index} k{index} hk{index} vdd vcc 0 lvlshift" for index in range(3)] + [
        f"vk{index} k{index} 0 {'{vdd}' if (codes['ctle'] >> index) & 1 else 0}" for index in range(3)
    ] + [
        "xctle padp padn eqp eqn hk0 hk1 hk2 vcc 0 ctle",
        "xlim eqp eqn datp datn vcc 0 limamp",
        ".control", "set num_threads=1", "save v(eqp) v(eqn)",
        f"tran {STEP} {stop} 0 {MAX_STEP}",
        f"wrdata {name}.txt v(eqp)-v(eqn)",
        ".endc", ".end",
    ]
    run(folder, name, lines)
    waves = read_wrdata(folder / f"{name}.txt", ["eq"])
    return waves["time"], waves["eq"]


def ctle_eye(time, value):
    start = (PREAMBLE_START + 2) * UI
    stop = (LAST_BIT + 1) * UI
    return eye_width(time, value, UI, start, stop)


LANE_VECTORS = (["eq", "dat", "md", "ck", "osc"] + [f"s{index}" for index in range(8)] + ["clk2", "wclk"]
                + [f"w{stream}_{bit}" for stream in range(8) for bit in range(8)]
                + [f"i_{name}" for name in SUPPLIES] + BIAS_NODES)


def slice_instance():
    """rx_slice with a current monitor on each supply group and its bias reference."""
    lines = [f".include {ROOT / 'lane' / 'rx_slice.sp'}"]
    lines += [f"vm_{name} {rail} {PORT_OF_SUPPLY[name]} 0" for name, rail in SUPPLIES.items()]
    return lines + ["rref vcc iref 10k", "xslice " + " ".join(slice_ports()) + " rx_slice"]


def slice_ports():
    ports = ["padp", "padn"] + [f"code{i}" for i in range(3)] + [f"dac{i}" for i in range(6)]
    ports += ["band0", "band1"] + [f"trim{i}" for i in range(4)] + [f"mtrim{i}" for i in range(6)]
    ports += [f"dtrim{i}" for i in range(D_BITS)]
    ports += [f"w{stream}_{bit}" for stream in range(8) for bit in range(8)]
    return ports + ["wclk", "fll_clk", "iref", "vbias"] + list(PORT_OF_SUPPLY.values()) + ["0"]


def transistor_corners():
    """The corners named in PATHGATE_LANE_CORNERS, or None where it is unset and the lane runs at every corner."""
    named = {name.strip() for name in os.environ.get("PATHGATE_LANE_CORNERS", "").split(",") if name.strip()}
    if unknown := named - set(BIAS_SETTLE):
        raise ValueError(f"PATHGATE_LANE_CORNERS names no corner of the lane: {', '.join(sorted(unknown))}")
    return named or None


def timeline(corner_name):
    """Release of the hold and start of the stimulus, in seconds from the start of the supply ramp."""
    if corner_name not in BIAS_SETTLE:
        raise ValueError(f"no power-up settling time for corner {corner_name}")
    release = RAMP + BIAS_SETTLE[corner_name] + SETTLE_MARGIN
    return release, release + HOLD_RELEASE + FREE_RUN


def holds(pair, release):
    """The bench's start-up current on one node of each ring. It is no part of the IP: it pulls c1p down so
    that both rings stay static while the bias settles, and ramps off over HOLD_RELEASE."""
    shape = f"pwl(0 0 {RAMP:g} {HOLD_CURRENT:g} {release:g} {HOLD_CURRENT:g} {release + HOLD_RELEASE:g} 0)"
    return [f"ihold {pair}.c1p 0 {shape}", f"iholdr {pair}.rc1p 0 {shape}"]


LANE_PROBES = (["v(xslice.eqp)-v(xslice.eqn)", "v(xslice.datp)-v(xslice.datn)", "v(xslice.mdp)-v(xslice.mdn)",
                "v(xslice.ckp)-v(xslice.ckn)", "v(xslice.oscp)-v(xslice.oscn)"]
               + [f"v(xslice.s{index})" for index in range(8)] + ["v(xslice.clk2)", "v(wclk)"]
               + [f"v(w{stream}_{bit})" for stream in range(8) for bit in range(8)]
               + [f"i(vm_{name})" for name in SUPPLIES]
               + [f"v(xslice.{node})" for node in BIAS_NODES])


def saved_vectors(probes):
    """Each vector that the probes read, so that ngspice keeps only those."""
    names = []
    for probe in probes:
        for term in probe.split("-"):
            if term not in names:
                names.append(term)
    return names


def lane_run(env, folder, codes):
    """The whole lane from zero: supplies ramped, rings held while the bias settles, then the stimulus.

    Returns the waves with time counted from the first stimulus bit, and the release time on that scale.
    """
    release, start = timeline(env["corner"])
    bits = stimulus()
    stop = start + bits[0].size * UI
    lines = header(env, "transistors") + drivers(0.8 * float(env["vcc"]), *bits, start=start)
    lines += control_sources(codes, ramp=True) + slice_instance()
    lines += [f"vcc vcc 0 pwl(0 0 {RAMP:g} {{vcc}})", f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"]
    lines += holds("xslice.xosc", release)
    lines += [
        # klu, because from uic there is no operating point for the npn13G2 stages to lose under it
        ".option klu rshunt=1e9",
        ".control", "set num_threads=1", "save " + " ".join(saved_vectors(LANE_PROBES)),
        f"tran {STEP} {stop} 0 {MAX_STEP} uic",
        "wrdata lane.txt " + " ".join(LANE_PROBES),
        ".endc", ".end",
    ]
    run(folder, "lane", lines)
    waves = read_wrdata(folder / "lane.txt", LANE_VECTORS)
    waves["time"] = waves["time"] - start
    return waves, release - start


def start_figures(waves, release):
    """The main ring's frequency over the last idle nanosecond and in the flush, and the drift of the bias
    from the release to the last compared bit, each as a mean over one nanosecond.

    The bias is read over the nanosecond before the hold starts to ramp off, the state that the hold has
    settled it to. Read after the ramp, it would take in the few nanoseconds of kick that the rings give
    vload as they start, which the idle frequency already judges."""
    time = waves["time"]
    preamble = PREAMBLE_START * UI
    idle = frequency_between(time, waves["osc"], preamble - 1e-9, preamble)
    flush = frequency_between(time, waves["osc"], (LAST_BIT + 9) * UI, (LAST_BIT + FLUSH - 1) * UI)
    figures = {"start_idle_ghz": idle / 1e9, "start_flush_ghz": flush / 1e9,
               "start_frequency_pct": 100 * (idle - flush) / flush}
    last = (LAST_BIT + 1) * UI
    for node in BIAS_NODES:
        before = mean_current(time, waves[node], release - 1e-9, release)
        after = mean_current(time, waves[node], last - 1e-9, last)
        figures[f"start_drift_{node}_mv"] = 1e3 * (after - before)
    return figures


def start_faults(figures):
    """What keeps the start from counting as settled, by the limits of the held start."""
    faults = []
    if abs(figures["start_frequency_pct"]) > START_FREQUENCY_PCT:
        faults.append(f"the main ring's idle and flush frequencies differ by {figures['start_frequency_pct']:.3f} %")
    for node in BIAS_NODES:
        drift = figures[f"start_drift_{node}_mv"]
        if abs(drift) > START_DRIFT * 1e3:
            faults.append(f"{node} drifts {drift:.2f} mV after the release")
    return faults


def sample(time, value, instants):
    return np.interp(instants, time, value)


def stream_bits(waves, vdd):
    """Bits of the eight cmos streams at the falling 2 GHz edges, on which the word shift registers sample."""
    time = waves["time"]
    instants = crossings(time, waves["clk2"], vdd / 2, direction=-1)
    instants = instants[instants > PREAMBLE_START * UI]
    groups = np.array([[sample(time, waves[f"s{index}"], instant) > vdd / 2 for index in range(8)]
                       for instant in instants]).astype(int)
    return serialise(groups, STREAM_ORDER), np.repeat(instants, 8)


def word_bits(waves, vdd):
    """Serial bits of the 64-bit words, read on the rising edge of wclk."""
    time = waves["time"]
    instants = crossings(time, waves["wclk"], vdd / 2, direction=1)
    instants = instants[instants > PREAMBLE_START * UI]
    serial = []
    for instant in instants:
        for bit in range(8):
            group = [int(sample(time, waves[f"w{stream}_{bit}"], instant) > vdd / 2) for stream in range(8)]
            serial += [group[column] for column in STREAM_ORDER]
    return np.array(serial, int), np.repeat(instants, 64)


def main():
    env = corner()
    folder = pathlib.Path(env["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # block simulations and the logic's training on the model come first, as in the model bench
    trained, model, _ = model_bench.train(env, folder, "lane")
    if not trained or not model:
        print("lane: transistor lane not run: the logic found no codes on the model", file=sys.stderr)
        return
    codes = {"band": trained["band"], "dac": trained["dac"], "trim": trained["trim"], "ctle": trained["ctle_long"],
             "dcc": DCC_CODE, "d": D_CODE}
    model.codes = {name: trained[name] for name in ("band", "dac", "trim")} | {"ctle": trained["ctle_long"]}

    # the ctle-only runs and the model's run of the lane's stimulus take the spare cores beside the lane
    with ThreadPoolExecutor(3) as pool:
        eye_run = pool.submit(ctle_run, env, folder, codes, True)
        quiet_run = pool.submit(ctle_run, env, folder, codes, False)
        model_run = pool.submit(model.lane_figures)
        waves = None
        wanted = transistor_corners()
        if wanted is not None and env["corner"] not in wanted:
            print(f"lane: transistor lane not run at {env['corner']}: PATHGATE_LANE_CORNERS names only"
                  f" {', '.join(sorted(wanted))}", file=sys.stderr)
        else:
            try:
                waves, release = lane_run(env, folder, codes)
            except (RuntimeError, ValueError) as error:
                print(f"lane: transistor lane not run: {error}", file=sys.stderr)
        ctle_only = {}
        for name, future in (("eye", eye_run), ("quiet", quiet_run)):
            try:
                ctle_only[name] = ctle_eye(*future.result())
            except (RuntimeError, ValueError) as error:
                print(f"lane: ctle-only run with neighbours {name}: {error}", file=sys.stderr)
        try:
            modelled = model_run.result()
        except (RuntimeError, ValueError, OSError) as error:
            modelled = {}
            print(f"lane: the model's run of the lane's stimulus: {error}", file=sys.stderr)

    if waves is not None:
        comparison(waves, env)
        try:
            start = start_figures(waves, release)
        except ValueError as error:
            print(f"lane: start not measured: {error}", file=sys.stderr)
        else:
            report(start)
            for fault in start_faults(start):
                print(f"lane: start not settled: {fault}", file=sys.stderr)
    print("codes: band, dac, trim and ctle from the logic on the model at this corner")
    for name in ["ctle", "dcc", "d"]:
        print(f"code_{name} = {codes[name]}")
    # the model's figures keep their significant digits, because its error rate estimate is far below 1e-4
    model_bench.report({f"model_{name}": value for name, value in modelled.items()})

    # eye at the ctle output from the ctle-only run at the trained code, long channel, neighbours on
    if "eye" in ctle_only:
        report({"eye_ui": ctle_only["eye"]})
        if "quiet" in ctle_only:
            report({"crosstalk_penalty_ui": ctle_only["quiet"] - ctle_only["eye"]})
    if waves is None:
        return
    figures = analyse(waves, env, {})
    try:
        figures |= window.sampling_margins(figures, model.setup, model.hold, UI)
    except ValueError as error:
        print(f"lane: sampling margins not measured: {error}", file=sys.stderr)
    report(figures)
    agreement = {}
    for name, ours, theirs in (("eye_error_pct", "lane_eye_ui", "eye_ui"),
                               ("jitter_error_pct", "lane_jitter_uipp", "jitter_uipp")):
        if ours in figures and theirs in modelled:
            agreement[name] = error_pct(modelled[theirs], figures[ours])
        else:
            print(f"lane: {name} not measured: a figure of the lane or of the model is missing", file=sys.stderr)
    report(agreement)


def analyse(waves, env, extra):
    """The lane's figures other than the bit comparison, each measured on its own.

    A figure that cannot be measured is named on stderr and left out, so that it fails its row, if it has
    one, without holding back the others.
    """
    time = waves["time"]
    end = time[-1]
    measures = {"lane_eye_ui": lambda: ctle_eye(time, waves["eq"])} | extra

    # sampling point and clock edges at the ddff, runts merged
    def sampler_edges():
        raw = edges.edges(time, waves["md"], hysteresis=HYSTERESIS)
        raw = raw[raw > (PREAMBLE_START - 1) * UI]
        burst, runts = edges.merge_runts(raw, UI, RUNT_UI)
        return raw, burst, runts, edges.edges(time, waves["ck"], hysteresis=HYSTERESIS)

    def sampler():
        raw, burst, runts, clock_edges = sampler_edges()
        earliest, median, latest = edges.sampling_offset(burst[:-1], clock_edges, UI)
        boundaries = edges.bit_boundaries(burst, UI, after=FLUSH // 2)
        counts = edges.edges_per_bit(clock_edges, boundaries, offset=(median - 0.5) * UI)
        added, lost = edges.edge_errors(counts[:LAST_BIT - PREAMBLE_START + 1], first_bit=7)
        jitter = clock_jitter(raw, clock_edges, (FIRST_COMPARED - 0.5) * UI)
        return {"runts": runts, "d_ui": median, "d_min_ui": earliest, "d_max_ui": latest,
                "narrowest_bit_ui": edges.narrowest_bit(burst, UI), "added_edges": added, "lost_edges": lost,
                "lane_jitter_uipp": jitter}

    # d over the compared bits apart from the first preamble edge's, which the free-running ring sets
    def compared():
        _, burst, _, clock_edges = sampler_edges()
        return edges.compared_figures(burst, clock_edges, stimulus()[0], PREAMBLE_START, FIRST_COMPARED, LAST_BIT,
                                      UI)

    # oscillator swing at the end of the idle bits against its settled swing
    def swing():
        osc = waves["osc"]
        idle = (time > (PREAMBLE_START - 4) * UI) & (time < PREAMBLE_START * UI)
        settled = time > end - 8 * UI
        return np.ptp(osc[idle]) / np.ptp(osc[settled])

    def energy():
        supplies = {}
        for name, rail in SUPPLIES.items():
            amps = mean_current(time, waves[f"i_{name}"], PREAMBLE_START * UI, (LAST_BIT + 1) * UI)
            supplies[name] = (float(env[rail]), amps)
        total, shares = energy_per_bit(supplies, BIT_RATE)
        return {"energy_pj_per_bit": total} | {f"energy_{name}_pj": share for name, share in shares.items()}

    measures |= {"sampler": sampler, "compared": compared, "clock_swing_ratio": swing, "energy": energy}
    figures = {}
    for name, measure in measures.items():
        try:
            value = measure()
        except (RuntimeError, ValueError) as error:
            print(f"lane: {name} not measured: {error}", file=sys.stderr)
            continue
        figures |= value if isinstance(value, dict) else {name: value}
    return figures


def comparison(waves, env):
    """Prints the errors at the eight cmos streams, then the word errors at the word latch."""
    vdd = float(env["vdd"])
    victim = stimulus()[0]
    end = waves["time"][-1]
    received, instants = stream_bits(waves, vdd)
    result = compare(victim, received, instants, PREAMBLE_START, FIRST_COMPARED, LAST_BIT, end, 2 * UI)
    report({"errors": result.errors, "bits_compared": result.bits_compared, "first_good_bit": result.first_good_bit})

    # words, read as the logic reads them and placed on the streams they latched, so the streams' lag carries
    # them to the sent bits. The run ends less than a word after the last bit, so the words cover part of the
    # compared bits
    try:
        words, word_instants = word_bits(waves, vdd)
        latched = compare_words(victim, result.lag, FIRST_COMPARED, LAST_BIT, received, instants, words,
                                word_instants)
    except (RuntimeError, ValueError) as error:
        print(f"lane: word_errors not measured: {error}", file=sys.stderr)
        return
    report({"word_bits_compared": latched.bits_compared, "word_errors": latched.errors,
            "word_stream_mismatches": latched.stream_mismatches})


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
        status = 0
    except (RuntimeError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        status = 1
    cpu.report("lane")
    sys.exit(status)
