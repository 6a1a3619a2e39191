import re
from pathlib import Path

ENGINE = Path(__file__).resolve().parents[1] / "rtl" / "rotsar_sar.sv"
NAMES = ("TRACK_START", "SHORT_START", "SETTLE_END", "BIT0_LAST", "CAL_LAST")
SAMPLE_RESET = 0  # level of sample while reset is held: 0 holds, so the boost capacitors charge
TRIM_RESET = 32  # code on the trim lines while reset is held, unlike the bridges' initial 0


class SequenceError(RuntimeError):
    pass


def cycles(text=None):
    """The engine's start-up cycle numbers by name, read from its localparams."""
    text = ENGINE.read_text() if text is None else text
    found = {}
    for name in NAMES:
        values = re.findall(rf"^\s*localparam\s+logic\s+\[4:0\]\s+{name}\s*=\s*5'd(\d+)\s*;", text, re.M)
        if len(values) != 1:
            raise SequenceError(f"{ENGINE.name} defines {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if not found["TRACK_START"] < found["SHORT_START"] < found["SETTLE_END"] < found["BIT0_LAST"] \
            < found["CAL_LAST"]:
        raise SequenceError(f"start-up cycles out of order: {found}")
    return found


def action_edge(cycle, first_cycle):
    """Rising edge, in clock periods, at which the engine acts at the end of a start-up cycle, where
    cycle 0 starts at first_cycle periods."""
    return first_cycle + cycle + 1
