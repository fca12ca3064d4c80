[[point]]
cell = "sg13g2_a221oi_1"
arc = "A1_Y_neg"
state = "1000
slew_index = 0
load_index = 0
role = "state"
