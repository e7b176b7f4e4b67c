# two corners with a spec table between them
kind = "cells"
[[corner]]
name = "tt_025C_1v80"
process = "tt"   # typical
vdd = 1.8
temp = 25

[[spec]]
name = "x"
figure = "a.b"
min = 90

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
