# Level of sample while the engine's reset is held: 1 tracks, 0 holds.
SAMPLE_RESET = 1
