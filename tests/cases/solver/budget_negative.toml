[z3]
seed = 1
rlimit_minimize = 20_000
rlimit_tighten = -1
rlimit_place = 20_000

[cpsat]
seed = 1
conflicts = 1000
conflicts_route = 1000
