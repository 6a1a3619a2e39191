import argparse
import sys
from pathlib import Path

from rotsar import linearity, model_bench, plots, sndr

SPECTRUM_POINTS = 16384
SPECTRUM_CYCLES = 4093
HISTOGRAM_POINTS = 65536
HISTOGRAM_CYCLES = 16381
HISTOGRAM_OVERDRIVE = 1.02   # of full scale, so both end codes collect the overrange


def read_parameters(folder):
    values = {}
    for number, line in enumerate((Path(folder) / "model_parameters.txt").read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise model_bench.ModelError(f"model_parameters.txt:{number}: {line!r}")
        values[words[0]] = float(words[1])
    return values


def records(folder, plot_prefix=None, title=""):
    """Long spectrum and code-density linearity of the model with one corner's parameters."""
    folder = Path(folder)
    values = read_parameters(folder)
    model_bench.compile_model(folder)
    scale = model_bench.full_scale(values)

    amplitude = scale * 10 ** (-model_bench.SINE_BACKOFF_DB / 20)
    model_bench.run_model(folder, "+mode=sine", "+out=long_sine.txt", f"+amplitude={amplitude:.9g}",
                          f"+cycles={SPECTRUM_CYCLES}", f"+points={SPECTRUM_POINTS}")
    codes = sndr.read_codes(folder / "long_sine.txt")
    spectrum = sndr.measure(codes, SPECTRUM_CYCLES)

    model_bench.run_model(folder, "+mode=sine", "+out=histogram.txt",
                          f"+amplitude={scale * HISTOGRAM_OVERDRIVE:.9g}", f"+cycles={HISTOGRAM_CYCLES}",
                          f"+points={HISTOGRAM_POINTS}")
    density = linearity.dnl_inl(sndr.read_codes(folder / "histogram.txt"), input="sine")

    if plot_prefix:
        plots.spectrum(codes, SPECTRUM_CYCLES, f"{plot_prefix}_spectrum.png",
                       f"{title}: {SPECTRUM_POINTS} points at -1 dBFS, SNDR {spectrum.sndr_db:.1f} dB")
        plots.linearity(density, f"{plot_prefix}_linearity.png",
                        f"{title}: code density of {HISTOGRAM_POINTS} points")
    return spectrum, density


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.model_records")
    parser.add_argument("folder", help="a model bench's run folder, holding model_parameters.txt")
    parser.add_argument("--plot", help="prefix of the PNG files")
    parser.add_argument("--title", default="model")
    arguments = parser.parse_args(argv)
    try:
        spectrum, density = records(arguments.folder, arguments.plot, arguments.title)
    except (model_bench.ModelError, ValueError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print(f"spectrum_points = {SPECTRUM_POINTS}")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.3f}")
    print(f"enob_bits = {spectrum.enob_bits:.3f}")
    print(f"histogram_points = {HISTOGRAM_POINTS}")
    print(f"dnl_max_lsb = {density.dnl_max:.4f}")
    print(f"dnl_min_lsb = {density.dnl_min:.4f}")
    print(f"inl_max_lsb = {density.inl_max:.4f}")
    print(f"inl_min_lsb = {density.inl_min:.4f}")
    print(f"missing_codes = {len(density.missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
