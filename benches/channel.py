import os
import pathlib
import sys
import tempfile

import numpy as np

from benches.spice import run
from pathgate import cpu
from pathgate.channel import (differential_s21, group_delay, loss_db, magnitude_db, pulse_error_pct, pulse_response,
                              read_ac)
from pathgate.prbs import prbs
from pathgate.pwl import UI, write_pwl
from pathgate.wave import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNELS = ["long", "short"]
LANES = ["v", "a", "b"]
PORTS = ["vinp", "vinn", "voutp", "voutn", "ainp", "ainn", "aoutp", "aoutn", "binp", "binn", "boutp", "boutn"]

NYQUIST = 8e9
FREQ_STEP = 25e6
FREQ_STOP = 100e9

# one-UI pulse, 25 ps edges, 1 V open-circuit differential
PULSE_START = 100e-12
PULSE_EDGE = 25e-12
PULSE_WIDTH = 62.5e-12
PULSE_STOP = 2e-9
PULSE_LIMIT_PCT = 3.0

DRIVER_BITS = 64
DRIVER_SEEDS = {"v": (7, None), "a": (9, None), "b": (11, None)}
DRIVER_SWING = (0.79, 0.81)


def subcircuit(channel):
    return f"channel_{channel}"


def include(channel):
    return f".include {ROOT / 'channel' / (subcircuit(channel) + '.sp')}"


def copy(channel, driven, sources):
    """One instance of the channel with lane driven fed from sources and every other port in 50 ohm."""
    lines = [f"x{driven} " + " ".join(f"{driven}_{port}" for port in PORTS) + f" 0 {subcircuit(channel)}"]
    for port in PORTS:
        node = f"{driven}_{port}"
        if port == f"{driven}inp":
            lines.append(f"r{node} {sources[0]} {node} 50")
        elif port == f"{driven}inn":
            lines.append(f"r{node} {sources[1]} {node} 50")
        else:
            lines.append(f"r{node} {node} 0 50")
    return lines


def ac_analysis(channel, folder, step=FREQ_STEP, stop=FREQ_STOP):
    """Victim S21, victim S11 and far-end coupling from each neighbour on a uniform grid from 0 Hz."""
    output = folder / f"{channel}_ac.txt"
    output.unlink(missing_ok=True)
    lines = [f"channel {channel} ac", include(channel)]
    for lane in LANES:
        lines += [f"v{lane}p {lane}_srcp 0 dc 0 ac 0.5", f"v{lane}n {lane}_srcn 0 dc 0 ac 0.5 180"]
        lines += copy(channel, lane, (f"{lane}_srcp", f"{lane}_srcn"))
    points = int(round(stop / step)) + 1
    vectors = ["v_voutp", "v_voutn", "v_vinp", "v_vinn", "a_voutp", "a_voutn", "b_voutp", "b_voutn"]
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin {points} 0 {stop:g}",
        f"wrdata {output.name} " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        ".end",
    ]
    run(folder, f"{channel}_ac", lines)
    data = read_ac(output, vectors)
    freq = data["freq"]
    if freq.size != points or freq[0] != 0:
        raise RuntimeError(f"{output}: expected {points} points from 0 Hz, found {freq.size}")
    return {
        "freq": freq,
        "s21": differential_s21(data["v_voutp"], data["v_voutn"]),
        "s11": differential_s21(data["v_vinp"], data["v_vinn"]) - 1,
        "fext_a": differential_s21(data["a_voutp"], data["a_voutn"]),
        "fext_b": differential_s21(data["b_voutp"], data["b_voutn"]),
    }


