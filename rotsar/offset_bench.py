import sys

from rotsar import spice, threshold
from rotsar.threshold import Search

MIDDLE, TOP, BOTTOM = 32, 63, 0
STEPS = 10
END_STEPS = 7  # 1 mV is plenty against a span of 20 mV or more
# The searches first look where a working comparator's thresholds lie, with the same resolution in fewer
# trials: the offset within +-8 mV (about five sigma), then the top and bottom codes' thresholds within
# +-8 mV of the offset shifted by 31 mV, about a nominal half span. A threshold outside its window, as of
# a trim that does nothing or moves the wrong way, is searched again over +-64 mV, so the span rows still
# see it.
HALF_SPAN = 0.031
FIRST = [Search(MIDDLE, steps=STEPS - 3, span=0.008),
         Search(TOP, steps=END_STEPS - 3, span=0.008, centre=-HALF_SPAN, after=0),
         Search(BOTTOM, steps=END_STEPS - 3, span=0.008, centre=HALF_SPAN, after=0)]
WIDE = [Search(MIDDLE), Search(TOP, steps=END_STEPS), Search(BOTTOM, steps=END_STEPS)]


def spans(middle, top, bottom):
    """Threshold moves in mV from the mid code to the top and to the bottom code.

    A HIGH trim bit raises outp, so the top code must lower the threshold and the bottom code raise it.
    A move the wrong way comes out negative and fails the span rows.
    """
    return middle - top, bottom - middle


def main():
    try:
        try:
            middle, top, bottom = threshold.thresholds(FIRST, name="offset", steps=STEPS)
        except threshold.OutsideRange as error:
            print(f"comparator_offset: {error}; searching +-64 mV", file=sys.stderr)
            middle, top, bottom = threshold.thresholds(WIDE, name="offset_wide", steps=STEPS)
    except (spice.SimulationError, threshold.MeasurementError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    up, down = spans(middle, top, bottom)

    # Hand prediction of the offset sigma at tt, with gm taken from the operating point
    # (pair 13.0 uS, load 9.0 uS, gain 1.45, unit 6 nA):
    #   input pair 16/2 um     1.41 * 2.2 mV um / sqrt(32 um2)                    0.55 mV
    #   loads 2/8 um           1.41 * 3.9 mV um / sqrt(16 um2) / 1.45             0.95 mV
    #   trim DAC, 63 units     2.2 nA of differential current / 13.0 uS           0.17 mV
    #   latch, referred        2.6 mV at its input / 1.45                         1.8 mV
    #     (pair 8/0.5 um 1.6 mV, cross-coupled 2/0.3 um and 2/0.5 um 4.0 and 5.5 mV, taken at 0.3)
    #   sum                                                                       2.1 mV
    print(f"offset_before_trim_mv = {middle:.4f}")
    print(f"threshold_top_mv = {top:.4f}")
    print(f"threshold_bottom_mv = {bottom:.4f}")
    print(f"trim_span_up_mv = {up:.4f}")
    print(f"trim_span_down_mv = {down:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
