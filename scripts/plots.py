#!/usr/bin/env python3
"""Datasheet plots from the real-number model."""
import argparse
import pathlib
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_bench  # noqa: E402
from decks import committed_code  # noqa: E402
from tables import MeasureError  # noqa: E402

HITS_PER_CODE = 256
SIZE = (6.4, 3.6)


def figure(path, caption):
    """Save the current figure with its caption as a footer."""
    plt.figtext(0.01, 0.01, caption, fontsize=6, color="0.35")
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    plt.savefig(path, dpi=110)
    plt.close()
    print(f"plots: wrote {path}", flush=True)


def linearity(params, code, folder, out, caption):
    """DNL and INL over full scale from a code-density ramp."""
    vref = params["vref"]
    lsb = 2 * vref / 1024
    points = HITS_PER_CODE * 1024
    hits = model.histogram(params, code, -vref - lsb, vref + lsb, points, 1, folder / "ramp")
    dnl, inl = model.dnl_inl(hits, 1, 1022)
    codes = numpy.arange(1, 1023)
    fig, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].plot(codes, dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Linearity at trim code {code:06b}: |DNL| {max(map(abs, dnl)):.3f}, "
                      f"|INL| {max(map(abs, inl)):.3f} LSB", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure(out, caption)


def spectrum(params, code, folder, out, caption):
    """Output spectrum of the model bench's coherent sine, with its SNDR."""
    codes = model.convert(params, code, model_bench.sine(params["vref"]), 1, folder / "sine")
    sndr = model_bench.sndr_db(codes, model_bench.SINE_CYCLES)
    values = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    points = len(values)
    decibels = 10 * numpy.log10(numpy.maximum(power / power[model_bench.SINE_CYCLES], 1e-20))
    plt.figure(figsize=SIZE)
    plt.plot(numpy.arange(len(power)) / points * 100, decibels, linewidth=0.6)
    plt.ylim(-130, 5)
    plt.xlabel("frequency (kHz) at 100 kS/s")
    plt.ylabel("dBc")
    plt.title(f"Spectrum of a {model_bench.SINE_DBFS} dBFS sine, {points} points: SNDR {sndr:.1f} dB",
              fontsize=9)
    plt.grid(alpha=0.3)
    figure(out, caption)


def first_cycle(params, code, folder, out, caption):
    """First-cycle residue against the input."""
    vref = params["vref"]
    rows = model.transfer(params, code, -vref, vref, 2001, folder / "transfer")
    x = numpy.array([row[0] for row in rows])
    residue = numpy.array([row[2] for row in rows])
    plt.figure(figsize=SIZE)
    plt.plot(x, residue, linewidth=0.9)
    for level in (params["threshold_bottom"], params["threshold_top"]):
        plt.axvline(level, color="0.5", linestyle="--", linewidth=0.6)
    plt.axhline(vref, color="0.7", linewidth=0.5)
    plt.axhline(-vref, color="0.7", linewidth=0.5)
    plt.xlabel("input x (V)")
    plt.ylabel("residue r(1) (V)")
    plt.title("First-cycle transfer, thresholds dashed", fontsize=9)
    plt.grid(alpha=0.3)
    figure(out, caption)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file written by the model bench")
    parser.add_argument("--source", required=True, help="the run that wrote the parameters, for the captions")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        params = model.read_params(args.params)
        code = committed_code()
        out = pathlib.Path(args.out)
        caption = f"Model with the parameters of {args.source}. Made by make plots."
        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            linearity(params, code, folder, out / "linearity.png", caption)
            spectrum(params, code, folder, out / "spectrum.png", caption)
            first_cycle(params, code, folder, out / "first_cycle.png", caption)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
