import argparse
import math
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pathgate import edges
from pathgate.prbs import prbs7
from pathgate.wave import read_wrdata

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
UI = 62.5e-12
VCC = 2.5
TARGET_HZ = 8e9

# each cell: (input with the select low, input with the select high, select), ~ marks a swapped pair
WIRINGS = {
    "adjacent": {
        "c1": ("c4", "~c4", "data"),
        "c2": ("~c1", "c1", "data"),
        "c3": ("c2", "c2", "high"),
        "c4": ("c3", "c3", "high"),
        "co": ("c3", "c3", "high"),
    },
    "opposite": {
        "c1": ("c4", "~c4", "data"),
        "c2": ("c1", "c1", "high"),
        "c3": ("~c2", "c2", "data"),
        "c4": ("c3", "c3", "high"),
        "co": ("~c3", "c1", "data"),
    },
    "xor": {
        "c1": ("c4", "~c4", "data"),
        "c2": ("c1", "c1", "high"),
        "c3": ("c2", "c2", "high"),
        "c4": ("c3", "c3", "high"),
        "c5": ("c2", "c2", "high"),
        "c6": ("c5", "c5", "high"),
        "co": ("c1", "c1", "high"),
    },
    "short_idle": {
        "c1": ("~c6", "~c4", "data"),
        "c2": ("c1", "c1", "high"),
        "c3": ("c1", "c2", "data"),
        "c4": ("c3", "c3", "high"),
        "c5": ("c2", "c1", "data"),
        "c6": ("c5", "c5", "high"),
        "co": ("c1", "c1", "high"),
    },
}

CELL = {"vlin": 0.15, "vsel": 0.052, "latch": 0.2, "vlatch": 0.1}
LIMAMP = {"tau": 11.4e-12, "vlin": 0.03, "swing": 0.3}
CONDITIONS = {
    "ring 0.4 % slow": (-0.004, 0.0),
    "ring 0.4 % fast": (0.004, 0.0),
    "0.5 UIpp at 160 MHz": (0.0, 0.5),
    "0.5 UIpp at 160 MHz, ring 0.4 % slow": (-0.004, 0.5),
    "0.5 UIpp at 160 MHz, ring 0.4 % fast": (0.004, 0.5),
}
SETTLE_BITS = 32
FLUSH_BITS = 8
FIRST_CHECKED_BIT = 7
HYSTERESIS = 0.03
TOLERANCE_UI = 0.05


def burst():
    """Preamble and payload after the idle zeros: 1010 and 127 bits of PRBS7."""
    return [1, 0, 1, 0] + prbs7(127)


def edge_times(bits, start, jitter_uipp=0.0, jitter_phase=0.0, jitter_hz=160e6):
    """Edge times of bits followed by zeros, the first bit starting at start, with sinusoidal jitter."""
    times, level = [], 0
    for index, bit in enumerate(bits + [0] * FLUSH_BITS):
        if bit != level:
            nominal = index * UI
            shift = 0.5 * jitter_uipp * UI * math.sin(2 * math.pi * jitter_hz * nominal + jitter_phase)
            times.append(start + nominal + shift)
            level = bit
    return times


