.subckt kirb_boostn inp inn outp outn vbn vbp vcn vcp vdd vss

* tail, 18 ua
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1 ua/um as the vbp replica

* pfet pair, inputs near 0.26 v
xpairp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.38 ua/um for gm/id, the pair and the sinks set the folding nodes' noise
xpairn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as p side

* sinks
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=2 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ 2 ua/um as the vbn replica, 13.5 ua
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=2 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ as p side

* cascodes
xcasnp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3.75 ua/um, only 4.5 ua, so the sinks stay small
xcasnn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as p side
xcaspp outp vcp upp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 ua/um as the vcp replica
xcaspn outn vcp upn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as p side

* sources, set by the common-mode loop
xsrcp upp cmy vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 0.75 times the 6 ua diode
xsrcn upn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as p side

* common-mode loop, outputs held at vcn
xcmtail1 cm1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 ua
xcmtail2 cm2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 ua
xcmsp cmx outp cm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, light load on the output
xcmrp cmy vcn cm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference side
xcmsn cmx outn cm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xcmrn cmy vcn cm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference side
xdiodex cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load of the sensing side
xdiodey cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a high output cm starves this diode and the sources

* compensation
* slows the boost loop to about 100 mhz, which buys phase margin and narrows the band in which its noise reaches the folding nodes
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 ff
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 ff
.ends kirb_boostn
