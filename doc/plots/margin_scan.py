import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pathgate.model import Model  # noqa: E402
from pathgate.model_params import D_TRIM_CODES, nearest_codes, read_parameters  # noqa: E402

CORNERS = ("typical", "slow", "fast", "cold")
# the folders that `signoff sim signoff/pathgate.toml model|lane --corner C` leaves
MODEL_RUN = ROOT / "build" / "signoff" / "pathgate.sim.model" / "spec" / "model"
LANE_RUN = ROOT / "build" / "signoff" / "pathgate.sim.lane" / "spec" / "lane"
LANE_FIGURES = ("early_margin_ui", "late_margin_ui")
# the lane runs at the logic's d trim, which resets to 0
LANE_CODE = 0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The named figures from a file of "name = value" lines, or None when the file has none of them.

    A file that gives only some of them, or a value that is not a finite number, raises ValueError.
    """
    found = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} = {match[2]} is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise ValueError(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    if not found:
        return None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} missing")
    return found


def lane_margins(folder):
    """The lane's margins from the newest log in its run folder that prints them, else None."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return None
    for path in sorted(folder.glob("*.log"), key=lambda path: path.stat().st_mtime, reverse=True):
        found = read_figures(path, LANE_FIGURES)
        if found:
            return found
    return None


def scan(params, folder, channel="long", ctle=3):
    """Model margins (UI) and errors at every d trim code, at the model's own codes nearest 8 GHz."""
    codes = nearest_codes(read_parameters(params)) | {"ctle": ctle}
    model = Model(params, folder, channel, codes, jobs=1)
    rows = []
    for code in D_TRIM_CODES:
        model.codes["dtrim"] = code
        figures = model.lane_figures()
        rows.append((code, figures["margin_early_ui"], figures["margin_late_ui"], figures["errors"]))
    return codes, rows


def draw(results, path):
    figure, grid = plt.subplots(2, 2, figsize=(6.4, 4.4), dpi=100, sharex=True, sharey=True)
    for axes, corner in zip(grid.flat, CORNERS):
        axes.set_title(corner, fontsize=8)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
        result = results.get(corner)
        if result is None or result["rows"] is None:
            axes.text(0.5, 0.5, "no model parameters\nat this corner", ha="center", va="center", fontsize=7,
                      transform=axes.transAxes)
            continue
        codes = [row[0] for row in result["rows"]]
        axes.plot(codes, [row[1] for row in result["rows"]], color="tab:blue", linewidth=1, label="early")
        axes.plot(codes, [row[2] for row in result["rows"]], color="tab:orange", linewidth=1, label="late")
        failing = [row for row in result["rows"] if row[3] > 0]
        if failing:
            axes.plot([row[0] for row in failing], [min(row[1], row[2]) for row in failing], "x", color="tab:red",
                      markersize=4, label="errors")
        lane = result["lane"]
        if lane:
            axes.plot([LANE_CODE], [lane["early_margin_ui"]], "o", color="tab:blue", markersize=4,
                      markerfacecolor="none", label="lane early")
            axes.plot([LANE_CODE], [lane["late_margin_ui"]], "o", color="tab:orange", markersize=4,
                      markerfacecolor="none", label="lane late")
        else:
            axes.text(0.03, 0.05, "no lane figures", fontsize=7, transform=axes.transAxes)
        axes.axhline(0, color="black", linewidth=0.6)
    for axes in grid[1]:
        axes.set_xlabel("d trim code", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("margin (UI)", fontsize=8)
    handles, labels = {}, []
    for axes in grid.flat:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    figure.legend(list(handles.values()), list(handles), loc="lower center", ncol=len(handles), fontsize=7,
                  frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="model margins against the d trim code at each corner")
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FILE",
                        help="model parameters of a corner (default: the model bench's run folder)")
    parser.add_argument("--lane", action="append", default=[], metavar="CORNER=FILE",
                        help="a file with the lane's printed figures (default: the lane bench's run folder)")
    parser.add_argument("--ctle", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "margin_scan.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "margin_scan"))
    arguments = parser.parse_args()
    given = {}
    for kind, pairs in (("params", arguments.params), ("lane", arguments.lane)):
        for pair in pairs:
            corner, _, path = pair.partition("=")
            if corner not in CORNERS or not path:
                parser.error(f"--{kind} {pair}: give CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
            given[kind, corner] = pathlib.Path(path)

    results = {}
    for corner in CORNERS:
        params = given.get(("params", corner), MODEL_RUN / corner / "model_params.txt")
        lane_file = given.get(("lane", corner))
        lane = read_figures(lane_file, LANE_FIGURES) if lane_file else lane_margins(LANE_RUN / corner)
        if lane_file and lane is None:
            raise SystemExit(f"margin_scan: {lane_file} gives no lane margins")
        if not params.is_file():
            if ("params", corner) in given:
                raise SystemExit(f"margin_scan: {params} does not exist")
            print(f"margin_scan: {corner}: no model parameters ({params}), so the corner is left empty")
            results[corner] = {"rows": None, "lane": lane}
            continue
        codes, rows = scan(params, pathlib.Path(arguments.work) / corner, ctle=arguments.ctle)
        results[corner] = {"rows": rows, "lane": lane}
        print(f"margin_scan: {corner}: {params}, band {codes['band']}, dac {codes['dac']}, trim {codes['trim']},"
              f" ctle {codes['ctle']}")
        for code, early, late, errors in rows:
            print(f"margin_scan: {corner} code {code:3d} early {early:.3f} late {late:.3f} UI, errors {errors}")
        print(f"margin_scan: {corner}: lane " + (f"early {lane['early_margin_ui']:.3f} late "
                                                  f"{lane['late_margin_ui']:.3f} UI at code {LANE_CODE}"
                                                  if lane else "figures not found"))
    if all(result["rows"] is None for result in results.values()):
        raise SystemExit("margin_scan: no corner has model parameters")
    draw(results, arguments.out)


if __name__ == "__main__":
    main()
