* Device sizes
.param w_core=1 l_r1=82.07 l_r2=82.07 l_deg=337.0 l_rz=82.07 l_rb=1459 l_rep=330.8
.param w_mir=6 l_mir=6
.param w_in=60 l_in=2 w_nl=10 l_nl=4 w_n6=14
.param w_p7=10 w_pb=4 l_pb=2 w_pt=14 w_cc=24.5
