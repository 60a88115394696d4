* copy {{k}}: port in {{edge}}s; b_quiet held at VGND
Vin{{k}} in{{k}} 0 PULSE({{v_from}} {{v_to}} {{t0}} {{tramp}} {{tramp}} 1 2)
Xu1_{{k}} {{u1_nodes}} {{u1_cell}}
Xw{{k}} {{wire_nodes}} {{wire}}
Xu2_{{k}} {{u2_nodes}} {{u2_cell}}
Cout{{k}} out{{k}} 0 {{c_out}}
