# each case is NAME.lef (or lef = "...") with pin A judged against the expectations below
# faults lists the kinds that fail (run, tracks, edge); error names a LEF that must not be read
# lengths in um

[run_0425]
faults = []
run = 0.425
closest = 0.62

[run_0415]
faults = ["run"]
run = 0.415
met_n = [0, 1, 2, 3, 4, 5, 6]
met_fn = [0, 1, 2, 3, 4, 5, 6]

[union_0420]
faults = []
run = 0.42

[edge_0090]
faults = []
run = 0.425
closest = 0.09

[edge_0085]
faults = ["edge"]
run = 0.425
closest = 0.085

[edge_right_0085]
faults = ["edge"]
run = 0.425
closest = 0.085

# two runs apart, the longer one judged in either order
[run_short_long]
faults = []
run = 0.42

[run_long_short]
faults = []
run = 0.42

# the landing nearest the edge lies on the second rect, or on the first
[edge_later_0085]
faults = ["edge"]
run = 0.425
closest = 0.085

[edge_first_0085]
faults = ["edge"]
run = 0.425
closest = 0.085

[edge_later_right_0085]
faults = ["edge"]
run = 0.425
closest = 0.085

[metal2_clear]
faults = []
run = 0.42

[metal2_close]
faults = ["run"]
run = 0.415

[metal2_corner_clear]
faults = []
run = 0.42

[metal2_corner_close]
faults = ["run"]
run = 0.41

# one legal centre at x = 0.84 um, on a track at site 0 as placed and at site 2 mirrored
[flipped]
faults = ["run", "tracks"]
run = 0.0
closest = 0.59
met_n = [0]
met_fn = [2]

[missing]
lef = "absent.lef"
error = "no LEF"

[garbled]
error = "'1,635' is not a number"

[truncated]
error = "ends"

[odd_width]
error = "not a whole number"

[no_metal1]
error = "pin A has no Metal1 rect"
