# Geometry study cut down for CI: one k, both m, a 5×5 calibration grid (the split fit needs 5 rows) and a 3×3 reach map

k = [20]
m = [30, 40]
grid_points = 5
wide_span = 0.250
wide_points = 3
spans = [0.100, 0.200]
acceptance_states = 4