def pulse_check(channel, folder, ac):
    """Transient response to a one-UI pulse against the inverse FFT of the ac S21."""
    output = folder / f"{channel}_pulse.txt"
    output.unlink(missing_ok=True)
    shape = f"{PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_WIDTH - PULSE_EDGE:g} 1"
    lines = [
        f"channel {channel} pulse",
        include(channel),
        f"vsrcp srcp 0 pulse(0 0.5 {shape})",
        f"vsrcn srcn 0 pulse(0 -0.5 {shape})",
    ]
    lines += copy(channel, "v", ("srcp", "srcn"))
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.25p {PULSE_STOP:g} 0 0.25p",
        f"wrdata {output.name} v(v_voutp) v(v_voutn)",
        ".endc",
        ".end",
    ]
    run(folder, f"{channel}_pulse", lines)
    waves = read_wrdata(output, ["p", "n"])
    simulated = waves["p"] - waves["n"]
    centre = PULSE_START + PULSE_WIDTH / 2 + PULSE_EDGE / 2
    expected = pulse_response(ac["freq"], ac["s21"], waves["time"], PULSE_WIDTH, PULSE_EDGE, centre)
    return pulse_error_pct(expected, simulated)


def driver_check(folder):
    """Pad swing and bit errors of each bench driver into a matched 100 ohm load."""
    output = folder / "driver.txt"
    output.unlink(missing_ok=True)
    lines = ["channel driver", f".include {ROOT / 'channel' / 'driver.sp'}"]
    patterns = {}
    for lane, (order, seed) in DRIVER_SEEDS.items():
        patterns[lane] = prbs(order, DRIVER_BITS, seed)
        path = folder / f"driver_{lane}.pwl"
        write_pwl(path, patterns[lane])
        lines.append(f"xdrv{lane} {lane}p {lane}n 0 channel_driver file=\"{path.name}\"")
        lines.append(f"rload{lane}p {lane}p 0 50")
        lines.append(f"rload{lane}n {lane}n 0 50")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.5p {DRIVER_BITS * UI:g} 0 0.5p",
        f"wrdata {output.name} " + " ".join(f"v({lane}p) v({lane}n)" for lane in DRIVER_SEEDS),
        ".endc",
        ".end",
    ]
    run(folder, "driver", lines)
    names = [f"{lane}{side}" for lane in DRIVER_SEEDS for side in "pn"]
    waves = read_wrdata(output, names)
    centres = (np.arange(DRIVER_BITS) + 0.5) * UI
    results = {}
    for lane, bits in patterns.items():
        pad = waves[f"{lane}p"] - waves[f"{lane}n"]
        sampled = np.interp(centres, waves["time"], pad)
        errors = int(np.sum((sampled > 0) != (bits == 1)))
        results[lane] = (float(np.max(pad) - np.min(pad)), errors)
    return results


def measure(folder):
    failures = []
    for channel in CHANNELS:
        ac = ac_analysis(channel, folder)
        freq = ac["freq"]
        print(f"{channel}_loss_db = {loss_db(freq, ac['s21'], NYQUIST):.3f}")
        prefix = "" if channel == "long" else f"{channel}_"
        for lane in ("a", "b"):
            print(f"{prefix}fext_db = {magnitude_db(freq, ac['fext_' + lane], NYQUIST):.3f}")
        print(f"{channel}_dc_loss_db = {loss_db(freq, ac['s21'], 0):.3f}")
        print(f"{channel}_delay_ps = {group_delay(freq, ac['s21'], 1e9, NYQUIST) * 1e12:.1f}")
        print(f"{channel}_return_loss_db = {-magnitude_db(freq, ac['s11'], NYQUIST):.1f}")
        error = pulse_check(channel, folder, ac)
        print(f"{channel}_pulse_error_pct = {error:.3f}")
        if error > PULSE_LIMIT_PCT:
            failures.append(f"{channel} pulse differs from the FFT of S21 by {error:.2f} %")

    for lane, (swing, errors) in driver_check(folder).items():
        print(f"driver_swing_vppd = {swing:.4f}")
        print(f"driver_bit_errors = {errors}")
        if not DRIVER_SWING[0] <= swing <= DRIVER_SWING[1] or errors:
            failures.append(f"driver {lane}: {swing:.3f} Vppd at the pad and {errors} bit errors")
    return failures


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        scratch = None
    else:
        scratch = tempfile.TemporaryDirectory(prefix="channel_")
        folder = pathlib.Path(scratch.name)
    try:
        failures = measure(folder)
    except (OSError, RuntimeError, ValueError) as error:
        failures = [str(error)]
    finally:
        if scratch:
            scratch.cleanup()
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    status = main()
    cpu.report("channel")
    sys.exit(status)
