* Hand-written burca_units in the extracted form: one device of each role
.subckt burca_units y yref xref icopy dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 kout kdump avss
X0 avss avss avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X1 dt3 y avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X2 net_a yref avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X3 xref yref net_a avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X4 icopy yref net_b avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X5 net_b yref avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X6 kout y net_c avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X7 net_c y net_d avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X8 net_d y avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
X9 db0 y avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=16
.ends
