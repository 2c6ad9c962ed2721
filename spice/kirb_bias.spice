.subckt kirb_bias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd vss

* enable
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* reference diode, 10 ua
xref iref vbi vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ua/um, vdsat 0.1 v
xrefon iref en vbi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the diode when enabled
xrefoff vbi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ every mirror off when disabled
xcvbi vbi vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 ff, filters drain coupling into the mirror gates

* vcp: replica of an upper folding node at vdd - 0.22 v under a pmos cascode
xmcp vcp vbi vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 ua
xrcp vdd rcp vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=28.8 $ 30 kohm, 0.22 v at 7.5 ua
xdcp vcp vcp rcp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.5 ua/um and bulk as the cascodes
xcpoff vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off when disabled

* vbp: low-voltage cascode diode, 20 ua
xmbp vbp vbi vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 ua
xdbp1 bpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ua/um in 10 um fingers as the drawn sources and tail, which carry 5.4 % more per um than one 200 um device
xdbp2 bpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second finger
xdbpc vbp vcp bpx vdd sky130_fd_pr__pfet_01v8 w=13.3 l=0.35 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ 1.5 ua/um as the pmos cascodes, holds bpx at an upper folding node's level
xbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sources off when disabled

* vcmi: replica of the input pair's vsg under a 0.37 v drop, so the tail keeps 0.31 to 0.39 v over the corners
xmci vcmi vbi vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 ua
xcion rcitop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the branch when disabled, 0.2 kohm
xrci rcitop rci vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.4 $ 49 kohm, 0.37 v at 7.5 ua
xdci vcmi vcmi rci rci sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.75 ua/um against the pair's 1 ua/um, bulk on source as the pair
xcioff vcmi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ top plates to ground when disabled
xccmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, takes the top plates' charge at p1e

* trim dac reference, 4 ua
xmdac ibdac vbi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ua

* pmos branches from vbp
xsvcn svcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 ua, 1 ua/um as the vbp replica
xcvcn vcn vcp svcn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, 1.5 ua/um as the pmos cascodes
xsvbn1 svbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 ua in three fingers, 1 ua/um as the vbp replica
xsvbn2 svbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsvbn3 svbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xcvbn vbn vcp svbn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 1.5 ua/um as the pmos cascodes
xscmr1 scmr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 ua in three fingers, 1 ua/um as the vbp replica
xscmr2 scmr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xscmr3 scmr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xccmr cmref vcp scmr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 1.5 ua/um as the pmos cascodes

* vcn: replica of a folding node at 0.26 v under an nmos cascode
xdcn vcn vcn rcn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.75 ua/um as the cascodes
xrcn rcn vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=32 $ 33.8 kohm, folding nodes at 0.26 to 0.27 v, which keeps the sinks clear of triode, where their noise rises
xcnoff vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off when disabled

* vbn: low-voltage cascode diode
xdbnc vbn vcn bnx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.75 ua/um as the nmos cascodes, holds bnx at a folding node's level
xdbn bnx vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2 ua/um as every vbn sink, wide enough to match the w=120 sinks within 1 %
xbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks off when disabled

* cmref: the same diode for the refresh of the common-mode loop
xdcrc cmref vcn crx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as vbn
xdcr crx cmref vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as vbn
xcroff cmref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off when disabled
xbnxoff bnx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the diode's inner node, which the falling gates leave below ground
xcrxoff crx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bnx

* start-up
* a weak pull-up holds sup high until the sinks' bias appears, and sup pulls vbp down meanwhile
xsuup sup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 ua
xsudn sup vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 ua at vbn, so sup falls once running
xsukick vbp sup suen vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few ua into the vbp diode
xsuen suen en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle when disabled

* vcmo = vdd/2
xdivon dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.3 kohm, matched to the nfet switch
xrdivt dtop vcmo vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=80.4 $ 81 kohm at tt
xrdivb vcmo dbot vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=80.4 $ 81 kohm at tt, 11 ua in the divider
xdivoff dbot en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 kohm
xcvcmo vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, takes the refresh charge of the cm loop
* vcmo is held at vdd, not at ground, so the divider's nfet switch takes the supply when disabled. The pfet
* switch would leak 0.28 ua through the divider at ff and 85 C, the nfet 0.2 na.
xcmooff vcmo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges the 1 pf in about 20 ns

* amplifier gates held off when disabled
* The amplifier has no enable of its own, and the cmfb and boost outputs that drive these gates float once the
* bias is off, so they are pulled to the rail that turns their devices off. Minimum devices load them least.
xcmcoff cmc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nmos steering gates, about 3 pf, empty in 30 ns
xbnpoff bnp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nmos cascode gates
xbnnoff bnn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nmos cascode gates
xbppoff bpp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos cascode gates
xbpnoff bpn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos cascode gates

.ends kirb_bias
