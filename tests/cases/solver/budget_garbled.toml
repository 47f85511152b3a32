[z3
seed = 1
