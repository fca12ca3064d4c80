[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1000"
slew_index = 0
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1000"
slew_index = 0
load_index = 1
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1000"
slew_index = 1
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1000"
slew_index = 1
load_index = 1
role = "early"
edge = "rise"
ratio = true

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1010"
slew_index = 0
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1010"
slew_index = 0
load_index = 1
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1010"
slew_index = 1
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1010"
slew_index = 1
load_index = 1
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1100"
slew_index = 0
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1100"
slew_index = 0
load_index = 1
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1100"
slew_index = 1
load_index = 0
role = "state"

[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1100"
slew_index = 1
load_index = 1
role = "late"
edge = "rise"
ratio = true
