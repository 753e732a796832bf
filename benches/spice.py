import os
import pathlib
import re
import subprocess


def run(folder, name, lines, transient_op=False):
    """Write lines as folder/name.sp and run ngspice on it.

    An error line, a stalled time step, a bad exit or a fall-back to the transient operating point fails, the
    last because that state is not the circuit's operating point. With transient_op, the fall-back is allowed,
    and the caller must then check the state that it left against an operating point found otherwise.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()
              or ("transient op started" in line.lower() and not transient_op)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): {failed[:3]}")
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
