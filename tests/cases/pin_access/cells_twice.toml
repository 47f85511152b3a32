[[cell]]
name = "run_0425"
ports = "A VDD VSS"

[[cell]]
name = "run_0425"
ports = "A B VDD VSS"
