import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import model as model_bench
from benches.power_up import CODES
from benches.spice import run, signoff_env
from pathgate import cpu, edges
from pathgate.pwl import waveform
from pathgate.wave import read_wrdata

UI = 62.5e-12
STEP = 1e-12
HYSTERESIS = 0.05
DATA_SWING = 0.6
TRIM_BITS = 5
CODES_SIGNED = list(range(-2 ** (TRIM_BITS - 1), 2 ** (TRIM_BITS - 1)))
PARALLEL = 2
# idle zeros, then runs of one to three bits of each sense, twice; the edges after the idle bits are left
# out, because the followers' currents are still settling there
IDLE = 16
PATTERN = [1, 0, 1, 0] + [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0] * 2
FIRST_EDGE = 4


def corner():
    env = signoff_env("match_delay_trim", ("header", "netlist", "dir", "corner", "vcc", "vdd"))
    if env["corner"] not in CODES:
        raise SystemExit(f"match_delay_trim: no band and dac for corner {env['corner']}")
    return env


def trim_levels(code):
    """Bits trim0 to trim4 of a signed code, two's complement, trim4 the sign."""
    if not -2 ** (TRIM_BITS - 1) <= code < 2 ** (TRIM_BITS - 1):
        raise ValueError(f"trim code {code} is outside {TRIM_BITS} bits")
    word = code & (2 ** TRIM_BITS - 1)
    return [(word >> index) & 1 for index in range(TRIM_BITS)]


def stimulus():
    return np.array([0] * IDLE + PATTERN + [0, 0])


def deck(env, name, band, dac, code, nodeset):
    bits = stimulus()
    stop = bits.size * UI
    times, positive, negative = waveform(bits, amplitude=DATA_SWING, hold=stop + 1e-9)
    source = [f"{t:.6e} {v:.6e}" for t, v in zip(times, positive)]
    sink = [f"{t:.6e} {v:.6e}" for t, v in zip(times, negative)]
    trims = [f"vt{index} t{index} 0 {'{vcc}' if level else 0}" for index, level in enumerate(trim_levels(code))]
    lines = model_bench.header(env, f"match_delay at trim code {code}") + [nodeset]
    lines += model_bench.control_pins(band, dac) + trims + [
        "vcm cm 0 {vcc-0.17}",
        "vdp srcp cm pwl(" + " ".join(source) + ")",
        "vdn srcn cm pwl(" + " ".join(sink) + ")",
        "rsrcp srcp inp 60", "rsrcn srcn inn 60", "cw_inp inp 0 5f", "cw_inn inn 0 5f",
        "xlim inp inn datp datn vcc 0 limamp",
        "cw_datp datp 0 5f", "cw_datn datn 0 5f",
        model_bench.IDAC,
        # the ring's own steering inputs, as the pair loads them
        "xmis isteer isteer 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xmisr isteer_r isteer_r 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xmd datp datn mdp mdn vload isteer_m b0 b1 t0 t1 t2 t3 t4 vcc 0 match_delay",
        # the ddff's data inputs and the slice's wire estimate
        "cw_mdp mdp 0 10f", "cw_mdn mdn 0 10f",
        ".option rshunt=1e9", ".control", "set num_threads=1", f"tran {STEP} {stop} 0 {STEP}",
        f"wrdata {name}.txt v(datp)-v(datn) v(mdp)-v(mdn)", ".endc", ".end",
    ]
    return lines


def delays(waves):
    """Delay from each data edge to its match_delay edge, after the settling edges."""
    time = waves["time"]
    data = edges.edges(time, waves["data"], hysteresis=HYSTERESIS)
    out = edges.edges(time, waves["md"], hysteresis=HYSTERESIS)
    data = data[data > (IDLE - 0.5) * UI]
    sent = int(np.count_nonzero(np.diff(stimulus())))
    out = out[out > data[0]] if data.size else out
    if data.size != sent or out.size != sent:
        raise ValueError(f"{data.size} data edges and {out.size} at match_delay's output where {sent} were sent")
    delay = out - data
    if np.any(delay <= 0) or np.any(delay > 2 * UI):
        raise ValueError("match_delay's edges do not follow the data edges one for one")
    return delay[FIRST_EDGE:]


def code_run(env, folder, band, dac, code, nodeset):
    name = f"md_trim_{code + 2 ** (TRIM_BITS - 1):02d}"
    run(folder, name, deck(env, name, band, dac, code, nodeset))
    return float(np.mean(delays(read_wrdata(folder / f"{name}.txt", ["data", "md"]))))


def step_figures(delay):
    """Shift of the sampling point against code 0 (positive later), the largest step and the reach each way."""
    codes = sorted(delay)
    if codes != CODES_SIGNED:
        raise ValueError("a trim code is missing")
    values = np.array([delay[code] for code in codes])
    steps = -np.diff(values)
    if np.any(steps <= 0):
        raise ValueError("the delay does not fall at every code")
    zero = delay[0]
    return {"delay_code0_ps": 1e12 * zero, "largest_step_ps": 1e12 * float(steps.max()),
            "smallest_step_ps": 1e12 * float(steps.min()), "reach_later_ps": 1e12 * (zero - values[-1]),
            "reach_earlier_ps": 1e12 * (values[0] - zero)}


def main():
    env = corner()
    folder = pathlib.Path(env["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    band, dac = CODES[env["corner"]]
    nodeset = model_bench.idac_start(env, folder, "md_trim", band, dac)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {code: pool.submit(code_run, env, folder, band, dac, code, nodeset) for code in CODES_SIGNED}
        delay = {}
        for code, future in runs.items():
            try:
                delay[code] = future.result()
            except (RuntimeError, ValueError) as error:
                print(f"match_delay_trim: code {code}: {error}", file=sys.stderr)
    for code in sorted(delay):
        print(f"delay_ps[{code}] = {1e12 * delay[code]:.3f}")
    for name, value in step_figures(delay).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
        status = 0
    except (RuntimeError, ValueError) as error:
        print(f"match_delay_trim: {error}", file=sys.stderr)
        status = 1
    cpu.report("match_delay_trim")
    sys.exit(status)
