.subckt diffpair DA DB GA GB S B
XDL S B S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XA0 DA GA S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XA1 S GA DA B sg13_lv_nmos w=1.5u l=0.13u ng=1
XB0 DB GB S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XB1 S GB DB B sg13_lv_nmos w=1.5u l=0.13u ng=1
XB2 DB GB S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XB3 S GB DB B sg13_lv_nmos w=1.5u l=0.13u ng=1
XA2 DA GA S B sg13_lv_nmos w=1.5u l=0.13u ng=1
XA3 S GA DA B sg13_lv_nmos w=1.5u l=0.13u ng=1
XDR S B S B sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends
