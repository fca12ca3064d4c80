# Units are the Liberty's (ns, pF).
set_input_transition 0.1 [get_ports path_in]
set_load 0.01 [get_ports path_out]

# nand4_1 through A, the top of the n stack
set_case_analysis 1 [get_ports stage1_B]
set_case_analysis 1 [get_ports stage1_C]
set_case_analysis 1 [get_ports stage1_D]

# a221oi_1 through C1 with A1 and B1 high, one p device on in each parallel pair
set_case_analysis 1 [get_ports stage2_A1]
set_case_analysis 0 [get_ports stage2_A2]
set_case_analysis 1 [get_ports stage2_B1]
set_case_analysis 0 [get_ports stage2_B2]

# nand4_1 through D, the bottom of the n stack
set_case_analysis 1 [get_ports stage3_A]
set_case_analysis 1 [get_ports stage3_B]
set_case_analysis 1 [get_ports stage3_C]

# a221oi_1 through C1 with A2 and B2 high
set_case_analysis 0 [get_ports stage4_A1]
set_case_analysis 1 [get_ports stage4_A2]
set_case_analysis 0 [get_ports stage4_B1]
set_case_analysis 1 [get_ports stage4_B2]
