Input pair headroom
===================

The plan asks the input pair to clear its saturation voltage by 50 mV at 0.05 V common mode at every
process corner and both temperatures. It clears it by -12 mV at sf, 70 C and by 18 mV at ff, 1.08 V, 70 C,
where the extracted comparator's gain falls 7.8% and 2.4% from 0.45 V to 0.05 V (make crossings,
doc/crossings.rst). The pair's n-well is already on avdd, which the plan chose for this headroom. No further
change has been made. The offset shift between the two common modes, which this would move, stays within one
search step at the CI corners.
