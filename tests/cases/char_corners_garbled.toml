kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "tt_n40C_3v30"
process = "tt"
vdd = 3.3
temp = -40

[[corner]]
name = "tt_125C_3v30"
process = "tt"
vdd = 3.3 V
temp = 125

[[corner]]
name = "ss_n40C_3v30"
process = "ss"
vdd = 3.3
temp = -40

[[corner]]
name = "ss_125C_3v30"
process = "ss"
vdd = 3.3
temp = 125

