# Units are the Liberty's (ns, pF).
set_input_transition 0.1 [get_ports select]
set_load 0.01 [get_ports gated_path]

# nand2_1 u1 through B with A (enable) high
set_case_analysis 1 [get_ports enable]

# nand2_1 u18 through B with A (data_path) high
set_case_analysis 1 [get_ports data_path]
