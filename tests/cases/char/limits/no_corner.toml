kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "ring_oscillates"
figure = "ring.freq_mhz"
min = 100
unit = "MHz"
cell = "gec_ring_stage_1"
