# Units are the Liberty's (ns, pF).
set_input_transition 0.1 [get_ports path_in]
set_load 0.005 [get_ports path_out]

# xnor2_1 stage2 through A with B high, its positive sense
set_case_analysis 1 [get_ports stage2_B]

# ebufn_4 stage3 enabled, so its A to Z arc carries the path
set_case_analysis 0 [get_ports stage3_TE_B]
