"""Replica oscillator at dac 0 and 63 of every band at the four corners, written to doc/band_coverage.rst."""

import argparse
import os
import pathlib
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.model import idac_nodeset
from benches.rings import frequency, kicks
from benches.spice import run
from pathgate.wave import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pathgate.limits.toml"
PAGE = ROOT / "doc" / "band_coverage.rst"
CORNERS = ["typical", "slow", "fast", "cold"]
TARGET = 8e9
MARGIN = 0.03
STEP_LIMIT = 0.005
# a drawn ring node carries about 8 fF of wire against the 4 fF cw_ estimate in gvco_pair
EXTRA_WIRE = 4e-15
RING_NODES = [f"xosc.{ring}{cell}{side}" for ring in ("c", "rc") for cell in range(1, 5) for side in "pn"]
RING_NODES += ["clkp", "clkn", "rclkp", "rclkn"]
SETTLE = 0.8e-9
STOP = 2.5e-9
STEP = 0.5e-12
PARALLEL = 2
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(folder):
    """One thread a run and the kit's compiled models, as signoff sets them for its own runs."""
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1"] + [f"osdi {KIT / 'osdi' / name}" for name in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(corner):
    """Model and parameter lines of a corner, as signoff writes them for a deck."""
    models = KIT / "models"
    process = corner["process"]
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


IDAC = "xdac d0 d1 d2 d3 d4 d5 band0 band1 0 0 0 0 0 vcc vload isteer isteer_r isteer_m vcc 0 idac"


def levels(band, dac):
    bits = {f"d{bit}": (dac >> bit) & 1 for bit in range(6)} | {f"band{bit}": (band >> bit) & 1 for bit in range(2)}
    return [f"v{pin} {pin} 0 {'{vcc}' if level else 0}" for pin, level in bits.items()]


def idac_deck(corner, band, dac):
    """idac alone with a diode on each steering output, whose operating point starts the ring deck."""
    lines = [f"idac band {band} dac {dac}"] + header(corner)
    lines += [f".include {ROOT / 'blocks' / 'idac'}.sp", "vcc vcc 0 {vcc}"] + levels(band, dac) + [IDAC]
    lines += [f"xm{pin} {pin} {pin} 0 0 sg13_hv_nmos w=5u l=0.45u ng=1" for pin in ("isteer", "isteer_r", "isteer_m")]
    return lines + [".option rshunt=1e9", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]


def deck(corner, name, band, dac, nodeset, wire=0.0):
    """Both rings of gvco_pair with idac, the main ring in its select-high loop, each into a dcc, with wire
    farads added on every ring node."""
    lines = [f"replica band {band} dac {dac}"] + header(corner) + [nodeset]
    if wire:
        lines += [f"cx_{node.split('.')[-1]} {node} 0 {wire:g}" for node in RING_NODES]
    lines += [f".include {ROOT / 'blocks' / cell}.sp" for cell in ("gvco_pair", "idac", "dcc")]
    lines += ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "rdd vdd 0 10k"]
    lines += levels(band, dac) + [
        "vdatp datp 0 {vcc-0.02}",
        "vdatn datn 0 {vcc-0.32}",
        IDAC,
        "xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xosc datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc 0 gvco_pair",
        "xdcc clkp clkn ckp ckn 0 0 0 vcc vcc 0 dcc",
        "xdccr rclkp rclkn rckp rckn 0 0 0 vcc vcc 0 dcc",
        "cw_ckp ckp 0 10f", "cw_ckn ckn 0 10f", "cw_rckp rckp 0 10f", "cw_rckn rckn 0 10f",
    ] + kicks("xosc") + [
        ".option rshunt=1e9",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {STOP} 0 {STEP}",
        f"wrdata {name}.txt v(rclkp)-v(rclkn) v(clkp)-v(clkn)",
        ".endc",
        ".end",
    ]
    return lines


def measure(folder, corner, band, dac, wire=0.0):
    """Replica and main frequency of one run."""
    name = f"{corner['name']}_b{band}_d{dac}" + ("_wire" if wire else "")
    # the ring deck finds no operating point from zero at slow in band 0, so it starts from idac's own
    nodeset = idac_nodeset(run(folder, f"{name}_idac", idac_deck(corner, band, dac)))
    run(folder, name, deck(corner, name, band, dac, nodeset, wire))
    waves = read_wrdata(folder / f"{name}.txt", ["replica", "main"])
    return tuple(frequency(waves["time"], waves[ring], SETTLE) for ring in ("replica", "main"))


