.subckt kirb_boostp inp inn outp outn vbn vbp vcn vcp vdd vss

* tail, 18 ua
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2 ua/um as the vbn replica

* nfet pair, inputs near vdd - 0.22 v
xpairp upn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.1 ua/um, gm 0.15 ms for 90 mhz on the cascode gate
xpairn upp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p side

* sources, 18 ua a side
xsrcp upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1 ua/um as the vbp replica
xsrcn upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as p side

* cascodes
xcaspp outp vcp upp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 ua/um, folding nodes at vdd - 0.22 v
xcaspn outn vcp upn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as p side
xcasnp outp vcn dnp vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 3.75 ua/um as the vcn replica
xcasnn outn vcn dnn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as p side

* sinks, set by the common-mode loop
xsinkp dnp cmy vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the 6 ua diode
xsinkn dnn cmy vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as p side

* common-mode loop, outputs held at vcp
xcmtail1 cm1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 ua
xcmtail2 cm2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 ua
xcmsp cmx outp cm1 cm1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bulk on source for headroom under the tail
xcmrp cmy vcp cm1 cm1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side
xcmsn cmx outn cm2 cm2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as p side
xcmrn cmy vcp cm2 cm2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side
xdiodex cmx cmx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the sensing side
xdiodey cmy cmy vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a low output cm starves this diode and the sinks

* compensation
* slows the boost loop below 200 mhz for phase margin against the upper folding node's pole
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 $ 150 ff
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 $ 150 ff
.ends kirb_boostp
