import pathlib
import sys

import numpy as np

from benches.spice import run, signoff_env
from pathgate import cpu
from pathgate.wave import crossings, read_wrdata

RAMP = 1e-9
BAND_CHANGE = 60e-9
STOP = 100e-9
STEP = 1e-12
# 16 points a period at 8 GHz. The period reads about 1.5 % long against a 0.5 ps step, alike before and
# after settling, and its cycle-to-cycle spread stays under 0.1 %.
MAX_STEP = 8e-12
WINDOW = 5e-9
VLOAD_TOLERANCE = 5e-3
BIAS_TOLERANCE = 1e-3
# eight ring periods at 8 GHz, to take the rings' 3 mV of ripple off isteer and isteer_r
RIPPLE_WINDOW = 1e-9
PERIOD_TOLERANCE = 0.01

# band and dac nearest 8 GHz on the replica at each corner (doc/band_coverage.rst)
CODES = {"typical": (1, 30), "slow": (3, 20), "fast": (0, 52), "cold": (3, 33)}

VECTORS = ["vload", "replica", "main", "pd", "isteer", "isteer_r", "isteer_m"]
BIAS_NODES = ["pd", "isteer", "isteer_r", "isteer_m"]


def corner():
    env = signoff_env("power_up")
    if env["corner"] not in CODES:
        raise SystemExit(f"power_up: no band and dac for corner {env['corner']}")
    return env


def neighbour(band):
    """The band above where there is one, because the band reference overshoots when a branch is switched in."""
    return band + 1 if band < 3 else band - 1


def level(bit):
    return "{vdd}" if bit else "0"


def bit_source(name, before, after):
    """A control bit at vdd level that follows the supply ramp and may change at the band step."""
    if before == after:
        return f"v{name} {name} 0 pwl(0 0 {RAMP} {level(before)})"
    return (f"v{name} {name} 0 pwl(0 0 {RAMP} {level(before)} {BAND_CHANGE} {level(before)} "
            f"{BAND_CHANGE + 50e-12} {level(after)})")


def deck(env, band, dac):
    """Both supplies ramped from zero, the band stepped to its neighbour once everything has settled."""
    target = neighbour(band)
    lines = [f"power-up band {band} dac {dac}", f".include {env['header']}", f".include {env['netlist']}",
             f"vcc vcc 0 pwl(0 0 {RAMP} {{vcc}})", f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})",
             f"vdatp datp 0 pwl(0 0 {RAMP} {{vcc-0.02}})", f"vdatn datn 0 pwl(0 0 {RAMP} {{vcc-0.32}})"]

    # control bits through their level shifters
    for index in range(6):
        bit = (dac >> index) & 1
        lines += [bit_source(f"d{index}", bit, bit), f"xls_d{index} d{index} hd{index} vdd vcc 0 lvlshift"]
    for index in range(2):
        lines += [bit_source(f"b{index}", (band >> index) & 1, (target >> index) & 1),
                  f"xls_b{index} b{index} hb{index} vdd vcc 0 lvlshift"]

    lines += [
        "rref vcc iref 10k",
        "xbias iref vbias vcc 0 bias",
        "xdac hd0 hd1 hd2 hd3 hd4 hd5 hb0 hb1 0 0 0 0 0 vcc vload isteer isteer_r isteer_m vcc 0 idac",
        "xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xosc datp datn oscp oscn roscp roscn vload isteer isteer_r hb0 hb1 vcc 0 gvco_pair",
        "xdcc oscp oscn dccp dccn 0 0 0 vcc vcc 0 dcc",
        "xdccr roscp roscn rdccp rdccn 0 0 0 vcc vcc 0 dcc",
        "cw_dccp dccp 0 10f", "cw_dccn dccn 0 10f", "cw_rdccp rdccp 0 10f", "cw_rdccn rdccn 0 10f",
        ".control", "set num_threads=1",
        f"tran {STEP} {STOP} 0 {MAX_STEP} uic",
        "wrdata power_up.txt v(vload) v(roscp)-v(roscn) v(oscp)-v(oscn) v(xdac.pd) v(isteer) v(isteer_r) "
        "v(isteer_m)",
        ".endc", ".end",
    ]
    return lines


