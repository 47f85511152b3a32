# ports of the hand cases, as in the [[cell]] tables of the sign-off configuration
# unlisted.lef is left out on purpose

[[cell]]
name = "run_0425"
ports = "A VDD VSS"

[[cell]]
name = "run_0415"
ports = "A VDD VSS"

[[cell]]
name = "garbled"
ports = "A VDD VSS"

[[cell]]
name = "absent"
ports = "A VDD VSS"

[[cell]]
name = "ports_missing"
ports = "A B VDD VSS"

[[cell]]
name = "ports_extra"
ports = "A VDD VSS"

[[cell]]
name = "ports_renamed"
ports = "A B VDD VSS"
