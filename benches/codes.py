from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pathgate.wave import crossings, read_wrdata

TARGET_HZ = 8e9
SETTLE = 0.8e-9
STOP = 2.5e-9
STEP = 0.5e-12

PARALLEL = 4


def kicks(pair):
    """A short push on one node of each ring of the gvco_pair instance, because an initial condition there
    stops the operating point."""
    return [f"ikick {pair}.c1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)",
            f"ikickr {pair}.rc1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)"]


def replica_deck(env, name, band, dac):
    """Both rings with the idac, each into a dcc, the main ring in its select-high loop."""
    bits = {f"d{index}": (dac >> index) & 1 for index in range(6)}
    bits |= {f"b{index}": (band >> index) & 1 for index in range(2)}
    lines = [f"replica band {band} dac {dac}", f".include {env['header']}", f".include {env['netlist']}",
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "rdd vdd 0 10k"]
    lines += [f"v{pin} {pin} 0 {'{vcc}' if level else 0}" for pin, level in bits.items()]
    lines += [
        "vdatp datp 0 {vcc-0.02}", "vdatn datn 0 {vcc-0.32}",
        "xdac d0 d1 d2 d3 d4 d5 b0 b1 vload isteer isteer_r isteer_m vcc 0 idac",
        "xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1",
        "xosc datp datn oscp oscn roscp roscn vload isteer isteer_r b0 b1 vcc 0 gvco_pair",
        "xdcc oscp oscn dccp dccn 0 0 0 vcc vcc 0 dcc",
        "xdccr roscp roscn rdccp rdccn 0 0 0 vcc vcc 0 dcc",
        "cw_dccp dccp 0 10f", "cw_dccn dccn 0 10f", "cw_rdccp rdccp 0 10f", "cw_rdccn rdccn 0 10f",
    ] + kicks("xosc")
    lines += [".option rshunt=1e9", ".control", "set num_threads=1", f"tran {STEP} {STOP} 0 {STEP}",
              f"wrdata {name}.txt v(roscp)-v(roscn) v(oscp)-v(oscn)", ".endc", ".end"]
    return lines


def frequency(time, value, start):
    """Mean frequency from the rising crossings after start."""
    rising = crossings(time, value, 0.0, direction=1)
    rising = rising[rising > start]
    if len(rising) < 4:
        raise ValueError(f"only {len(rising)} clock periods after {start:.3g} s: the ring is not running")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def replica_frequency(env, folder, run, band, dac):
    name = f"replica_b{band}_d{dac}"
    run(folder, name, replica_deck(env, name, band, dac))
    waves = read_wrdata(folder / f"{name}.txt", ["replica", "main"])
    return frequency(waves["time"], waves["replica"], SETTLE)


def replica_codes(env, folder, run, report=print):
    """Band and dac nearest the target, by the replica's frequency on transistors at this corner.

    A band fits when its frequencies at dac 0 and 63 bracket the target, and the fitting band whose bracket
    holds the target most centrally wins. The dac is interpolated in that band and checked with its
    neighbour towards the target, and the nearer of the two is kept.
    """
    ends = [(band, dac) for band in range(4) for dac in (0, 63)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        found = list(pool.map(lambda code: replica_frequency(env, folder, run, *code), ends))
    limits = {band: (found[2 * band], found[2 * band + 1]) for band in range(4)}
    for band, (low, high) in limits.items():
        report(f"replica_band{band}_dac0_ghz = {low / 1e9:.4f}")
        report(f"replica_band{band}_dac63_ghz = {high / 1e9:.4f}")
    fitting = [band for band, (low, high) in limits.items() if min(low, high) <= TARGET_HZ <= max(low, high)]
    if not fitting:
        raise ValueError("no band brackets the target frequency")

    def centrality(band):
        low, high = sorted(limits[band])
        return abs(np.log(TARGET_HZ / low) - np.log(high / TARGET_HZ))

    band = min(fitting, key=centrality)
    at_zero, at_top = limits[band]
    dac = int(np.clip(round(63 * (at_zero - TARGET_HZ) / (at_zero - at_top)), 0, 63))
    tried = {0: at_zero, 63: at_top}
    if dac not in tried:
        tried[dac] = replica_frequency(env, folder, run, band, dac)
    rising = at_top > at_zero
    neighbour = dac + 1 if (tried[dac] < TARGET_HZ) == rising else dac - 1
    if 0 <= neighbour <= 63 and neighbour not in tried:
        tried[neighbour] = replica_frequency(env, folder, run, band, neighbour)
    dac = min((code for code in tried if abs(code - dac) <= 1), key=lambda code: abs(tried[code] - TARGET_HZ))
    report(f"replica_ghz = {tried[dac] / 1e9:.4f}")
    report(f"replica_error_pct = {100 * (tried[dac] / TARGET_HZ - 1):.3f}")
    return {"band": band, "dac": dac}
