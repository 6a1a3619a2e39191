import math
import re
import sys
from pathlib import Path

from rotsar import spice, threshold

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 600e3
RESET_RELEASE = 2.25 * PERIOD
CAL_DONE = 21 * PERIOD  # cycle 0 starts 4 periods in, behind the reset synchroniser
STOP = 22 * PERIOD
COMMON_MODES = (0.45, 0.05)
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"^\s*(@n\.\S+\[[wl]\])\s*=\s*(\S+)\s*$", re.M)


class ReadError(RuntimeError):
    pass


def logic_include():
    text = (ROOT / "benches" / "rotsar_logic.inc").read_text()
    engine = ROOT / "build" / "rotsar_sar.vvp"
    if not engine.is_file():
        raise ReadError(f"{engine} is missing; run make first")

    # ngspice lowercases the string parameters of a model, so a project path with capitals can't be
    # opened. The engine is linked into the run folder and named relative to it.
    link = Path(spice.environment("SIGNOFF_DIR")) / "rotsar_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(engine)
    return text.replace("$ROOT/build/rotsar_sar.vvp", "./rotsar_sar.vvp")


def deck(supply):
    stdcells = Path(spice.environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    trims = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
    dacs = " ".join(f"dac_{side}{bit}" for side in "pn" for bit in range(8, -1, -1))
    codes = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    return "\n".join([
        f".include {ROOT / 'cells' / 'rotsar_comparator.spice'}",
        f".include {stdcells}",
        logic_include(),
        f".param period={PERIOD:.6e}",
        "",
        "* SUPPLIES",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vavss avss 0 0",
        "iref ibias avss 200n",
        "",
        "* BIAS AND COMPARATOR",
        # Mismatch is drawn instance by instance in deck order, and the threshold search runs in an
        # ngspice process of its own. The bias and the comparator come first, as in the threshold
        # deck, so both draw the same sample, and size_check proves it.
        "Xbias ibias vbp dvdd avdd avss rotsar_bias",
        f"Xcomparator vip vin cal_short pre_en latch_clk {trims} half vbp",
        "+ cmp valid avdd avss rotsar_comparator",
        "",
        "* INPUTS",
        "vsource_p source_p avss {vcm}",
        "vsource_n source_n avss {vcm}",
        "rsource_p source_p vip 1k",
        "rsource_n source_n vin 1k",
        "Xarray_p vip avss cap_cmim w=46u l=46u",
        "Xarray_n vin avss cap_cmim w=46u l=46u",
        "",
        "* CLOCK, RESET AND ENGINE",
        "vclock clk avss pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})",
        f"vreset rst_n avss pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 5e-9:.6e} {{vdd}})",
        f"Xlogic clk rst_n cmp valid sample cal_short {dacs}",
        f"+ {trims} half latch_clk pre_en {codes} done cal_done dvdd avss rotsar_logic",
        "",
        ".control",
        "set num_threads=1",
        f"save cal_done done half cal_short avdd {trims}",
        f"tran 5n {STOP:.6e}",
        f"meas tran cal_time when v(cal_done)={0.5 * supply:g} rise=1",
        f"let read_time = cal_time + {0.5 * PERIOD:.6e}",
        *(f"meas tran trim_level{bit} find v(trim{bit}) at=$&read_time" for bit in range(6)),
        "meas tran half_level find v(half) at=$&read_time",
        "meas tran short_level find v(cal_short) at=$&read_time",
        "meas tran supply find v(avdd) at=$&read_time",
        "let done_peak = vecmax(v(done))",
        "print done_peak",
        *size_prints(),
        "quit",
        ".endc",
    ])


def subcircuits(text):
    """Instances (name, cell) of every .subckt in a netlist text, by subcircuit name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append((words[0], [word for word in words if "=" not in word][-1]))
    return found


def kit_transistors(cells, instance, cell):
    """Paths and models of every kit MOS below one instance of cell."""
    if cell not in cells:
        raise ReadError(f"no subcircuit {cell}")
    for name, model in cells[cell]:
        path = f"{instance}.{name}"
        if model in KIT_MOS:
            yield path, model
        elif model in cells:
            yield from kit_transistors(cells, path, model)


def size_prints():
    """Print lines for the drawn width and length of every transistor of the bias and the comparator."""
    text = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    text += (ROOT / "cells" / "rotsar_comparator.spice").read_text()
    cells = subcircuits(text)
    found = [*kit_transistors(cells, "xbias", "rotsar_bias"),
             *kit_transistors(cells, "xcomparator", "rotsar_comparator")]
    if not found:
        raise ReadError("no transistors in the bias or the comparator")
    return [f"print @n.{path}.n{model}[{size}]" for path, model in found for size in "wl"]


def sizes(log):
    found = {name: float(value) for name, value in SIZE.findall(log)}
    if not found:
        raise ReadError("no transistor sizes printed")
    return found


def size_check(calibration_log):
    """Fails unless the threshold deck draws the same mismatch sample as the calibration run."""
    netlist = threshold.deck([]).split(".control")[0]
    log = spice.run("\n".join([netlist, ".control", "set num_threads=1", "op", *size_prints(),
                                "quit", ".endc"]), "size_check")
    own, other = sizes(calibration_log), sizes(log)
    if own.keys() != other.keys():
        raise ReadError("the threshold deck holds other transistors than the calibration run")
    for name, value in own.items():
        if not math.isclose(value, other[name], rel_tol=1e-9):
            raise ReadError(f"{name} is {value} in the calibration run and {other[name]} in the threshold deck")


def one(log, name):
    found = spice.values(log, name)
    if len(found) != 1:
        raise ReadError(f"{name} printed {len(found)} times, not once")
    return found[0]


def trim_code(levels, supply):
    """Code from the six trim line voltages, bit 5 first; every line must sit near a rail."""
    if len(levels) != 6:
        raise ReadError(f"{len(levels)} trim levels, not 6")
    if not supply > 0:
        raise ReadError(f"supply of {supply} V")
    code = 0
    for level in levels:
        if level > 0.9 * supply:
            bit = 1
        elif level < 0.1 * supply:
            bit = 0
        else:
            raise ReadError(f"trim line at {level} V with a {supply} V supply")
        code = 2 * code + bit
    return code


def read_calibration(log):
    """Trim code left by the start-up search, after checking that the search ended as it should."""
    supply = one(log, "supply")
    cal_time = one(log, "cal_time")
    if abs(cal_time - CAL_DONE) > 0.05 * PERIOD:
        raise ReadError(f"cal_done at {cal_time / PERIOD:.3f} clock periods, not {CAL_DONE / PERIOD:.0f}")
    for name in ("half_level", "short_level", "done_peak"):
        if one(log, name) > 0.1 * supply:
            raise ReadError(f"{name} of {one(log, name)} V after calibration")
    return trim_code([one(log, f"trim_level{bit}") for bit in range(5, -1, -1)], supply)


def figures(upper, lower):
    """Residual and common-mode shift from the thresholds in mV at 0.45 V and at 0.05 V."""
    return {"offset_after_cal_mv": max(abs(upper), abs(lower)),
            "offset_shift_mv": abs(lower - upper)}


def main():
    try:
        supply = float(spice.environment("SIGNOFF_VDD"))
        log = spice.run(deck(supply), "calibration")
        code = read_calibration(log)
        size_check(log)
        searches = [threshold.Search(code, False, common_mode) for common_mode in COMMON_MODES]
        upper, lower = threshold.thresholds(searches, "threshold")
    except (spice.SimulationError, threshold.MeasurementError, ReadError, OSError, ValueError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"threshold_cm045_mv = {upper:.4f}")
    print(f"threshold_cm005_mv = {lower:.4f}")
    for name, value in figures(upper, lower).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