def overlaps(limits):
    """Overlap of each band with the next, as a share of the lower band's width."""
    shares = []
    for band in range(len(limits) - 1):
        low, high = limits[band]
        shares.append((high - limits[band + 1][0]) / (high - low))
    return shares


def cover_margin(limits):
    """The band that holds the target with the most room to its nearer end, and that room as a share of the
    target; None when no band holds it."""
    if not limits:
        raise ValueError("no bands")
    for low, high in limits:
        if not (0 < low < high and np.isfinite(high)):
            raise ValueError(f"band ends {low:g}, {high:g} are not a range")
    room = [min(high - TARGET, TARGET - low) / TARGET for low, high in limits]
    band = int(np.argmax(room))
    return (band, room[band]) if room[band] >= 0 else None


def nearest_code(limits):
    """Band whose range holds the target most centrally, and the dac by linear interpolation in it."""
    best = cover_margin(limits)
    if best is None:
        return None
    band = best[0]
    low, high = limits[band]
    dac = int(round(63 * (high - TARGET) / (high - low)))
    return band, min(max(dac, 0), 63)


def sweep(folder):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    jobs = [(name, band, dac) for name in CORNERS for band in range(4) for dac in (0, 63)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        found = list(pool.map(lambda job: measure(folder, corners[job[0]], job[1], job[2]), jobs))
    table = {job: result for job, result in zip(jobs, found)}

    # dac 63 is the low end of a band: limits are (dac 63, dac 0)
    limits = {name: [(table[(name, b, 63)][0], table[(name, b, 0)][0]) for b in range(4)] for name in CORNERS}

    # codes for gvco_ddj: from the interpolated dac, step towards the target until it is passed
    codes = {}
    for name in CORNERS:
        choice = nearest_code(limits[name])
        if choice is None:
            codes[name] = None
            continue
        band, dac = choice
        tried = {0: limits[name][band][1], 63: limits[name][band][0]}
        tried[dac] = measure(folder, corners[name], band, dac)[0]
        step = 1 if tried[dac] > TARGET else -1
        while (tried[dac] > TARGET) == (step > 0) and 0 <= dac + step <= 63 and dac + step not in tried:
            dac += step
            tried[dac] = measure(folder, corners[name], band, dac)[0]
        best = min(tried, key=lambda code: abs(tried[code] - TARGET))
        codes[name] = (band, best, tried[best])

    # the widest band's step at the low-frequency end, where a step is the largest share of f
    ratio = lambda key: limits[key[0]][key[1]][1] / limits[key[0]][key[1]][0]
    widest = max(((name, band) for name in CORNERS for band in range(4)), key=ratio)
    name, band = widest
    ends = [measure(folder, corners[name], band, dac)[0] for dac in (62, 31, 32)]
    steps = {"62 to 63": ends[0] / limits[name][band][0] - 1, "31 to 32": ends[1] / ends[2] - 1}

    # wire load at the two ends that bound the coverage, the top of the highest band at slow and the
    # bottom of the lowest at fast
    loaded = {("slow", 3, 0): None, ("fast", 0, 63): None}
    for key in loaded:
        loaded[key] = measure(folder, corners[key[0]], key[1], key[2], EXTRA_WIRE)[0] / table[key][0] - 1
    return table, limits, codes, widest, steps, loaded


def rst_table(headers, rows):
    cells = [headers] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = " ".join("=" * width for width in widths)
    text = lambda row: " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, text(cells[0]), rule] + [text(row) for row in cells[1:]] + [rule, ""]


def page(table, limits, codes, widest, steps, loaded):
    lines = [
        "Band coverage",
        "=============",
        "",
        "This page is generated by ``make bands`` (``python3 -m benches.band_sweep``) and is not edited by hand. Each",
        "figure comes from a transistor simulation of the schematic, gvco_pair with idac and each ring driving a dcc,",
        "at the corners of the specification. The frequency is measured on each ring over 1.7 ns after a 0.8 ns start.",
        "Band and dac bits are driven at vcc level, and the main ring runs in its select-high loop.",
        "",
        "Frequencies",
        "-----------",
        "",
        "Frequencies are in GHz at dac 63 and dac 0.",
        "",
    ]
    rows = []
    for name in CORNERS:
        for band in range(4):
            low, high = table[(name, band, 63)], table[(name, band, 0)]
            rows.append([name, band] + [f"{value / 1e9:.3f}" for value in (low[0], high[0], low[1], high[1])])
    lines += rst_table(["Corner", "Band", "Replica, 63", "Replica, 0", "Main, 63", "Main, 0"], rows)

    lines += [
        "Coverage",
        "--------",
        "",
        "At every corner one band must hold 8 GHz with at least 3 % of 8 GHz to spare at its nearer end, and each",
        "band must overlap the next by at least a third of its own width. The margin is that of the band with the",
        "most room. The mean dac step is a band's width over 63 codes as a share of its lowest frequency.",
        "",
    ]
    rows, verdict, room = [], True, {}
    for name in CORNERS:
        low = min(band[0] for band in limits[name])
        high = max(band[1] for band in limits[name])
        best = cover_margin(limits[name])
        shares = overlaps(limits[name])
        step = max((band[1] - band[0]) / 63 / band[0] for band in limits[name])
        room[name] = best[1] if best else -1.0
        verdict &= room[name] >= MARGIN and min(shares) >= 1 / 3 and step <= STEP_LIMIT
        rows.append([name, f"{low / 1e9:.3f}", f"{high / 1e9:.3f}", "none" if best is None else best[0],
                     f"{100 * room[name]:.2f}", ", ".join(f"{share:.3f}" for share in shares), f"{100 * step:.3f}"])
    lines += rst_table(["Corner", "Lowest, GHz", "Highest, GHz", "Band", "Margin, %", "Overlaps 0-1, 1-2, 2-3",
                        "Mean step, %"], rows)
    name, band = widest
    verdict &= max(steps.values()) <= STEP_LIMIT
    lines += textwrap.wrap(
        f"The widest band is band {band} at the {name} corner. Its measured step from dac 62 to 63 is "
        f"{100 * steps['62 to 63']:.3f} % of f, and from dac 31 to 32 {100 * steps['31 to 32']:.3f} %, against the "
        "limit of 0.5 %.", 112)
    lines += [
        "",
        "Every corner meets the coverage, overlap and step rules." if verdict
        else "At least one corner misses the coverage, overlap or step rule, as the tables show.",
        "",
        "Wire load",
        "---------",
        "",
    ]
    shift_top, shift_bottom = loaded[("slow", 3, 0)], loaded[("fast", 0, 63)]
    lines += textwrap.wrap(
        f"The ring nodes carry 4 fF each as cw_ estimates. A drawn ring of this size is expected to carry about "
        f"{(4e-15 + EXTRA_WIRE) * 1e15:.0f} fF a node (some 50 um of Metal2 and Metal3 from each cell to the next "
        "and inside it, beside its differential partner). With that load the replica at slow band 3 dac 0 moves "
        f"by {100 * shift_top:.2f} % and at fast band 0 dac 63 by {100 * shift_bottom:.2f} %. To leave 3 % after "
        f"extraction, the schematic needs {100 * (MARGIN - shift_top):.2f} % at the top end at slow, and the "
        f"same allowance is kept at the fast end. The schematic margin is {100 * room['slow']:.2f} % at slow and "
        f"{100 * room['fast']:.2f} % at fast, so the allowance is "
        + ("met." if min(room["slow"], room["fast"]) >= MARGIN - shift_top else "not met."), 112)
    lines += [
        "",
        "Codes for gvco_ddj",
        "------------------",
        "",
        "The band whose range holds 8 GHz most centrally, and the dac nearest 8 GHz on transistors, searched from",
        "the dac interpolated between the band's ends.",
        "",
    ]
    rows = [[name, "none", "", ""] if codes[name] is None
            else [name, codes[name][0], codes[name][1], f"{codes[name][2] / 1e9:.4f}"] for name in CORNERS]
    lines += rst_table(["Corner", "Band", "Dac", "Replica, GHz"], rows)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "band_sweep"))
    folder = pathlib.Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    PAGE.write_text(page(*sweep(folder)))
    print(f"wrote {PAGE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
