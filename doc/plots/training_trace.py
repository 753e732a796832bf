import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "build" / "logic" / "training_trace.csv"


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT
    rows = read(path)
    replica = [row for row in rows if row["kind"] == "replica"]
    main_ring = [row for row in rows if row["kind"] == "main"]
    ctle = [row for row in rows if row["kind"] == "ctle"]
    final = int(rows[-1]["ctle_code"])

    figure, (counts, codes) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100,
                                           gridspec_kw={"height_ratios": [2, 1]})
    time = [float(row["time_us"]) for row in replica]
    counts.plot(time, [int(row["count_error"]) for row in replica], "o-", color="tab:blue", markersize=3,
                label="replica count - 4096")
    counts.plot([float(row["time_us"]) for row in main_ring], [int(row["count_error"]) for row in main_ring],
                "s-", color="tab:green", markersize=3, label="wclk count - 8192 (idle)")
    counts.set_yscale("symlog", linthresh=10)
    counts.set_ylabel("count error")
    counts.set_xlabel("time (us)")
    counts.grid(True, linewidth=0.4)
    dac = counts.twinx()
    dac.step(time, [int(row["dac"]) for row in replica], where="post", color="tab:red", linewidth=1,
             label="dac code")
    trim_time = [float(row["time_us"]) for row in replica + main_ring]
    trim_order = sorted(range(len(trim_time)), key=trim_time.__getitem__)
    trims = [int(row["trim"]) for row in replica + main_ring]
    dac.step([trim_time[index] for index in trim_order], [trims[index] for index in trim_order], where="post",
             color="tab:purple", linewidth=1, linestyle="--", label="main trim code")
    dac.set_ylabel("dac and trim code", color="tab:red")
    dac.set_ylim(0, 63)
    lines = counts.get_legend_handles_labels()[0] + dac.get_legend_handles_labels()[0]
    labels = counts.get_legend_handles_labels()[1] + dac.get_legend_handles_labels()[1]
    counts.legend(lines, labels, fontsize=7, loc="upper right")

    errors = {int(row["ctle_code"]): int(row["errors"]) for row in ctle}
    clean = [code for code in sorted(errors) if errors[code] == 0]
    failed = [code for code in sorted(errors) if errors[code] > 0]
    codes.plot(clean, [0] * len(clean), "o", color="tab:green", label="no error")
    codes.plot(failed, [errors[code] for code in failed], "x", color="tab:red", markersize=8,
               label="left at its first errors")
    codes.axvline(final, color="tab:orange", linewidth=1.5, label=f"chosen, code {final}")
    codes.set_xlabel("ctle code")
    codes.set_ylabel("errors")
    codes.set_xticks(range(8))
    codes.set_xlim(-0.5, 7.5)
    codes.set_ylim(-0.5, max([1] + list(errors.values())) * 1.3)
    codes.grid(True, linewidth=0.4)
    codes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "training_trace.png")


if __name__ == "__main__":
    main()
