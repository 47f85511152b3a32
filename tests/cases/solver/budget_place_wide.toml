[z3]
seed = 1
rlimit_minimize = 1_000_000
rlimit_tighten = 1_000
rlimit_place = 1_000_000

[cpsat]
seed = 1
conflicts = 1000
conflicts_route = 1000
