* in_inv: one of the two identical inverters INA (on REFB) and INB (on S4, the ring's one extra inversion); each
* drives one input branch of stage 1 and one input of the phase detector.
.subckt in_inv A Y VDD VSS
* gate load equal to a stage's input branch (N 1 lvt + P 2), so S4 sees the load of S1..S3 and REFB of S4
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends in_inv
