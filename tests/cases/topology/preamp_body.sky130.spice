.subckt preamp INP INN OUTP OUTN TAIL VDD VSS
XA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XRA OUTN VDD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=16 mult=1 m=1
XRB OUTP VDD VDD sky130_fd_pr__res_xhigh_po w=1.41 l=16 mult=1 m=1
.ends