def pwl(times, low, high, ramp):
    points, level = [(0.0, low)], low
    for time in times:
        points.append((time - ramp / 2, level))
        level = high if level == low else low
        points.append((time + ramp / 2, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def pair(source):
    name = source.lstrip("~")
    return f"{name}n {name}p" if source.startswith("~") else f"{name}p {name}n"


def ring_deck(wiring, cell, tau, tstop, wave_path, times=(), data_high=False):
    """Deck of one wiring with its select fed through the limamp model, writing the clock and the select."""
    common, swing = VCC - 0.17, 0.1
    ramp = 25e-12 / 0.8
    if times:
        datp = f"pwl({pwl(times, common - swing, common + swing, ramp)})"
        datn = f"pwl({pwl(times, common + swing, common - swing, ramp)})"
    else:
        level = swing if data_high else -swing
        datp, datn = f"{common + level:.4f}", f"{common - level:.4f}"

    lines = [
        "behavioural gated oscillator",
        f".include {HERE / 'cells.sp'}",
        f"vcc vcc 0 {VCC}",
        f"vhp hp 0 {VCC - 0.02}",
        f"vhn hn 0 {VCC - 0.32}",
        f"vdp dp 0 {datp}",
        f"vdn dn 0 {datn}",
        f"xlim dp dn dp dn hp hn selp seln vcc bmux tau={LIMAMP['tau']:.4e} vlin={LIMAMP['vlin']} "
        f"swing={LIMAMP['swing']}",
    ]
    options = " ".join(f"{key}={value}" for key, value in cell.items())
    for name, (low, high, select) in wiring.items():
        select_pair = "selp seln" if select == "data" else "hp hn"
        lines.append(f"x{name} {pair(low)} {pair(high)} {select_pair} {name}p {name}n vcc bmux "
                     f"tau={tau:.5e} {options}")

    # the ring would sit at its balanced point for ever, so c1 starts off it
    lines += [
        f".ic v(c1p)={VCC - 0.02} v(c1n)={VCC - 0.32}",
        f".tran 0.25p {tstop:.5e} 0 0.5p",
        ".control",
        "set num_threads=1",
        "run",
        "let clock = v(cop)-v(con)",
        "let data = v(selp)-v(seln)",
        f"wrdata {wave_path} clock data",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gain_deck(cell, tau, frequencies):
    """Deck of one ring cell at its balanced point, printing its differential gain at each frequency."""
    common = VCC - 0.17
    options = " ".join(f"{key}={value}" for key, value in cell.items())
    lines = [
        "ring cell gain",
        f".include {HERE / 'cells.sp'}",
        f"vcc vcc 0 {VCC}",
        f"vhp hp 0 {VCC - 0.02}",
        f"vhn hn 0 {VCC - 0.32}",
        f"vip ip 0 dc {common} ac 0.5",
        f"vin in 0 dc {common} ac 0.5 180",
        f"xcell ip in ip in hp hn op on vcc bmux tau={tau:.5e} {options}",
        ".control",
        "set num_threads=1",
    ]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"let gain = mag(v(op)-v(on))",
                  f"echo gain_{index} = $&gain"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_deck(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck.replace("WAVE", str(folder / f"{name}.txt")))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {deck_path}")
    return result.stdout


def simulate(deck, folder, name):
    run_deck(deck, folder, name)
    return read_wrdata(folder / f"{name}.txt", ["clock", "data"])


def frequency(waves, after):
    """Oscillation frequency from the clock edges after a settling time."""
    clock = edges.edges(waves["time"], waves["clock"], hysteresis=HYSTERESIS)
    clock = clock[clock > after]
    if clock.size < 8:
        raise ValueError("the ring did not oscillate")
    return (clock.size - 1) / (clock[-1] - clock[0]) / 2


def free_running(wiring, cell, tau, folder, name, data_high=False):
    deck = ring_deck(wiring, cell, tau, 4e-9, "WAVE", data_high=data_high)
    return frequency(simulate(deck, folder, name), 1.5e-9)


def calibrate(wiring, cell, folder):
    """Cell time constant that puts the ring at 8 GHz with the data held low."""
    tau = 20e-12
    for step in range(4):
        found = free_running(wiring, cell, tau, folder, f"calibrate{step}")
        tau *= found / TARGET_HZ
        if abs(found / TARGET_HZ - 1) < 1e-5:
            break
    return tau


def loop_gain(cell, tau, folder, frequencies):
    """Ring loop gain (four cells) at each frequency, from the ac gain of one cell."""
    text = run_deck(gain_deck(cell, tau, frequencies), folder, "gain")
    gains = []
    for index, frequency in enumerate(frequencies):
        lines = [line for line in text.splitlines() if line.startswith(f"gain_{index} = ")]
        if len(lines) != 1:
            raise ValueError(f"no gain printed at {frequency:.3e} Hz")
        gains.append(float(lines[0].split("=")[1]) ** 4)
    return gains


def edge_rate(waves):
    """10 to 90 % time of the first select edge."""
    time, data = waves["time"], waves["data"]
    high = np.max(data)
    low = np.min(data[time < time[np.argmax(data > 0)]])
    levels = [low + 0.1 * (high - low), low + 0.9 * (high - low)]
    first, last = (edges.edges(time, data, level)[0] for level in levels)
    return last - first


def check(waves, bits, sent):
    """Edges per bit and realignment delays of one run, from the first preamble bit on."""
    time = waves["time"]
    clock = edges.edges(time, waves["clock"], hysteresis=HYSTERESIS)
    data = edges.edges(time, waves["data"], hysteresis=HYSTERESIS)
    if data.size != len(sent) or np.any(np.abs(data - np.asarray(sent) - 0.2 * UI) > 0.3 * UI):
        raise ValueError(f"{data.size} select edges where {len(sent)} were sent, or out of place")

    starts = [index for index in range(len(bits)) if bits[index] != (bits[index - 1] if index else 0)]
    burst_edges = data[: len(starts)]
    bounds = edges.bit_boundaries(burst_edges, UI, after=len(bits) - starts[-1])
    checked = burst_edges[np.asarray(starts) >= FIRST_CHECKED_BIT]
    delays = edges.sampling_delays(checked, clock, UI) / UI
    counts = edges.edges_per_bit(clock, bounds, (np.median(delays) - 0.5) * UI)
    added, lost = edges.edge_errors(counts, FIRST_CHECKED_BIT)
    return {"added": added, "lost": lost, "delays": delays}


def pair_check(folder):
    """Levels, frequencies and realignment of the behavioural gvco_pair driven by PRBS7 through 50 ohm."""
    bits = burst()
    sent = edge_times(bits, SETTLE_BITS * UI + 0.3 * UI)
    common, swing, ramp = VCC - 0.17, 0.125, 25e-12 / 0.8
    deck = "\n".join([
        "behavioural gvco_pair",
        f".include {HERE / 'blocks' / 'gvco_pair.sp'}",
        f"vcc vcc 0 {VCC}",
        f"vsp sp 0 pwl({pwl(sent, common - swing, common + swing, ramp)})",
        f"vsn sn 0 pwl({pwl(sent, common + swing, common - swing, ramp)})",
        "rsp sp datp 50",
        "rsn sn datn 50",
        "xpair datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc 0 gvco_pair",
        "vload vload 0 1.5",
        "rsteer isteer 0 1meg",
        "rsteer_r isteer_r 0 1meg",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        *[f"cw_{node} {node} 0 10f" for node in ("clkp", "clkn", "rclkp", "rclkn")],
        f".tran 0.25p {sent[-1] + 4 * UI:.5e} 0 0.5p",
        ".control",
        "set num_threads=1",
        "run",
        "let clock = v(clkp)-v(clkn)",
        "let data = v(datp)-v(datn)",
        "let replica = v(rclkp)-v(rclkn)",
        "let sides = v(clkp)",
        "let rsides = v(rclkp)",
        "wrdata WAVE clock data replica sides rsides",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, folder, "pair")
    waves = read_wrdata(folder / "pair.txt", ["clock", "data", "replica", "side", "replica_side"])
    time = waves["time"]
    settled = time > 1.5e-9
    result = check(waves, bits, sent)
    idle = dict(time=time[time < sent[0]], clock=waves["clock"][time < sent[0]])
    replica = dict(time=time, clock=waves["replica"])
    sides = np.concatenate([waves["side"][settled], waves["replica_side"][settled]])
    return {
        "pair_clock_side_top_v": float(sides.max() - VCC),
        "pair_clock_side_bottom_v": float(sides.min() - VCC),
        "pair_main_idle_ghz": frequency(idle, 1.5e-9) / 1e9,
        "pair_replica_ghz": frequency(replica, 1.5e-9) / 1e9,
        "pair_delay_ui": float(np.median(result["delays"])),
        "pair_spread_uipp": edges.spread(result["delays"]),
        "pair_added_edges": result["added"],
        "pair_lost_edges": result["lost"],
    }


def run_condition(wiring, cell, tau, folder, label, error, jitter, phases, jobs):
    bits = burst()

    def one(phase):
        start = SETTLE_BITS * UI + 2 * UI * phase / phases
        sent = edge_times(bits, start, jitter, 2 * math.pi * phase / phases)
        deck = ring_deck(wiring, cell, tau / (1 + error), sent[-1] + 4 * UI, "WAVE", sent)
        waves = simulate(deck, folder, f"{label}_{phase}")
        return dict(check(waves, bits, sent), edge=edge_rate(waves))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(phases)))


def main():
    parser = argparse.ArgumentParser(description="realignment proof of the gated oscillator wirings")
    parser.add_argument("--wiring", default="adjacent", choices=sorted(WIRINGS))
    parser.add_argument("--phases", type=int, default=32)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "behav"))
    parser.add_argument("--results", default=str(HERE / "realign_results.txt"))
    parser.add_argument("--tap", help="ring cell that co buffers, in place of the wiring's own")
    parser.add_argument("--latch", type=float, default=CELL["latch"])
    parser.add_argument("--vlin", type=float, default=CELL["vlin"])
    parser.add_argument("--vsel", type=float, default=CELL["vsel"])
    parser.add_argument("--limamp-tau", type=float, default=LIMAMP["tau"])
    parser.add_argument("--limamp-swing", type=float, default=LIMAMP["swing"])
    parser.add_argument("--conditions", help="comma-separated subset of the conditions, by number from 1")
    arguments = parser.parse_args()

    wiring = dict(WIRINGS[arguments.wiring])
    if arguments.tap:
        wiring["co"] = (arguments.tap, arguments.tap, "high")
    cell = dict(CELL, latch=arguments.latch, vlin=arguments.vlin, vsel=arguments.vsel)
    LIMAMP.update(tau=arguments.limamp_tau, swing=arguments.limamp_swing)
    folder = Path(arguments.folder)
    conditions = list(CONDITIONS.items())
    if arguments.conditions:
        conditions = [conditions[int(number) - 1] for number in arguments.conditions.split(",")]

    # ring and cell figures
    tau = calibrate(wiring, cell, folder)
    low = free_running(wiring, cell, tau, folder, "free_low")
    high = free_running(wiring, cell, tau, folder, "free_high", data_high=True)
    gains = loop_gain(cell, tau, folder, [low, 3 * low])
    lines = [
        f"wiring = {arguments.wiring}",
        f"cell_tau_ps = {tau * 1e12:.3f}",
        f"cell_input_gain = {0.3 / cell['vlin']:.2f}",
        f"cell_latch_share = {cell['latch']:.2f}",
        f"cell_latch_gain = {0.3 / cell['vlatch']:.2f}",
        f"free_running_ghz_data_low = {low / 1e9:.4f}",
        f"free_running_ghz_data_high = {high / 1e9:.4f}",
        f"loop_gain_at_f = {gains[0]:.3f}",
        f"loop_gain_at_3f = {gains[1]:.3f}",
    ]
    print("\n".join(lines), flush=True)

    # phases of the first data edge under each condition
    table, all_delays, runs = [], [], {}
    for name, (error, jitter) in conditions:
        ring = free_running(wiring, cell, tau / (1 + error), folder, f"free_{len(runs)}")
        label = f"condition{len(runs) + 1}"
        runs[name] = run_condition(wiring, cell, tau, folder, label, error, jitter, arguments.phases, arguments.jobs)
        all_delays += [result["delays"] for result in runs[name]]
        lines.append(f"ring_error_pct[{name}] = {100 * (ring / TARGET_HZ - 1):+.3f}")
        print(lines[-1], flush=True)
    edge = max(result["edge"] for results in runs.values() for result in results)
    fixed = float(np.median(np.concatenate(all_delays)))
    lines += [f"select_edge_10_90_ps_slowest = {edge * 1e12:.1f}", f"fixed_delay_ui = {fixed:.3f}"]
    pair = pair_check(folder)
    lines += [f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}" for key, value in pair.items()]

    for name, results in runs.items():
        passing, worst_count, worst_offset = 0, 0, 0.0
        for result in results:
            count = result["added"] + result["lost"]
            offset = float(np.max(np.abs(result["delays"] - fixed)))
            passing += count == 0 and offset <= TOLERANCE_UI
            worst_count, worst_offset = max(worst_count, count), max(worst_offset, offset)
        pooled = edges.spread(np.concatenate([result["delays"] for result in results]))
        table.append((name, f"{passing} of {len(results)}", str(worst_count), f"{pooled:.3f}", f"{worst_offset:.3f}"))

    header = ("Condition", "Phases passing", "Worst edge count error", "Worst realignment spread (UIpp)",
              "Worst distance from the fixed delay (UI)")
    widths = [max(len(row[column]) for row in [header] + table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(title.ljust(width) for title, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in table]
    text.append(rule)

    command = " ".join(["python3 -m behav.realign_proof"] + sys.argv[1:])
    rule_text = (
        f"Stimulus: {SETTLE_BITS} UI of zeros (16 UI of settling and the 16 idle zeros), 1010, 127 bits of PRBS7 "
        f"and {FLUSH_BITS} zeros. The first data edge starts at {arguments.phases} phases spread over one clock "
        f"period. A phase passes with exactly one clock edge per UI from the {FIRST_CHECKED_BIT + 1}th bit (the "
        f"first preamble bit is the first) and every first clock edge after a data edge from that bit within "
        f"{TOLERANCE_UI} UI of the fixed delay, which is the median of all those delays. Delays run from the "
        f"select crossing to the clock crossing."
    )
    report = [
        f"Generated by `{command}` from the repository root. Behavioural model in ngspice. Do not edit.",
        "",
        textwrap.fill(rule_text, 110),
        "",
        *lines,
        "",
        *text,
    ]
    print("\n".join(text))
    if arguments.results:
        Path(arguments.results).write_text("\n".join(report) + "\n")
    phases_pass = all(row[1].startswith(f"{arguments.phases} of") for row in table)
    pair_pass = (pair["pair_added_edges"] == pair["pair_lost_edges"] == 0 and pair["pair_clock_side_top_v"] <= -0.02
                 and pair["pair_clock_side_bottom_v"] >= -0.32
                 and pair["pair_clock_side_top_v"] - pair["pair_clock_side_bottom_v"] >= 0.25)
    return 0 if phases_pass and pair_pass else 1


if __name__ == "__main__":
    sys.exit(main())
