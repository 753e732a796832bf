import argparse
import pathlib
import re
import sys

from benches.model import idac_deck
from benches.power_up import CODES
from benches.spice import run, signoff_env

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gvco_ddj.sp"
BEGIN = "* node sets written by benches/ddj_nodeset.py (make ddj-nodeset) from idac alone at each corner's codes"
END = "* end of the node sets"
RECORD = "nodeset.txt"

# netlist conditions that pick each corner, as the deck's band and dac sources do; slow is told from cold by
# the temperature alone, which the netlist cannot read, so the control section sets hot
CONDITIONS = {"slow": "hot == 1", "fast": "vcc > 2.55", "cold": "vcc < 2.45", "typical": None}

# the bit inverters' outputs sit at a rail
LEFT_OUT = re.compile(r"^xdac\.(d|mt)\db$")
NETS = re.compile(r"^(xdac\.[a-z0-9_]+|vload|isteer|isteer_r|isteer_m) = (\S+)$", re.MULTILINE | re.IGNORECASE)
PER_LINE = 5


def operating_point(text):
    """Net and voltage of vload, the steering outputs and every net inside xdac but the bit inverters."""
    values = {}
    for name, value in NETS.findall(text):
        name = name.lower()
        if LEFT_OUT.match(name):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} has no number ({value})") from None
    if not {"vload", "isteer", "xdac.pd"} <= set(values):
        raise ValueError("no operating point of idac in the output")
    return values


def read_record(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: not a net and a voltage")
        values[fields[0]] = float(fields[1])
    if not values:
        raise ValueError(f"{path} holds no net")
    return values


def nodeset_lines(values):
    items = [f"v({name})={value:.3f}" for name, value in sorted(values.items())]
    rows = [" ".join(items[index:index + PER_LINE]) for index in range(0, len(items), PER_LINE)]
    return [f".nodeset {rows[0]}"] + [f"+ {row}" for row in rows[1:]]


def block(sets):
    """The .if chain of node sets, typical last as the default."""
    missing = set(CONDITIONS) - set(sets)
    if missing:
        raise ValueError(f"no node set for {', '.join(sorted(missing))}")
    lines = [BEGIN]
    keyword = ".if"
    for corner, condition in CONDITIONS.items():
        if condition is None:
            continue
        lines += [f"{keyword} ({condition})", f"* {corner}"] + nodeset_lines(sets[corner])
        keyword = ".elseif"
    lines += [".else", "* typical"] + nodeset_lines(sets["typical"]) + [".endif", END]
    return lines


def replace_block(text, lines):
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise ValueError("the deck has no node set block to replace")
    return text[:start] + "\n".join(lines) + text[stop + len(END):]


def measure():
    env = signoff_env("ddj_nodeset")
    if env["corner"] not in CODES:
        raise SystemExit(f"ddj_nodeset: no band and dac for corner {env['corner']}")
    folder = pathlib.Path(env["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    band, dac = CODES[env["corner"]]
    values = operating_point(run(folder, "idac", idac_deck(env, "idac", band, dac)))
    (folder / RECORD).write_text("".join(f"{name} {value:.6g}\n" for name, value in sorted(values.items())))
    print(f"nets = {len(values)}")


def write(runs):
    sets = {}
    for corner in CONDITIONS:
        record = runs / corner / RECORD
        if not record.is_file():
            raise SystemExit(f"ddj_nodeset: no record at {record}")
        sets[corner] = read_record(record)
    DECK.write_text(replace_block(DECK.read_text(), block(sets)))
    print(f"ddj_nodeset: node sets of {', '.join(CONDITIONS)} written to {DECK.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", type=pathlib.Path, metavar="RUNS",
                        help="folder of the corners' runs, whose node sets go into gvco_ddj's deck")
    arguments = parser.parse_args()
    if arguments.write:
        write(arguments.write)
    else:
        measure()


if __name__ == "__main__":
    sys.exit(main())
