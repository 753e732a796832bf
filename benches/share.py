"""Block characterisation shared by the lane and model benches at one corner of one signoff run.

Both benches characterise the same blocks from the same corner header and netlist with the same bench code.
signoff empties its run folder at each run, so a record left in it by one bench comes from the same run. The
first bench to take the lock characterises and leaves its record; the other waits on the lock, without using a
core, and takes the record. A bench that leaves no record, because it failed, lets the next one characterise
on its own.
"""

import fcntl
import hashlib
import json
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the code that writes the decks and reads their results
SOURCES = ("benches", "pathgate")
RECORD = "record.json"


def key(env, root=ROOT):
    """A digest of the corner header, the netlist and the bench code; comment lines are left out, because the
    netlist's first line names the bench that it was written for."""
    digest = hashlib.sha256()
    for name in ("header", "netlist"):
        lines = pathlib.Path(env[name]).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode())
        digest.update(b"\0")
    for path in sorted(path for folder in SOURCES for path in (pathlib.Path(root) / folder).rglob("*.py")):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def slot(env, root=ROOT):
    """The record's folder in signoff's run folder, or None where the bench's folder is not a corner folder of
    signoff's (spec/BENCH/CORNER), so that no record outlives its run."""
    folder = pathlib.Path(env["dir"]).resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / "shared" / f"characterisation_{env['corner']}_{key(env, root)}"


def plain(value):
    """numpy scalars as Python numbers, for json."""
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"not a number: {value!r}")


def once(place, bench, compute):
    """compute()'s record, run here or taken from the bench that ran it first at the same place.

    Returns the record and the name of the bench that made it, None where it was made here. A record that
    cannot be read fails, and so does one with no bench or no record in it.
    """
    if place is None:
        return compute(), None
    place = pathlib.Path(place)
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = place / RECORD
        if done.is_file():
            kept = json.loads(done.read_text())
            if not isinstance(kept, dict) or not isinstance(kept.get("bench"), str) or "record" not in kept:
                raise ValueError(f"{done}: no bench or no record in it")
            return kept["record"], kept["bench"]
        record = compute()
        part = place / (RECORD + ".part")
        part.write_text(json.dumps({"bench": bench, "record": record}, default=plain))
        part.replace(done)
        return record, None
