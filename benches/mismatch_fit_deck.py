import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rotsar.mismatch_fit import CURRENTS, DECK, PAIRS, POINTS, SIZES  # noqa: E402


def size_lines(size, pairs):
    # Each device is a diode fed from the master current of its type, scaled by W/L. The source
    # and the bulk are at ground, so the gate of a PMOS sits below it.
    lines = [f"* {size.name.replace('_', ' ').upper()}, {size.kind.upper()} {size.width:g}/{size.length:g} UM, "
             f"NG={size.fingers}"]
    for index in range(1, pairs + 1):
        for side in "ab":
            name = f"{size.name}_{index}{side}"
            node = f"d_{name}"
            feed = f"0 {node}" if size.kind == "nmos" else f"{node} 0"
            lines.append(f"f{name} {feed} vmaster_{size.kind[0]} {size.squares:.10g}")
            lines.append(f"x{name} {node} {node} 0 0 {size.model} w={size.width:g}u l={size.length:g}u "
                         f"ng={size.fingers} {size.junctions}")
    return lines


def deck(pairs=PAIRS):
    lines = [f"* Pair mismatch of the comparator's device sizes, written by benches/mismatch_fit_deck.py",
             "",
             "* MASTER CURRENTS",
             "imaster_n 0 master_n 100n",
             "vmaster_n master_n 0 0",
             "imaster_p 0 master_p 100n",
             "vmaster_p master_p 0 0",
             ""]
    for size in SIZES:
        lines += [*size_lines(size, pairs), ""]
    lines += [".control", "set num_threads=1"]
    for point in POINTS:
        lines += [f"alter imaster_{kind[0]} dc = {CURRENTS[kind][point]:g}" for kind in ("nmos", "pmos")]
        lines += ["op", f"echo \"point {point}\"", "print all", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
