import os
import re
import sys
from pathlib import Path

from rotsar import calibration_bench, conversion, model_bench, spice, threshold

ROOT = Path(__file__).resolve().parents[1]
LOGIC_INCLUDE = ".include $ROOT/benches/rotsar_logic.inc"


def deck():
    """benches/conversion.sp as a command runs it: the engine linked into the run folder."""
    body = model_bench.deck_body("conversion.sp")
    if LOGIC_INCLUDE not in body:
        raise model_bench.ModelError(f"benches/conversion.sp no longer holds '{LOGIC_INCLUDE}'")
    body = body.replace(LOGIC_INCLUDE, calibration_bench.logic_include())
    return body.replace("$ROOT", str(ROOT))


def model_codes(folder, levels):
    """Codes of the noiseless model at each level, in order."""
    (Path(folder) / "levels.txt").write_text("".join(f"{level:.9f}\n" for level in levels))
    model_bench.run_model(folder, "+mode=levels", "+out=model_codes.txt", "+levels=levels.txt", "+noiseless")
    rows = []
    for number, line in enumerate((Path(folder) / "model_codes.txt").read_text().splitlines(), start=1):
        found = re.fullmatch(r"\s*(\S+)\s+(\d+)\s*", line)
        if not found:
            raise model_bench.ModelError(f"model_codes.txt:{number}: {line!r} is not a level and a code")
        rows.append((float(found.group(1)), int(found.group(2))))
    if len(rows) != len(levels):
        raise model_bench.ModelError(f"the model converted {len(rows)} of {len(levels)} levels")
    for (level, _), expected in zip(rows, levels):
        if abs(level - expected) > 1e-6:
            raise model_bench.ModelError(f"the model converted {level} V in place of {expected} V")
    return [code for _, code in rows]


def agreement(folder, transistors):
    """Largest difference of the noiseless model's codes from the transistors' at the run's own levels.
    The transient is noise-free, so the model runs without its noise as well."""
    values = model_bench.parameters(noisy=False)
    model_bench.write_parameters(values, folder)
    model_bench.compile_model(folder)
    codes = model_codes(folder, transistors.levels)
    for level, circuit, model in zip(transistors.levels, transistors.codes, codes):
        print(f"level {level:+.6f} V: transistors {circuit}, model {model}")
    return max(abs(model - circuit) for model, circuit in zip(codes, transistors.codes))


def main():
    # The model's block runs draw their mismatch in another deck order than the conversion deck, so a
    # mismatch sample has no model of its own to agree with.
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        spice.run(deck(), "conversion")
        transistors = conversion.measure(conversion.read(folder / "conversion.txt"))
        conversion.report(transistors, os.environ.get("SIGNOFF_CORNER", ""))
        if seed:
            print(f"agreement with the model not run on mismatch sample {seed}: the model's block runs "
                  f"would draw another sample")
        else:
            print(f"code_difference_lsb = {agreement(folder, transistors)}")
    except (spice.SimulationError, threshold.MeasurementError, model_bench.ModelError,
            calibration_bench.ReadError, conversion.MeasurementError) as error:
        print(f"conversion bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