def final_value(time, value, stop, tolerance, agreement=0.2):
    """Mean of value over the window before stop; the window's halves must agree within agreement times
    tolerance."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    halves = [(time > stop - WINDOW) & (time <= stop - WINDOW / 2), (time > stop - WINDOW / 2) & (time <= stop)]
    if any(np.count_nonzero(half) < 2 for half in halves):
        raise ValueError(f"fewer than two points in a half of the window before {stop:.3g} s")
    means = [np.mean(value[half]) for half in halves]
    if abs(means[1] - means[0]) > agreement * tolerance:
        raise ValueError(f"still moving by {abs(means[1] - means[0]):.3g} in the window before {stop:.3g} s")
    return float(np.mean(value[halves[0] | halves[1]]))


def settle_time(time, value, final, tolerance, start, stop):
    """Time after start from which value stays within tolerance of final until stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.3g} and {stop:.3g} s")
    outside = np.nonzero(np.abs(value[inside] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = time[inside][outside[-1]]
    if last > stop - WINDOW:
        raise ValueError(f"not settled by {stop - WINDOW:.3g} s")
    return float(last - start)


def periods(time, value):
    """Cycle-by-cycle periods from rising zero crossings, each stamped with the crossing that ends it."""
    rising = crossings(time, value, 0.0, direction=1)
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising crossings: the ring is not running")
    return rising[1:], np.diff(rising)


def ring_settle(time, value, start, stop):
    """Time after start from which the ring's period stays within PERIOD_TOLERANCE of its final period."""
    ends, period = periods(time, value)
    final = final_value(ends, period, stop, PERIOD_TOLERANCE * np.median(period))
    if np.count_nonzero(ends > stop - WINDOW) * final < WINDOW / 2:
        raise ValueError("the ring runs too few cycles in the last window to have a final period")
    return settle_time(ends, period, final, PERIOD_TOLERANCE * final, start, stop), 1 / final


def overshoot(time, value, final, start, stop):
    """Largest excursion past final, on the far side from the value at start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.3g} and {stop:.3g} s")
    direction = np.sign(final - value[inside][0])
    return float(max(0.0, np.max(direction * (value[inside] - final))))


def segment(waves, start, stop, prefix):
    """Settling figures of vload and both rings between start and stop."""
    time = waves["time"]
    vload = final_value(time, waves["vload"], stop, VLOAD_TOLERANCE)
    figures = {f"{prefix}vload_settle_ns": 1e9 * settle_time(time, waves["vload"], vload, VLOAD_TOLERANCE,
                                                              start, stop)}
    for ring in ["main", "replica"]:
        name = "ring" if ring == "main" else ring
        settle, frequency = ring_settle(time, waves[ring], start, stop)
        figures[f"{prefix}{name}_settle_ns"] = 1e9 * settle
        figures[f"{prefix}{name}_ghz"] = frequency / 1e9
    figures[f"{prefix}vload_v"] = vload
    return figures


def running_mean(time, value, width):
    """Mean of value over a window of width centred on each sample, shortened at the ends of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise ValueError("time and value must be equal arrays of two points or more")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    low = np.clip(time - width / 2, time[0], time[-1])
    high = np.clip(time + width / 2, time[0], time[-1])
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


def bias_settle(waves, start, stop):
    """Settling of pd and the steering nodes within BIAS_TOLERANCE, after the rings' ripple is averaged out,
    and the latest of them and of vload."""
    missing = [name for name in ["time", "vload"] + BIAS_NODES if name not in waves]
    if missing:
        raise ValueError(f"no wave for {', '.join(missing)}")
    time = waves["time"]
    vload = final_value(time, waves["vload"], stop, VLOAD_TOLERANCE)
    latest = settle_time(time, waves["vload"], vload, VLOAD_TOLERANCE, start, stop)
    figures = {}
    for name in BIAS_NODES:
        value = running_mean(time, waves[name], RIPPLE_WINDOW)
        # pd may still creep by a few tenths of a millivolt at the band step, so the window is checked to half
        # the tolerance
        final = final_value(time, value, stop, BIAS_TOLERANCE, agreement=0.5)
        settle = settle_time(time, value, final, BIAS_TOLERANCE, start, stop)
        figures[f"{name}_settle_ns"] = 1e9 * settle
        figures[f"{name}_v"] = final
        latest = max(latest, settle)
    figures["bias_settle_ns"] = 1e9 * latest
    return figures


def main():
    env = corner()
    folder = pathlib.Path(env["dir"])
    band, dac = CODES[env["corner"]]
    run(folder, "power_up", deck(env, band, dac))
    waves = read_wrdata(folder / "power_up.txt", VECTORS)
    if waves["time"][-1] < STOP * (1 - 1e-6):
        raise ValueError(f"the run stopped at {waves['time'][-1]:.3g} s")

    figures = {"code_band": band, "code_dac": dac, "code_band_after": neighbour(band)}
    figures |= segment(waves, RAMP, BAND_CHANGE, "")
    figures |= bias_settle(waves, RAMP, BAND_CHANGE)
    figures |= segment(waves, BAND_CHANGE, STOP, "band_")
    time = waves["time"]
    figures["band_vload_overshoot_mv"] = 1e3 * overshoot(time, waves["vload"], figures["band_vload_v"],
                                                         BAND_CHANGE, STOP)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
    cpu.report("power_up")
