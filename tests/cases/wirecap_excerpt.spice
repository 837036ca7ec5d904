* opamp, extracted by Magic
.subckt opamp inp inn out ibias vdd vss
X0 tail__a_912_12040t1 inp__label2xt5 out1__a_912_15880t2 vdd__label4xt7 sky130_fd_pr__pfet_01v8 ad=1.85 pd=10.37 as=1.85 ps=10.37 w=10 l=4
X1 n1__a_912_3240t3 inn__label1xt6 tail__a_912_12040t4 vdd__label4xt8 sky130_fd_pr__pfet_01v8 ad=1.85 pd=10.37 as=1.85 ps=10.37 w=10 l=4
X2 vss__label5xt6 n1__a_912_3240t5 out1__a_912_15880t6 vss__label5xt7 sky130_fd_pr__nfet_01v8 ad=0.185 pd=1.37 as=0.185 ps=1.37 w=1 l=16
X3 n1 n1__a_912_3240t7 vss__label5xt8 vss__label5xt9 sky130_fd_pr__nfet_01v8 ad=0.37 pd=2.74 as=0 ps=0 w=1 l=16
X4 out__label3xt14 out1 vss__label5xt10 vss__label5xt11 sky130_fd_pr__nfet_01v8 ad=0.185 pd=1.37 as=0.37 ps=2.74 w=1 l=1
Cw0 ibias__label0xn31 inn__label1xn3 8.215e-19
Cw1 ibias__label0xn31 n1__a_912_3240n2 1.9042e-16
Cw2 ibias__label0xn31 out1__a_912_15880n4 2.1337e-17
Cw3 inn__label1xn3 inp__label2xn2 5.8731e-16
Cw4 inn__label1xn3 n1__a_912_3240n2 2.49502e-15
Cw5 inn__label1xn3 vss 6.10344e-15
Cw6 inp__label2xn2 out1__a_912_15880n4 2.38216e-15
Cw7 inp__label2xn2 vss 5.87123e-15
Cw8 n1__a_912_3240n2 out1__a_912_15880n4 3.3187e-15
Cw9 n1__a_912_3240n2 n1__a_912_3240t7 4.5e-18
Cw10 n1__a_912_3240n2 vss 1.264025e-14
Cw11 n1 vss 7.3301e-16
Cw12 out1__a_912_15880n4 out__label3xt14 4.12769e-15
Cw13 out1__a_912_15880n4 vss 1.81152e-14
Cw14 out1 vdd__label4xn5120 2.20713e-15
Cw15 vdd__label4xn5120 vss 1.04471e-13
Rw0 n1__a_912_3240n2 n1__a_912_3240t3 412.6
Rw1 n1__a_912_3240n2 n1 95.31
Rw2 out1__a_912_15880n4 out1__a_912_15880t2 388.2
Rw3 out1__a_912_15880n4 out1 120.7
Rw4 inn__label1xn3 inn__label1xt6 57.9
Rw5 inp__label2xn2 inp__label2xt5 61.4
.ends opamp
