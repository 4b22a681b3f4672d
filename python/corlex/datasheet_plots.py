"""Datasheet plots from the outputs of a whole sign-off run of signoff/corlex.toml."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from corlex import model_figures  # noqa: E402
from corlex.figures import read_bench  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"tt": "k", "slow_cold": "tab:blue", "slow_hot": "tab:orange", "fast_hot": "tab:red"}
FOOTER = "python/corlex/datasheet_plots.py, from the sign-off run of signoff/corlex.toml"
SEVEN_INPUTS = [("2n", 2e-9), ("6n3", 6.3e-9), ("20n", 20e-9), ("63n", 63e-9), ("200n", 200e-9),
                ("632n", 632e-9), ("2u", 2e-6)]


def ramp(spec, corner):
    with open(os.path.join(spec, "model", corner, "ramp_codes.txt")) as handle:
        return model_figures.read_results(handle.read(), 1024)


def finish(figure, path):
    figure.text(0.99, 0.005, FOOTER, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=80)
    plt.close(figure)


def transfer(spec, path, seven=None):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        currents, codes = ramp(spec, corner)
        axis.step(currents, codes, where="post", color=COLOURS[corner], lw=0.8,
                  label=f"{corner}, model")
        converter = read_bench(spec, "converter", corner)
        axis.plot([2e-9, 63e-9, 2e-6],
                  [converter["code_2n"], converter["code_63n"], converter["code_2u"]], "o",
                  color=COLOURS[corner], ms=5, mfc="none")
    axis.plot([], [], "o", color="0.3", mfc="none", label="converter bench, transistors")

    # The transfer run covers tt, slow_cold and fast_hot only.
    if seven is not None:
        for corner in ("tt", "slow_cold", "fast_hot"):
            codes = read_bench(seven, "transfer", corner)
            axis.plot([current for _, current in SEVEN_INPUTS],
                      [codes[f"code_{name}"] for name, _ in SEVEN_INPUTS], "x",
                      color=COLOURS[corner], ms=5)
        axis.plot([], [], "x", color="0.3", label="make transfer, transistors")
    axis.set_xscale("log")
    axis.set_xlabel("Iin (A)")
    axis.set_ylabel("code")
    axis.set_ylim(0, 255)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, path)


def linearity(spec, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        currents, codes = ramp(spec, corner)
        inner, dnl, inl = model_figures.linearity_curves(currents, codes)
        top.plot(inner, dnl, color=COLOURS[corner], lw=0.7, label=corner)
        bottom.plot(inner, inl, color=COLOURS[corner], lw=0.9, label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    top.legend(fontsize=7, ncol=4)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, path)


def timing(spec, path):
    # cmp is unknown while the comparator stores its level; it is drawn at mid-height there.
    with open(os.path.join(spec, "model", "tt", "seven_trace.txt")) as handle:
        rows = [[0.5 if word in ("x", "z") else float(word) for word in line.split()]
                for line in handle if not line.startswith("#")]
    trace = np.array(rows)
    time_us = (trace[:, 0] - trace[0, 0]) * 1e-3
    names = ["window", "valid", "sel_in", "int_gm", "deint", "rst", "caz", "pre", "cmp"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    upper.plot(time_us, 1e3 * trace[:, 10], color="k", lw=0.9)
    upper.set_ylabel("vout - vsum (mV)")
    upper.grid(True, lw=0.3)
    for row, name in enumerate(names):
        level = trace[:, 1 + row]
        lower.step(time_us, 1.5 * (len(names) - 1 - row) + 0.8 * level, where="post", lw=0.8)
    lower.set_yticks([1.5 * (len(names) - 1 - row) + 0.4 for row in range(len(names))])
    lower.set_yticklabels(names, fontsize=7)
    lower.set_xlabel("time from the fall of window (us), 2 uA at tt")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a whole sign-off run")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--transfer", help="the spec folder of a `make transfer` run")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    transfer(args.spec, os.path.join(args.out, "transfer.png"), args.transfer)
    linearity(args.spec, os.path.join(args.out, "linearity.png"))
    timing(args.spec, os.path.join(args.out, "timing.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
