import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pathgate.model import LONGEST_RUN, Q_BER, RJ_PS, UI, add_code_options, liang_bound, prepared  # noqa: E402

FREQUENCIES_MHZ = [10, 20, 40, 80, 160, 400, 700, 1000]
# the model must lie within this share of Eq. (6) with its own numerator
BAND = (0.85, 1.0)


def sweep(model, frequencies_mhz):
    """Rows of frequency, model tolerance, bound and their ratio, and the numerator of the bound.

    The numerator of Eq. (6) is the model's own late-side room: its worst late margin without sinusoidal
    jitter, which holds U and the drift of its frequency error over the longest run, less Q_BER x RJ_PS.
    """
    rows = []
    numerator = None
    for megahertz in frequencies_mhz:
        value, early, late = model.jitter_tolerance(megahertz * 1e6)
        numerator = (late - Q_BER * RJ_PS * 1e-12) / UI
        bound = liang_bound(megahertz * 1e6, numerator)
        rows.append((megahertz, value, bound, value / bound, early / UI, late / UI))
    return rows, numerator


def uncertainty(numerator, d, error_pct):
    """U of Eq. (6) for the model: the late side (1 - d) less its worst margin and the drift over the longest run."""
    return 1 - d - (numerator + Q_BER * RJ_PS * 1e-12 / UI) - LONGEST_RUN * abs(error_pct) / 100


def table(rows, numerator, main_error_pct, d):
    lines = [f"# model jitter tolerance against Liang et al., Eq. (6) with k = {LONGEST_RUN}, numerator"
             f" {numerator:.4f} UI, d {d:.4f} UI, U {uncertainty(numerator, d, main_error_pct):.4f} UI, main ring"
             f" error {main_error_pct:+.4f} %, BER 1e-12 estimate with {RJ_PS} ps rms random jitter",
             f"# band held: {BAND[0]} to {BAND[1]} of the bound",
             "frequency_mhz  model_uipp  bound_uipp  ratio  early_ui  late_ui  within_band"]
    for megahertz, value, bound, ratio, early, late in rows:
        within = BAND[0] <= ratio <= BAND[1]
        lines.append(f"{megahertz:13g}  {value:10.4f}  {bound:10.4f}  {ratio:5.3f}  {early:8.4f}  {late:7.4f}  "
                     f"{'yes' if within else 'no'}")
    return "\n".join(lines) + "\n"


def plot(rows, path):
    frequencies = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.loglog(frequencies, [row[2] for row in rows], "k-", label="Liang et al., Eq. (6)")
    axes.fill_between(frequencies, [BAND[0] * row[2] for row in rows], [BAND[1] * row[2] for row in rows],
                      color="0.85", label=f"band held ({BAND[0]} to {BAND[1]})")
    axes.loglog(frequencies, [row[1] for row in rows], "o-", label="model estimate")
    axes.axhline(0.5, color="r", linestyle=":", label="specification at 160 MHz, 0.5 UIpp")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerance (UIpp)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model jitter tolerance from 10 MHz to 1 GHz against Eq. (6)")
    add_code_options(parser)
    parser.add_argument("--out", default="build/jtol", help="folder of the table and the plot")
    options = parser.parse_args(arguments)

    model = prepared(options)
    main_hz, _ = model.frequencies(model.codes["band"], model.codes["dac"], model.codes["trim"])
    d = model.lane_figures()["d_ui"]
    rows, numerator = sweep(model, FREQUENCIES_MHZ)
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    text = table(rows, numerator, 100 * (main_hz / 8e9 - 1), d)
    (out / "jtol.txt").write_text(text)
    plot(rows, out / "jtol.png")
    print(text, end="")
    outside = [row[0] for row in rows if not BAND[0] <= row[3] <= BAND[1]]
    if outside:
        print(f"jtol: outside the band at {', '.join(f'{value:g}' for value in outside)} MHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"jtol: {error}", file=sys.stderr)
        sys.exit(1)
