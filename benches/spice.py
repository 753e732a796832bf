import subprocess


def run(folder, name, lines):
    """Write lines as folder/name.sp and run ngspice on it; an error line, a stalled time step or a bad exit fails."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): {failed[:3]}")
    return text
