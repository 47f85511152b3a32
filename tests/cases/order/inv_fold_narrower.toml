[fold]
nmos_max_width = 0.37
pmos_max_width = 0.559
