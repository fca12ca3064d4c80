# Units are the Liberty's (ns, pF).
set_input_transition 0.1 [get_ports path_in]
set_load 0.5 [get_ports path_out]

# nand2_1 through B, the bottom of the n stack
set_case_analysis 1 [get_ports stage1_A]
