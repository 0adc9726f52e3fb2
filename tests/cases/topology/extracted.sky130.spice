* diffpair, extracted by Magic
.subckt diffpair DA DB GA GB S B
x0 a_n20_0# b_0_n40# a_n20_0# B SKY130_FD_PR__NFET_01V8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=0.15
x1 a_40_0# GA a_n20_0# b_0_n40# SKY130_FD_PR__NFET_01V8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.15
x2 a_40_0# GB a_100_0# B SKY130_FD_PR__NFET_01V8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.15
x3 a_160_0# GB a_100_0# B SKY130_FD_PR__NFET_01V8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.15
x4 a_160_0# a_120_40# DA b_0_n40# SKY130_FD_PR__NFET_01V8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.15
x5 a_220_0# B a_160_0# B SKY130_FD_PR__NFET_01V8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=0.15
rw0 a_40_0# S 10.25
rw1 a_160_0# S 9.87
rw2 a_220_0# a_160_0# 402.6
rw3 a_n20_0# DA 12.5
rw4 a_100_0# DB 12.5
rw5 GA a_120_40# 18.04
rw6 b_0_n40# B 0.72
cw0 DA B 1.2e-16
cw1 GA GB 1.5e-17
.ends
