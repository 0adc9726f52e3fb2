.subckt diffpair DA DB GA GB S B
XA DA DA S B sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4
XB DB GB S B sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4
XDL0 S B S B sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
XDR0 S B S B sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
.ends
