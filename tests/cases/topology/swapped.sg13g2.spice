.subckt diffpair DA DB GA GB S B
XA DB GA S B sg13_lv_nmos w=6u l=0.13u ng=4
XB DB GB S B sg13_lv_nmos w=6u l=0.13u ng=4
XDL0 S B S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XDR0 S B S B sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends
