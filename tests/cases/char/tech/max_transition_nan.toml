slews_ns = [0.0186, 0.33]
loads_pf = [0.001, 0.035]
max_transition_ns = nan
max_capacitance_pf = 0.3

quick_ps = 50
settle_ns = 2.0
settle_ns_per_pf = 40.0

input_pct = 50
output_pct = 50
slew_lower_pct = 20
slew_upper_pct = 80

models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
osdi = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
options = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"
