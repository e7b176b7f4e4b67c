# Included part of the spec row reader's configuration
kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "swing_x"
figure = "cascade4_fa_x.low_max_pct"
max = 10
unit = "% of vdd"
