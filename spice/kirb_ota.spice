.subckt kirb_ota inp inn outp outn foldp foldn cmc bnp bnn gnp gnn bpp bpn gpp gpn vbn vbp vcn vcp vdd vss

* tail
xtail1_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 400 ua in all, 1 ua/um as the vbp replica, vdsat 0.16 v; 10 um fingers as drawn
xtail1_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail1_20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half
xtail2_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xtail2_20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger

* input pair, eight fingers a side
* the bulk sits on the tail so that the pair's vsg matches the vcmi replica, which has no body effect
xpa1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 1 ua/um, near weak inversion, gm/id 13
xpa2 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa3 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa4 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa5 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa6 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa7 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpa8 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb1 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as inp side
xpb2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb3 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb4 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb5 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb6 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb7 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger
xpb8 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ finger

* sinks, 400 ua a side
* they carry the whole tail current, so the slewing side keeps its cascode on and its boost amplifier out of saturation
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 2 ua/um, vdsat 0.17 v, l=2 against flicker noise
xsteerp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ common-mode share, 160 ua at cmc = cmref
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ as p side
xsteern foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ as p side

* nmos cascodes, gates from boostn
xcasnp outp gnp foldp vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ 3.7 ua/um as the vcn replica, vdsat 0.11 v
xcasnn outn gnn foldn vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ as p side

* pmos cascodes, gates from boostp
xcaspp outp gpp upp vdd sky130_fd_pr__pfet_01v8 w=133 l=0.35 ad=38.57 as=38.57 pd=266.6 ps=266.6 $ short for a light load on boostp, 1.5 ua/um as the vcp replica
xcaspn outn gpn upn vdd sky130_fd_pr__pfet_01v8 w=133 l=0.35 ad=38.57 as=38.57 pd=266.6 ps=266.6 $ as p side

* sources
xsrcp_1 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 ua, 1 ua/um as the tail
xsrcp_2 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_3 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_4 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_5 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_6 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_7 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_8 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_9 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_10 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_11 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_12 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_13 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_14 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_15 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_16 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_17 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_18 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_19 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcp_20 upp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_1 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as p side
xsrcn_2 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_3 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_4 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_5 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_6 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_7 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_8 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_9 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_10 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_11 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_12 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_13 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_14 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_15 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_16 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_17 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_18 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_19 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger
xsrcn_20 upn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger

* load
* spare settling is traded for a lower noise bandwidth, which sets the thermal noise of the sinks and of boostn at the output;
* 1.75 pf a side leaves the step settled within 90 ns of clk2 with complementary clocks at ss and 85 c
xcloadp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 1.75 pf in all with the three below
xcloadp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf
xcloadn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pf

* gain boosting, each amplifier inverts from the cascode's source to its gate
xboostn foldn foldp bnp bnn vbn vbp vcn vcp vdd vss kirb_boostn
xboostp upn upp bpp bpn vbn vbp vcn vcp vdd vss kirb_boostp
.ends kirb_ota
