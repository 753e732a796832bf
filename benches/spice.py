import os
import pathlib
import re
import subprocess


def run(folder, name, lines):
    """Write lines as folder/name.sp and run ngspice on it, its output going to folder/name.log.

    An error line, a stalled time step, a bad exit or a fall-back to the transient operating point fails, the
    last because that state is not the circuit's operating point. ngspice is stopped as soon as it falls back,
    because the transient that follows can run for most of an hour on the whole slice.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    # line-buffered both ways, so that the fall-back is seen when it happens and the log follows the run
    command = ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name]
    stopped = False
    with open(log, "w", buffering=1) as out, subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                                 stderr=subprocess.STDOUT, text=True, errors="replace") as ngspice:
        for line in ngspice.stdout:
            out.write(line)
            if "transient op started" in line.lower() and not stopped:
                ngspice.kill()
                stopped = True
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower() or "transient op started" in line.lower()]
    if ngspice.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck} (exit {ngspice.returncode}): {failed[:3]}")
    return text


def signoff_env(bench, keys=("header", "netlist", "dir", "corner")):
    """The SIGNOFF_* variables that signoff sets for a command bench; a missing one or a missing file fails."""
    names = [f"SIGNOFF_{key.upper()}" for key in keys]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: run through signoff (missing {', '.join(missing)})")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if name in names and not pathlib.Path(os.environ[name]).is_file():
            raise SystemExit(f"{bench}: {name} names no file")
    return {key: os.environ[name] for key, name in zip(keys, names)}



def corner_temperature(env):
    """The corner's temperature: SIGNOFF_TEMP where signoff sets it, else the header's last .temp line."""
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    found = re.findall(r"^\s*\.temp\s+(\S+)", pathlib.Path(env["header"]).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError("the corner header sets no temperature")
    return float(found[-1])
