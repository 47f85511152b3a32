# A signoff configuration for the hand calculation of tests/test_pair_cap.py: three Metal1
# wires and no device, which the test draws into wire_demo.gds and extracts with
# signoff extract, run from the folder that holds this file and the drawing.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["wire_demo"]
layout = "{cell}.gds"
schematic = "{cell}.cdl"

[[cell]]
name = "wire_demo"
ports = "A B C"
