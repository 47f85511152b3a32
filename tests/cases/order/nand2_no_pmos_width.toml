[fold]
nmos_max_width = 0.74
