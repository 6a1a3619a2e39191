Full scale
==========

The specification asks for a full scale of +-0.8 V differential. With top-plate sampling and the bottom
plates switched from the 0.8 V reference, the full scale is 0.8 V x C/(C + Cp), where Cp is the top-plate
parasitic with the comparator's input, so it stays below +-0.8 V for any parasitic. Reaching +-0.8 V needs
the bottom plates to swing more than the reference that the bench supplies.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Design
     - What changed
     - Full scale (conversion bench, tt)
   * - first cut, comparator from its schematic
     - 71 fF of estimated top-plate wiring, about 100 fF of comparator input
     - +-0.76 V
   * - drawn comparator, first drawing
     - extracted comparator input
     - about +-0.75 V
   * - drawn comparator, present drawing
     - tail of 54 fingers, trim DAC in segments
     - +-0.750 V (clean-clone CI run of 2026-12-25)

No change aimed at widening the full scale has been made. The +-0.72 V levels of the conversion rows lie
inside it, and the datasheet states the measured full scale.
