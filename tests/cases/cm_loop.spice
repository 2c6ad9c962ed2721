.subckt amp outp outn vdd vss
X1 vdd cmy upp vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1
X2 upn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1
X3 vdd cmy cmy vdd sky130_fd_pr__pfet_01v8 w=6 l=1
X4 cm1 vcn cmy vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
C1 cmy outp 1f
.ends amp
.subckt other a b
X5 a cmy b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
