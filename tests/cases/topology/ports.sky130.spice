.subckt diffpair DB DA GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4
XB DB GB S B sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4
.ends
