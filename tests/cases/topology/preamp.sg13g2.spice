.subckt preamp INP INN OUTP OUTN TAIL VDD VSS
XA OUTN INP TAIL VSS sg13_lv_nmos w=8u l=0.26u ng=4
XB OUTP INN TAIL VSS sg13_lv_nmos w=8u l=0.26u ng=4
XRA VDD OUTN VSS rppd w=1u l=60u b=0 m=1
XRB VDD OUTP VSS rppd w=1u l=60u b=0 m=1
.ends
