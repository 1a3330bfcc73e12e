# Calibration cut short after its grid, for the refusal test
generator = "zigringvth calibrate"
run = "test case"
tp = [-0.1, 0.0, 0.1]
tn = [-0.1, 0.0, 0.1]

[geometry]
stages = 11
k = 20
