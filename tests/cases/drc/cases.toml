# routed cells of the solver cases, judged by the kit's DRC and LVS through signoff
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["nand2"]
layout = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/stick/{cell}.cdl"
lef = ["build/cases/lef/{cell}.lef"]

[[cell]]
name = "nand2"
ports = "A B C VDD VSS"
