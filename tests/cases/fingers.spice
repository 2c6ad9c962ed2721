* fingers of two transistors, one drawn flipped, a dummy, a wider device and a mim capacitor
.subckt pair inp inn outp outn tail vdd vss
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.5 as=0.5 ps=3.3 w=6.25 l=0.25
X1 tail inp outp vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.3 as=0.9 ps=6.5 w=6.25 l=0.25
X2 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.3 as=1.3 ps=8.1 w=6.25 l=0.25
X3 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.5 as=0.5 ps=3.3 w=6.25 l=0.25
X4 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1.8 pd=13 as=0.9 ps=6.5 w=6.25 l=0.25
X5 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.5 as=0.5 ps=3.3 w=3 l=0.25
X6 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
C0 outp outn 1.2e-15
C1 inp vss 3.4e-15
.ends pair
