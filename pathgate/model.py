import argparse
import hashlib
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from pathgate import edges
from pathgate.compare import IncompleteRecord, compare
from pathgate.eye import eye_width
from pathgate.model_params import nearest_codes, read_parameters
from pathgate.prbs import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
UI = 62.5e-12
UI_PS = 62.5

# the lane bench's stimulus: settling and idle zeros, 1010, 127 bits of PRBS7, flush
PREAMBLE_START = 32
PAYLOAD = 127
FLUSH = 40
FIRST_COMPARED = PREAMBLE_START + 7
RUNT_UI = 0.25

# BER 1e-12 from the Gaussian tail, and the random jitter it is applied to
Q_BER = 7.03
RJ_PS = 0.5
LONGEST_RUN = 7

TOP = "pg_model_bench"
VERILATOR_FLAGS = ["--binary", "--timing", "--assert", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", TOP]
# portable code only: gcc 12 miscompiles some hosts' -march=native
CFLAGS = "-O2"


def sources():
    """Model sources, the package first."""
    files = sorted(MODEL.glob("pg_*.sv"))
    package = MODEL / "pg_model_pkg.sv"
    if package not in files:
        raise RuntimeError("model/pg_model_pkg.sv is missing")
    return [package] + [path for path in files if path != package]


def build(folder, jobs=2):
    """Builds the model bench with Verilator in folder, once for each version of the sources."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode() + path.read_bytes())
    digest.update(" ".join(VERILATOR_FLAGS + [CFLAGS]).encode())
    binary = folder / "model_sim"
    stamp = folder / "model_sim.sha256"
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return binary
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not on PATH")
    command = (["verilator"] + VERILATOR_FLAGS + ["-j", str(jobs), "-CFLAGS", CFLAGS, "-Mdir", str(folder / "obj"),
               "-o", str(binary)] + [str(path) for path in sources()])
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise RuntimeError(f"verilator failed, see {folder / 'build.log'}")
    stamp.write_text(digest.hexdigest())
    return binary


class Trace:
    """Events of one model run: data edges and sampler-level crossings at the ddff input, clock edges with their
    decisions, words at the rising wclk, and the ctle and limamp outputs at 1 ps when asked for."""

    def __init__(self, path, wave_path=None):
        data, levels, clock, decisions, word_times, words = [], [], [], [], [], []
        for line in pathlib.Path(path).read_text().splitlines():
            kind, *fields = line.split()
            if kind == "d":
                data.append(float(fields[0]))
            elif kind == "m":
                levels.append(float(fields[0]))
            elif kind == "c":
                clock.append(float(fields[0]))
                decisions.append(int(fields[1]))
            elif kind == "w":
                word_times.append(float(fields[0]))
                words.append(int(fields[1], 16))
            else:
                raise ValueError(f"{path}: unknown trace line {line!r}")
        self.data_edges = 1e-12 * np.array(data)
        self.level_edges = 1e-12 * np.array(levels)
        self.clock_edges = 1e-12 * np.array(clock)
        self.decisions = np.array(decisions, dtype=int)
        self.word_times = 1e-12 * np.array(word_times)
        self.words = words
        if wave_path is not None:
            table = np.loadtxt(wave_path, ndmin=2)
            self.time, self.eq, self.limamp = 1e-12 * table[:, 0], table[:, 1], table[:, 2]


def run(binary, params, folder, burst_bits=PAYLOAD + 4, stop_ui=None, wave=False, **options):
    """Runs the model bench once and returns its Trace. options become plusargs (+name=value, or +name when True)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle, trace_path = tempfile.mkstemp(suffix=".trace", dir=folder)
    os.close(handle)
    wave_path = trace_path.replace(".trace", ".wave") if wave else None
    stop_ui = stop_ui or PREAMBLE_START + burst_bits + FLUSH
    arguments = [str(binary), f"+params={params}", f"+trace={trace_path}", f"+burst_start={PREAMBLE_START}",
                 f"+burst_bits={burst_bits}", f"+stop_ui={stop_ui}"]
    if wave:
        arguments.append(f"+wave={wave_path}")
    for name, value in options.items():
        if value is True:
            arguments.append(f"+{name}")
        elif value is not None and value is not False:
            arguments.append(f"+{name}={value}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    try:
        text = result.stdout + result.stderr
        if result.returncode != 0 or "%Error" in text or "%Fatal" in text:
            raise RuntimeError(f"model run failed: {text.strip()[-400:]}")
        return Trace(trace_path, wave_path)
    finally:
        pathlib.Path(trace_path).unlink(missing_ok=True)
        if wave_path:
            pathlib.Path(wave_path).unlink(missing_ok=True)


def victim_bits(burst_bits=PAYLOAD + 4):
    """The model's victim bits from time zero: idle zeros, 1010, PRBS7 from its seed, then flush zeros."""
    return np.concatenate([np.zeros(PREAMBLE_START, int), [1, 0, 1, 0], prbs(7, burst_bits - 4),
                           np.zeros(FLUSH, int)]).astype(int)


def comparison(trace, burst_bits=PAYLOAD + 4, extra_ui=0):
    """Errors, bits compared and first good bit of the decisions, compared as the lane compares its streams."""
    sent = victim_bits(burst_bits)
    last = PREAMBLE_START + burst_bits - 1
    end = (PREAMBLE_START + burst_bits + FLUSH + extra_ui) * UI
    return compare(sent, trace.decisions, trace.clock_edges, PREAMBLE_START, FIRST_COMPARED, last, end, 2 * UI)


def ctle_eye(time, value):
    """Eye width at the ctle output over the lane's window, in UI."""
    return eye_width(time, value, UI, (PREAMBLE_START + 2) * UI, (PREAMBLE_START + PAYLOAD + 4) * UI)


def sampling_offsets(data_edges, clock_edges):
    """The lane's d at the ddff: earliest, median and latest delay from a burst data edge to the next clock edge,
    in UI, with runts merged and the last edge left out."""
    burst = np.asarray(data_edges)
    burst = burst[burst > (PREAMBLE_START - 1) * UI]
    burst, _ = edges.merge_runts(burst, UI, RUNT_UI)
    return edges.sampling_offset(burst[:-1], clock_edges, UI)


def clock_jitter(data_edges, clock_edges, first_bit_time):
    """Recovered-clock jitter in UIpp: the spread of the delay from each data edge at the ddff input, from
    first_bit_time on, to the clock edge that samples the bit after it (as gvco_ddj's ddj_uipp)."""
    data_edges = np.asarray(data_edges)
    checked = data_edges[data_edges >= first_bit_time]
    checked = checked[checked < np.max(clock_edges)]
    return edges.spread(edges.sampling_delays(checked, clock_edges, UI)) / UI


def error_pct(model_value, transistor_value):
    """The model's figure against the transistors' same figure, in percent of the transistors'."""
    if transistor_value == 0:
        raise ValueError("no transistor figure to compare with")
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


def sample_margins(level_edges, clock_edges, setup, hold, start, stop):
    """Early and late margin (seconds) of every sample between start and stop that has a data edge on both sides.

    The early margin of a sample is its time less the last data edge before it less the setup time, the late
    margin the next data edge less its time less the hold time.
    """
    level_edges = np.sort(np.asarray(level_edges, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if level_edges.size < 2:
        raise ValueError("fewer than two data edges")
    samples = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    after = np.searchsorted(level_edges, samples, side="right")
    inside = (after > 0) & (after < level_edges.size)
    if not np.any(inside):
        raise ValueError("no sample lies between two data edges")
    samples, after = samples[inside], after[inside]
    return samples - level_edges[after - 1] - setup, level_edges[after] - samples - hold


def margins(level_edges, clock_edges, setup, hold, start, stop):
    """Worst early and late margin (seconds) of the samples between start and stop."""
    early, late = sample_margins(level_edges, clock_edges, setup, hold, start, stop)
    return float(early.min()), float(late.min())


def error_rate(early, late, sigma):
    """Mean chance a sample that Gaussian jitter of rms sigma on the data edge moves either edge past it."""
    tail = np.vectorize(lambda margin: 0.5 * math.erfc(margin / (sigma * math.sqrt(2))))
    return float(np.mean(tail(np.asarray(early)) + tail(np.asarray(late))))


def liang_bound(frequency, numerator, run=LONGEST_RUN):
    """Largest sinusoidal jitter (UIpp) that Liang et al., Eq. (6) allows, for the numerator
    0.5 - U - (df / f) k in UI and k = run: 2 A with A = numerator / (2 sin(w T k / 2))."""
    angle = math.pi * frequency * UI * run
    if frequency <= 0 or angle >= math.pi:
        raise ValueError(f"Eq. (6) does not hold at {frequency:g} Hz for runs of {run}")
    return numerator / math.sin(angle)


def tolerance(passes, guess, ceiling=200.0, relative=0.01):
    """Largest amplitude at which passes(amplitude) holds, by doubling from guess and then bisection.

    Zero when even the smallest amplitude fails. passes must hold below its threshold and fail above it.
    """
    if not passes(0.0):
        return 0.0
    low, high = 0.0, guess
    while passes(high):
        low, high = high, 2 * high
        if high > ceiling:
            return ceiling
    while high - low > relative * high:
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    return low


class Model:
    """The built model with one parameter file, one channel and one set of codes."""

    def __init__(self, params, folder, channel="long", codes=None, jobs=2):
        self.params = pathlib.Path(params)
        self.values = read_parameters(self.params)
        self.folder = pathlib.Path(folder)
        self.binary = build(self.folder / "build", jobs)
        self.channel = channel
        self.codes = dict(codes or {})
        self.setup = self.values["sampler_setup_ps"][0] * 1e-12
        self.hold = self.values["sampler_hold_ps"][0] * 1e-12

    def run(self, **options):
        codes = {name: self.codes[name] for name in ("band", "dac", "trim", "dtrim", "ctle") if name in self.codes}
        return run(self.binary, self.params, self.folder / "runs", channel=self.channel, **(codes | options))

    def frequencies(self, band, dac, trim, dtemp=0.0):
        """Main and replica ring frequencies (Hz) of the model at these codes."""
        result = subprocess.run([str(self.binary), f"+params={self.params}", "+frequencies", f"+band={band}",
                                 f"+dac={dac}", f"+trim={trim}", f"+dtemp={dtemp}"], capture_output=True, text=True)
        found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        if result.returncode != 0 or set(found) != {"main_hz", "replica_hz"}:
            raise RuntimeError(f"model frequencies failed: {result.stdout.strip()[-300:]}")
        return float(found["main_hz"]), float(found["replica_hz"])

    def lane_figures(self):
        """The figures compared with the transistor lane, on the lane's stimulus and without random jitter."""
        trace = self.run(wave=True)
        result = comparison(trace)
        figures = {"errors": result.errors, "bits_compared": result.bits_compared,
                   "first_good_bit": result.first_good_bit}
        earliest, median, latest = sampling_offsets(trace.data_edges, trace.clock_edges)
        early, late = sample_margins(trace.level_edges, trace.clock_edges, self.setup, self.hold,
                                     (FIRST_COMPARED - 0.5) * UI, (PREAMBLE_START + PAYLOAD + 2) * UI)
        figures |= {"eye_ui": ctle_eye(trace.time, trace.eq),
                    "jitter_uipp": clock_jitter(trace.data_edges, trace.clock_edges, (FIRST_COMPARED - 0.5) * UI),
                    "d_ui": median, "d_min_ui": earliest, "d_max_ui": latest,
                    "margin_early_ui": float(early.min()) / UI, "margin_late_ui": float(late.min()) / UI}
        # timing margins say nothing of a bit that never crossed, so a run with errors gets no estimate
        if result.errors == 0:
            figures["ber_estimate"] = error_rate(early, late, RJ_PS * 1e-12)
        else:
            print("model: no ber_estimate, because the run has errors", file=sys.stderr)
        return figures

    def margins(self, sj_uipp, sj_hz, bits):
        """Worst early and late margins (seconds) and the errors of one burst with sinusoidal jitter."""
        # the edges are delayed by the jitter's peak so none comes before its bit, and the run by as much
        extra = math.ceil(sj_uipp) + 2
        trace = self.run(burst_bits=bits, stop_ui=PREAMBLE_START + bits + FLUSH + extra, sj_uipp=f"{sj_uipp:.6g}",
                         sj_mhz=f"{sj_hz / 1e6:.6g}")
        try:
            errors = comparison(trace, bits, extra).errors
        except IncompleteRecord:
            # so many edges were lost or added that no alignment covers the burst
            errors = bits
        delay = sj_uipp / 2 * UI
        start = (FIRST_COMPARED - 0.5) * UI + delay
        stop = (PREAMBLE_START + bits - 2) * UI + delay
        early, late = margins(trace.level_edges, trace.clock_edges, self.setup, self.hold, start, stop)
        return early, late, errors

    def jitter_tolerance(self, sj_hz, rj=RJ_PS * 1e-12):
        """Largest sinusoidal jitter (UIpp) at sj_hz with zero errors and both margins of every sample above
        Q_BER times the random jitter: an estimate for BER 1e-12. Returns it with the zero-jitter margins."""
        bits = max(32 * PAYLOAD, int(2.2 / (sj_hz * UI)))
        early, late, errors = self.margins(0.0, sj_hz, bits)
        need = Q_BER * rj

        def passes(amplitude):
            found = self.margins(amplitude, sj_hz, bits)
            return found[2] == 0 and min(found[:2]) >= need

        guess = max(0.05, liang_bound(sj_hz, max((late - need) / UI, 0.01)))
        return tolerance(passes, guess), early, late


def report(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3e}" if 0 < abs(value) < 1e-3 else f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


def default_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model"
    return ROOT / "build" / "model"


def train_ctle(model):
    """CTLE code by the lane's rule on the model: the middle of the codes within 0.02 UI of the widest eye."""
    eyes = {}
    for code in range(8):
        model.codes["ctle"] = code
        trace = model.run(wave=True)
        eyes[code] = ctle_eye(trace.time, trace.eq)
    best = max(eyes.values())
    open_codes = [code for code, eye in eyes.items() if eye >= best - 0.02]
    return open_codes[len(open_codes) // 2], eyes


def add_code_options(parser):
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--channel", default="long", choices=["long", "short"])
    parser.add_argument("--band", type=int)
    parser.add_argument("--dac", type=int)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--dtrim", type=int, help="match_delay trim, -16 to 15 (default 0)")
    parser.add_argument("--ctle", type=int, help="ctle code; trained on the model's eye when left out")
    parser.add_argument("--folder", default=None, help="build and run folder")


def prepared(options):
    """The model at the codes given, the others nearest 8 GHz by its own tuning and the ctle trained on its eye."""
    model = Model(options.params, options.folder or default_folder(), options.channel)
    codes = nearest_codes(model.values)
    for name in ("band", "dac", "trim"):
        if getattr(options, name) is not None:
            codes[name] = getattr(options, name)
    if options.dtrim is not None:
        codes["dtrim"] = options.dtrim
    model.codes = codes
    print("codes: band, dac and trim nearest 8 GHz by the model's own tuning unless given; not the logic's")
    if options.ctle is None:
        code, eyes = train_ctle(model)
        for number, eye in eyes.items():
            print(f"eye_code{number}_ui = {eye:.4f}")
        model.codes["ctle"] = code
    else:
        model.codes["ctle"] = options.ctle
    report({f"code_{name}": value for name, value in model.codes.items()})
    return model


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of the lane's real-number model")
    add_code_options(parser)
    parser.add_argument("--jtol-mhz", type=float, action="append", default=[],
                        help="sinusoidal jitter frequency of a tolerance estimate, repeatable")
    options = parser.parse_args(arguments)

    model = prepared(options)
    codes = model.codes
    main_hz, replica_hz = model.frequencies(codes["band"], codes["dac"], codes["trim"])
    report({"main_ghz": main_hz / 1e9, "replica_ghz": replica_hz / 1e9,
            "main_error_pct": 100 * (main_hz / 8e9 - 1), "replica_error_pct": 100 * (replica_hz / 8e9 - 1)})
    print(f"figures from the model on the {options.channel} channel without random jitter; ber_estimate puts"
          f" {RJ_PS} ps rms of Gaussian jitter on the margins of the samples from the 8th bit")
    report(model.lane_figures())
    for megahertz in options.jtol_mhz:
        value, early, late = model.jitter_tolerance(megahertz * 1e6)
        report({f"jtol_{megahertz:g}mhz_uipp": value, f"jtol_{megahertz:g}mhz_margin_early_ui": early / UI,
                f"jtol_{megahertz:g}mhz_margin_late_ui": late / UI})
    if options.jtol_mhz:
        print(f"jitter tolerance: model estimate for BER 1e-12, {Q_BER} x {RJ_PS} ps rms random jitter")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
