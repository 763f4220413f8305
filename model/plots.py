import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
ENC_LIMIT = 80  # e- at 1 us and 10 pA, typical corner


def figure(title):
    fig, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def curves(axes, data, key, scale, style):
    for corner, colour in CORNERS.items():
        x, y = zip(*data[corner][key])
        axes.plot([value * scale for value in x], y, style, color=colour, label=corner, markersize=3)


def save(fig, axes, path, run):
    axes.legend(fontsize=8)
    fig.text(0.01, 0.01, f"model, {run}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SWEEPS.json FOLDER")
    data = json.loads(Path(sys.argv[1]).read_text())
    folder = Path(sys.argv[2])
    run = data["run"]
    missing = [corner for corner in CORNERS if corner not in data]
    if missing:
        sys.exit(f"plots.py: no sweep at {', '.join(missing)}")

    # ENC AGAINST ACQUISITION TIME
    fig, axes = figure("ENC against acquisition time, 10 pA leakage")
    curves(axes, data, "acquisition", 1e6, "o-")
    axes.axhline(ENC_LIMIT, color="0.3", linestyle="--", linewidth=0.8, label="limit at tt, 1 us")
    axes.set_xscale("log")
    axes.set_xlabel("acquisition time (us)")
    axes.set_ylabel("ENC (e- rms)")
    save(fig, axes, folder / "enc_vs_acquisition.png", run)

    # ENC AGAINST LEAKAGE
    fig, axes = figure("ENC against leakage, 1 us acquisition")
    curves(axes, data, "leakage", 1e12, "o-")
    axes.set_xscale("log")
    axes.set_xlabel("leakage (pA), up to the largest usable at each corner")
    axes.set_ylabel("ENC (e- rms)")
    save(fig, axes, folder / "enc_vs_leakage.png", run)

    # TRANSFER CURVE
    fig, axes = figure("Held pad level against charge")
    curves(axes, data, "transfer", 1e-3, "-")
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("pad (V)")
    save(fig, axes, folder / "transfer.png", run)


if __name__ == "__main__":
    main()
