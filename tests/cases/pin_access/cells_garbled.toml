[[cell]]
name = "run_0425"
ports = "A VDD VSS
