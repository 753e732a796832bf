import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import lane
from pathgate import cpu

CHANNELS = ("long", "short")
CODES = tuple(range(8))
NEIGHBOURS = {"on": True, "quiet": False}
# two decks at a time, because the machine's other cores carry long transistor runs
WORKERS = 2


def eye(env, folder, channel, code, neighbours):
    """Eye width in UI at the ctle output from the lane's ctle-only run."""
    (folder / channel).mkdir(parents=True, exist_ok=True)
    time, value = lane.ctle_run(env, folder / channel, {"ctle": code}, NEIGHBOURS[neighbours], channel)
    return lane.ctle_eye(time, value)


def penalty(eyes, channel, code):
    """Widening of the eye when the neighbours go quiet, in UI."""
    missing = [state for state in NEIGHBOURS if (channel, code, state) not in eyes]
    if missing:
        raise ValueError(f"no eye on the {channel} channel at code {code} with neighbours {', '.join(missing)}")
    return eyes[(channel, code, "quiet")] - eyes[(channel, code, "on")]


def figures(eyes):
    """Eye with neighbours on and crosstalk penalty by channel and code, and the runs that gave none."""
    values = {}
    faults = []
    for channel in CHANNELS:
        for code in CODES:
            if (channel, code, "on") in eyes:
                values[f"eye_{channel}_{code}_ui"] = eyes[(channel, code, "on")]
            try:
                values[f"penalty_{channel}_{code}_ui"] = penalty(eyes, channel, code)
            except ValueError as error:
                faults.append(str(error))
    return values, faults


def table(values):
    """Code by channel as fixed-width text, with a dash where a figure is missing."""
    columns = [f"{channel} {what}" for channel in CHANNELS for what in ("eye (UI)", "penalty (UI)")]
    lines = ["code  " + "  ".join(f"{column:>18}" for column in columns)]
    for code in CODES:
        cells = []
        for channel in CHANNELS:
            for name in (f"eye_{channel}_{code}_ui", f"penalty_{channel}_{code}_ui"):
                cells.append(f"{values[name]:18.3f}" if name in values else f"{'-':>18}")
        lines.append(f"{code:>4}  " + "  ".join(cells))
    return "\n".join(lines)


def main():
    env = lane.corner()
    folder = pathlib.Path(env["dir"]).resolve()
    runs = [(channel, code, state) for channel in CHANNELS for code in CODES for state in NEIGHBOURS]

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {run: pool.submit(eye, env, folder, *run) for run in runs}
    eyes = {}
    for run, future in futures.items():
        try:
            eyes[run] = future.result()
        except (RuntimeError, ValueError) as error:
            print(f"ctle_eyes: {run[0]} channel, code {run[1]}, neighbours {run[2]}: {error}", file=sys.stderr)

    values, faults = figures(eyes)
    text = table(values)
    (folder / "ctle_eyes.txt").write_text(text + "\n")
    print(text, file=sys.stderr)
    lane.report(values)
    for fault in faults:
        print(f"ctle_eyes: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    status = main()
    cpu.report("ctle_eyes")
    sys.exit(status)
