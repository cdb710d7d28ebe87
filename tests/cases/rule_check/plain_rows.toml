# Plain device rows that the rule check once read as matched rows without their dummies.
# They are the seven rows of a random draw of 40 ringed device_row cells (seed 20261224) on
# which the check reported a missing dummy, copied by hand from that report. Each passed the
# kit's DRC deck and LVS in the draw. The test draws each with device_row inside its ring.
# A device is [w, nf, d, g, s].

[[row]]
kind = "nmos"
l = 0.2
devices = [[1.535, 1, "S", "G0", "S"], [1.535, 1, "Y", "G1", "S"]]

[[row]]
kind = "nmos"
l = 0.15
devices = [[0.16, 1, "X", "G0", "X"], [0.16, 1, "X", "G1", "S"]]

# a diode-connected device whose gate also drives its neighbour, in series with it
[[row]]
kind = "nmos"
l = 0.13
devices = [[0.2, 1, "Y", "Y", "X"], [0.2, 1, "X", "Y", "S"]]

[[row]]
kind = "nmos"
l = 0.2
devices = [[0.42, 2, "S", "G0", "S"], [0.21, 1, "S", "G1", "S"], [0.63, 3, "S", "S", "S"], [0.63, 3, "S", "G3", "X"]]

[[row]]
kind = "nmos"
l = 0.5
devices = [[8.22, 3, "S", "G0", "S"], [8.22, 3, "S", "X", "X"], [5.48, 2, "X", "G2", "S"]]

[[row]]
kind = "pmos"
l = 0.5
devices = [[0.15, 1, "X", "G0", "S"], [0.15, 1, "S", "X", "S"], [0.15, 1, "Y", "X", "S"], [0.15, 1, "Y", "G3", "S"]]

[[row]]
kind = "pmos"
l = 1.0
devices = [[0.44, 2, "X", "G0", "X"], [0.66, 3, "X", "G1", "X"], [0.22, 1, "X", "S", "S"]]
