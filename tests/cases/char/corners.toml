kind = "cells"

# CORNERS
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25

[[spec]]
name = "unrelated"
figure = "bench.value"
max = 1
