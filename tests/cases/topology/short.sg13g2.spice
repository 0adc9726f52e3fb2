.subckt diffpair DA DB GA GB S B
XA DA GA S sg13_lv_nmos w=6u l=0.13u ng=4
XB DB GB S B sg13_lv_nmos w=6u l=0.13u ng=4
.ends
