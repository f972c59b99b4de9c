#!/usr/bin/env python3
"""The filter's response at each corner, transistors against the model, from the model bench's run."""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

from model import qbpf  # noqa: E402

RUN = ROOT / "build" / "signoff" / "qbpf.sim.model" / "spec" / "model"
OUT = ROOT / "docs" / "plots" / "response.png"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
COMMAND = "signoff sim signoff/qbpf.toml model"
SPAN = (2.2e9, 2.7e9)
# the two lie close, so the model is drawn thin over a broad, pale transistor line
TRANSISTORS = {"lw": 3.0, "alpha": 0.4}
MODEL = {"lw": 1.0, "ls": (0, (4, 2))}


class PlotError(Exception):
    pass


def model_bench():
    """benches/model.py, which reads the run's outputs as the bench itself did."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def temperature(folder):
    header = folder / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header}: no such file")
    found = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M)
    if not found:
        raise PlotError(f"{header}: no .temp line")
    return float(found[1])


def corner(bench, folder):
    """Frequency, the transistors' response and the model's, and the trim codes, at one corner."""
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    f, (h, _) = bench.read_table(folder / "filter_ac.txt", 2, True)
    fc, qc = bench.read_facts(folder / "filter_facts.txt", ["fc_code", "qc_code"])
    blocks = bench.blocks_at(folder, temperature(folder), bench.wire_loads()["tank"])
    bench.same_grid(blocks.frequency, f, "the filter's response")
    return f, h, qbpf.response(blocks), int(round(fc)), int(round(qc))


def largest_difference_db(tran, model):
    """The largest gap in dB between the model's response and the transistors', either sign."""
    tran, model = np.asarray(tran), np.asarray(model)
    if tran.shape != model.shape or not tran.size:
        raise PlotError("the model's response and the transistors' differ in length or are empty")
    if not np.all(np.isfinite(tran)) or not np.all(np.isfinite(model)) or np.any(tran == 0) or np.any(model == 0):
        raise PlotError("a response holds a zero or a value that is not finite")
    return float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(tran)))))


def plot(bench, run, out):
    """Draw the plot; returns the largest model-against-transistor gap over the span, in dB."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    worst = 0.0
    for name in CORNERS:
        folder = run / f"{name}_vdd_1.2"
        f, tran, model, fc, qc = corner(bench, folder)
        if f[0] > SPAN[0] or f[-1] < SPAN[1]:
            raise PlotError(f"{folder}: the grid runs from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, "
                            f"not over {SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz")
        inside = (f >= SPAN[0]) & (f <= SPAN[1])
        f, tran, model = f[inside] / 1e9, tran[inside], model[inside]
        worst = max(worst, largest_difference_db(tran, model))
        colour = COLOURS[name]
        axes.plot(f, 20 * np.log10(np.abs(tran)), color=colour, **TRANSISTORS, label=f"{name}, fc {fc}, qc {qc}")
        axes.plot(f, 20 * np.log10(np.abs(model)), color=colour, **MODEL)

    corners = axes.legend(fontsize=7.5, loc="upper left", frameon=False, title="corner, codes", title_fontsize=7.5)
    axes.add_artist(corners)
    axes.legend([Line2D([], [], color="grey", **TRANSISTORS), Line2D([], [], color="grey", **MODEL)],
                ["transistors, core extracted", "model"], fontsize=7.5, loc="upper right", frameon=False)

    axes.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axes.axvline(2.442, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain, inp-inn to outp-outn (dB)")
    axes.set_title("qbpf response at the trim codes, 1.2 V", fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.5)
    figure.text(0.99, 0.01, COMMAND, ha="right", va="bottom", fontsize=6.5, color="grey")
    figure.text(0.01, 0.01, f"model within {worst:.3f} dB of the transistors, {SPAN[0] / 1e9:g} to "
                f"{SPAN[1] / 1e9:g} GHz, every corner", ha="left", va="bottom", fontsize=6.5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    Image.open(out).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="the model bench's corner folders")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    bench = model_bench()
    try:
        worst = plot(bench, args.run, args.out)
    except (PlotError, bench.BenchError, qbpf.ModelError, ValueError, OSError) as error:
        print(f"plot_response: {error}\n  the plot needs a complete run of `{COMMAND}`", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: the model within {worst:.3f} dB of the transistors, "
          f"{SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz, every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
