import argparse
import sys

import numpy as np

from rotsar import offset_stats


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plotting
    return plotting


def spectrum(codes, cycles, path, title):
    """Power spectrum of a coherent record in dB below the signal bin."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(len(codes) + 1) // 2] *= 2
    relative = 10 * np.log10(np.maximum(power / power[cycles], 1e-16))
    frequency = np.arange(len(power)) / len(codes)
    plotting = pyplot()
    figure, axes = plotting.subplots(figsize=(7, 3.5))
    axes.plot(frequency[1:], relative[1:], linewidth=0.5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-140, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plotting.close(figure)


def linearity(result, path, title):
    plotting = pyplot()
    figure, (upper, lower) = plotting.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.plot(result.codes, result.dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(result.codes, result.inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(title, fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plotting.close(figure)


def offsets(before, after, path, title):
    """Histograms of the offsets before trim and the residuals after calibration of one set of samples,
    each a file of one value in mV a line."""
    before = offset_stats.read_values(before)
    after = offset_stats.read_values(after)
    plotting = pyplot()
    figure, axes = plotting.subplots(figsize=(7, 3.5))
    edges = np.arange(-6, 6.01, 0.25)
    axes.hist(before, bins=edges, alpha=0.6, label=f"before trim ({len(before)} samples)")
    axes.hist(after, bins=edges, alpha=0.8, label=f"residual magnitude after calibration ({len(after)} samples)")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plotting.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.plots")
    parser.add_argument("before", help="offsets before trim, one value in mV a line")
    parser.add_argument("after", help="residual offsets after calibration, one value in mV a line")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        offsets(arguments.before, arguments.after, arguments.out, arguments.title)
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
