* diffpair, extracted by Magic
.subckt diffpair DA DB GA GB S B
X0 S__label1xt0 B__label5xt0 S__label1xt0 B__label5xt1 sg13_lv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
X1 DA__label0xt0 GA__label3xt0 S__label1xt0 B__label5xt1 sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 S__label1xt1 GB__label4xt0 DB__label2xt0 B__label5xt1 sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X3 DB__label2xt0 GB__label4xt1 S__label1xt2 B__label5xt2 sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X4 S__label1xt2 GA__label3xt1 DA__label0xt1 B__label5xt2
+ sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X5 S__label1xt3 B__label5xt3 S__label1xt4 B__label5xt2 sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
Rw0 DA DA__label0xt0 13.9302
Rw1 DA DA__label0xt1 13.9292
Rw2 DB DB__label2xt0 13.6204
Rw3 GA GA__label3xn0 0.539923
Rw4 GA__label3xn0 GA__label3xt0 15.0005
Rw5 GA__label3xn0 GA__label3xt1 15.2163
Rw6 GB GB__label4xt0 15.2157
Rw7 GB__label4xt0 GB__label4xt1 2136.15
Rw8 S S__label1xn1 0.310017
Rw9 S__label1xn1 S__label1xt0 13.3323
Rw10 S__label1xn1 S__label1xt1 13.9488
Rw11 S__label1xt1 S__label1xt2 322.041
Rw12 S__label1xt2 S__label1xt3 606.82
Rw13 S__label1xt3 S__label1xt4 14.1104
Rw14 B B__label5xn3 0.997452
Rw15 B__label5xn3 B__label5xt0 112.31
Rw16 B__label5xn3 B__label5xt1 112.31
Rw17 B__label5xn3 B__label5xt2 6.33627e+09
Rw18 B__label5xt2 B__label5xt3 5170.51
Cw0 B DA__label0xt0 1.33555e-16
Cw1 DA__label0xt0 GA__label3xt0 5.7395e-17
Cw2 GB__label4xt0 S__label1xt1 2.41925e-17
.ends diffpair
