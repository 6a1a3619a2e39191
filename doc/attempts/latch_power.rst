Latch power budget
==================

The plan gives the latch 0.05 uW at tt. On the comparator's schematic it drew about 0.145 uW. With the
drawn comparator the whole converter reads 1.69 uW at tt (clean-clone CI run of 2026-12-26 started at 03:34 UTC), inside the
specification's 3 uW and its 2 uW stretch, and about 0.7 uW of it is charge drawn at the latch's clock
edges and the preamplifier's start (doc/design_notes.rst, Budgets not met). No change aimed at the latch's
power has been made.
