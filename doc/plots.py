#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet plots from bench output files
# ==============================================================================
"""Writes doc/step.png, doc/whole.png and doc/spectrum.png from the output
files of a step, a whole and a model run (signoff sim ... leaves them in each
run folder).

    python3 doc/plots.py --step RUN/step_out.txt --whole RUN/whole_out.txt
    python3 doc/plots.py --model RUN/model
"""

import argparse
import json
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from caldac import measure, model_bench, spectrum, stream

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB = 2e-3 / 31


def step_plot(data_path, meta_path, out, label):
    data = measure.read_wrdata(data_path, ["i_outp", "i_outn"])
    meta = json.loads(pathlib.Path(meta_path).read_text())
    time = data["time"]
    differential = (data["i_outp"] - data["i_outn"]) / LSB
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, step in zip(axes, meta["steps"]):
        edge = step["time"]
        window = (time > edge - 0.5e-9) & (time < edge + 3e-9)
        final = differential[(time > step["until"] - 0.5e-9) & (time < step["until"])].mean()
        axis.plot((time[window] - edge) * 1e9, differential[window], lw=1)
        axis.axhspan(final - 0.5, final + 0.5, color="0.85")
        axis.axvline(1.5, color="k", lw=0.6, ls="--")
        axis.set_xlabel("time after CLK edge (ns)")
        axis.grid(lw=0.3)
    axes[0].set_ylabel("IOUTP - IOUTN (LSB)")
    figure.suptitle(f"Full-scale step, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def whole_plot(data_path, meta_path, out, label):
    data = measure.read_wrdata(data_path, ["i_outp", "i_outn"])
    meta = json.loads(pathlib.Path(meta_path).read_text())
    time = data["time"]
    differential = (data["i_outp"] - data["i_outn"]) * 1e3
    samples = np.array(meta["sample_times"])
    codes = np.array(meta["codes"])
    judged = slice(meta["first_judged"], meta["first_judged"] + meta["judged"])
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(time * 1e9, differential, lw=0.7, label="transistors")
    axis.plot(samples[judged] * 1e9, (2 * codes[judged] - 31) / 31, ".", ms=3, label="code x 1 mA / 31")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("IOUTP - IOUTN (mA)")
    axis.set_title(f"Whole DAC on a 100-sample stream, {label}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectrum_plot(folder, out, label):
    figure, axis = plt.subplots(figsize=(8, 3))
    for name, title in (("pre_record.txt", "trims at mid code"),
                        ("post_record.txt", "after calibration")):
        levels = spectrum.record_levels(spectrum.read_record(folder / name))
        levels = levels[model_bench.WARMUP:]
        figures = spectrum.sfdr(levels)
        freq, dbfs = stream.spectrum(levels)
        band = freq <= 2 * stream.BANDWIDTH
        axis.plot(freq[band] / 1e6, dbfs[band], lw=0.6,
                  label=f"{title}, SFDR {figures['sfdr_dbc']:.1f} dBc")
    axis.axvline(stream.BANDWIDTH / 1e6, color="k", lw=0.6, ls="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_ylim(-160, 5)
    axis.set_title(f"Model output, 6.1 MHz at -1 dBFS, 16,000 samples, Hann, {label}",
                   fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--step")
    parser.add_argument("--whole")
    parser.add_argument("--model", help="the model folder of a model run")
    parser.add_argument("--label", default="tt_1v80_27c, schematic")
    args = parser.parse_args()
    if args.step:
        step_plot(args.step, ROOT / "build/stimulus/step.json", ROOT / "doc/step.png", args.label)
    if args.whole:
        whole_plot(args.whole, ROOT / "build/stimulus/whole.json", ROOT / "doc/whole.png", args.label)
    if args.model:
        spectrum_plot(pathlib.Path(args.model), ROOT / "doc/spectrum.png", args.label)


if __name__ == "__main__":
    main()
