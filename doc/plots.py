"""Generates the datasheet's plots (doc/*.png but the layout picture) from the model sweeps and a signoff run."""
import json
import os
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "crossings")]

import measure  # noqa: E402
import post  # noqa: E402
from table import read_values  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
ENC_LIMIT = 80  # e- at 1 us and 10 pA, typical corner
GAIN_LIMIT = 120  # mV/fC
SETTLE_WINDOW = 250e-9


def figure(title):
    fig, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def curves(axes, data, key, scale, style, note=None):
    for corner, colour in CORNERS.items():
        x, y = zip(*data[corner][key])
        label = f"model, {corner}" + (f" ({note(data[corner])})" if note else "")
        axes.plot([value * scale for value in x], y, style, color=colour, label=label, markersize=3)


def save(fig, axes, path, source):
    axes.legend(fontsize=7)
    fig.text(0.01, 0.01, textwrap.fill(f"doc/plots.py: {source}", 110), fontsize=5.5, color="0.4")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def enc_plots(sweeps, run, folder, source):
    noise = Path(run) / "spec" / "noise" / "tt"
    owners = post.noise_owners(noise)

    # the noise post reads the run's temperature as signoff passes it
    temperature = re.search(r"^\.temp\s+(\S+)", (noise / "run.sp").read_text(), re.MULTILINE)
    if not temperature:
        raise SystemExit(f"plots.py: {noise / 'run.sp'} has no .temp line")
    os.environ["SIGNOFF_TEMP"] = temperature.group(1)

    fig, axes = figure("ENC against acquisition time, 10 pA leakage")
    curves(axes, sweeps, "acquisition", 1e6, "o-")
    times = [t for t, _ in sweeps["tt"]["acquisition"]]
    axes.plot([t * 1e6 for t in times], [post.noise(noise, owners, t_acq=t)["enc_e"] for t in times], "ks",
              markersize=4, label="noise bench, tt, extraction")
    axes.axhline(ENC_LIMIT, color="0.3", linestyle="--", linewidth=0.8, label="limit at tt, 1 us")
    axes.set_xscale("log")
    axes.set_xticks([0.25, 0.5, 1, 2, 4], ["0.25", "0.5", "1", "2", "4"])
    axes.minorticks_off()
    axes.set_xlabel("acquisition time (us)")
    axes.set_ylabel("ENC (e- rms)")
    save(fig, axes, folder / "enc_vs_acquisition.png", source)

    fig, axes = figure("ENC against leakage, 1 us acquisition")
    curves(axes, sweeps, "leakage", 1e12, "o-")
    leakages = [i for i, _ in sweeps["tt"]["leakage"]]
    axes.plot([i * 1e12 for i in leakages], [post.noise(noise, owners, i_leak=i)["enc_e"] for i in leakages], "ks",
              markersize=4, label="noise bench, tt, extraction")
    axes.set_xscale("log")
    axes.set_xlabel("leakage (pA), up to the largest usable at each corner")
    axes.set_ylabel("ENC (e- rms)")
    save(fig, axes, folder / "enc_vs_leakage.png", source)


def transfer_plot(sweeps, run, folder, source):
    steps = [f"step{index}" for index in range(7)]
    charges = [f"electrons{index}" for index in range(7)]
    values = measure.read_values(Path(run) / "spec" / "linearity" / "tt" / "run.log", steps + charges)
    electrons = [values[name] for name in charges]
    pad = [values[name] for name in steps]
    inl = measure.inl_pct(electrons, pad)

    fig, axes = figure("Held pad level against charge")
    curves(axes, sweeps, "transfer", 1e-3, "-",
           lambda result: f"INL to 3000 e- {result['nominal']['model_inl_pct']:.3f} %")
    axes.plot([n / 1000 for n in electrons], pad, "ks", markersize=4,
              label=f"linearity bench, tt, extraction (INL {inl:.2f} %)")
    axes.set_xlabel("charge (ke-)")
    axes.set_ylabel("pad (V)")
    save(fig, axes, folder / "transfer.png", source)


def gain_plot(run, folder, source):
    values = read_values(Path(run) / "spec" / "values.csv")
    model = {corner: measure.read_values(Path(run) / "spec" / "model" / corner / "command.log",
                                         ["model_gain_mv_per_fc"])["model_gain_mv_per_fc"] for corner in CORNERS}
    transistors = {}
    for corner in CORNERS:
        text, _ = values.get(("gain", corner), (None, None))
        if text is None:
            raise SystemExit(f"plots.py: no gain row at {corner} in {run}")
        transistors[corner] = float(text)

    fig, axes = figure("Charge gain at the pad, 600 e-")
    positions = range(len(CORNERS))
    axes.bar([x - 0.18 for x in positions], [transistors[c] for c in CORNERS], 0.36, color="0.5",
             label="gain bench, extraction")
    axes.bar([x + 0.18 for x in positions], [model[c] for c in CORNERS], 0.36, color="tab:blue", label="model")
    axes.axhline(GAIN_LIMIT, color="0.2", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xticks(list(positions), [f"{c}" for c in CORNERS])
    axes.set_ylabel("gain (mV/fC)")
    save(fig, axes, folder / "gain_corners.png", source)


def settling_plot(run, folder, source):
    channel = Path(run) / "spec" / "channel" / "tt"
    waveform = measure.read_columns(channel / "pad.txt")
    edges = measure.read_values(channel / "run.log", [f"edge2_{column}" for column in range(4)])
    if "v(pad)" not in waveform:
        raise SystemExit(f"plots.py: {channel / 'pad.txt'} has no v(pad)")
    start = min(edges.values()) - 200e-9
    end = max(edges.values()) + 600e-9
    inside = (waveform["time"] >= start) & (waveform["time"] <= end)

    fig, axes = figure("Pad after each column switch, hit frame, tt")
    axes.plot(waveform["time"][inside] * 1e6, waveform["v(pad)"][inside], color="tab:blue",
              label="channel bench, extraction")
    for index, (name, edge) in enumerate(sorted(edges.items(), key=lambda item: item[1])):
        axes.axvline(edge * 1e6, color="0.5", linewidth=0.6, label="column switch" if index == 0 else None)
        axes.axvline((edge + SETTLE_WINDOW) * 1e6, color="tab:red", linestyle=":", linewidth=0.8,
                     label="250 ns later" if index == 0 else None)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("pad (V)")
    save(fig, axes, folder / "pad_settling.png", source)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plots.py SWEEPS.json RUN_FOLDER OUT_FOLDER 'RUN DESCRIPTION'")
    sweeps_path, run, out, description = sys.argv[1:]
    sweeps = json.loads(Path(sweeps_path).read_text())
    missing = [corner for corner in CORNERS if corner not in sweeps]
    if missing:
        raise SystemExit(f"plots.py: no sweep at {', '.join(missing)}")
    folder = Path(out)
    model_source = f"model from {sweeps['run']}; transistors from {description}"
    enc_plots(sweeps, run, folder, model_source)
    transfer_plot(sweeps, run, folder, model_source)
    gain_plot(run, folder, description)
    settling_plot(run, folder, description)


if __name__ == "__main__":
    main()
