import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.channel import ac_analysis  # noqa: E402


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as folder:
        for channel, colour in (("short", "tab:blue"), ("long", "tab:red")):
            ac = ac_analysis(channel, pathlib.Path(folder), step=50e6, stop=20e9)
            freq = ac["freq"][1:] / 1e9
            axes.plot(freq, 20 * np.log10(np.abs(ac["s21"][1:])), color=colour, label=f"{channel}, SDD21")
            axes.plot(freq, 20 * np.log10(np.abs(ac["fext_a"][1:])), color=colour, linestyle="--",
                      label=f"{channel}, far-end coupling")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-50, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "channel_loss.png")


if __name__ == "__main__":
    main()
