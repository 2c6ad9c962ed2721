.subckt kirb_cmfb voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd vss

* sensing capacitors, mim top plate on cmc
xccp cmc voutp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 ff at nominal mim
xccn cmc voutn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 ff at nominal mim

* refresh capacitors, mim top plate on the cmc side
* twice cc, so that each p2 removes about a third of the common-mode error against the gate
* capacitance of the amplifier's cmc devices, and start-up settles in about eight periods
xcrp crp_cmc crp_out sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 ff at nominal mim
xcrn crn_cmc crn_out sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 ff at nominal mim

* p1 refresh to vcmo and cmref
xr1opn crp_out p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, mid-rail level at ss -20 C
xr1opp crp_out p1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 17 kohm pair worst, 4 ns with 200 ff
xr1cpn crp_cmc p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, injects onto cm only
xr1cpp crp_cmc p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, injects onto cm only
xr1onn crn_out p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr1onp crn_out p1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr1cnn crn_cmc p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr1cnp crn_cmc p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side

* p2 across output and cmc
xr2opn crp_out p2 voutp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, output near vdd/2
xr2opp crp_out p2b voutp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the upper output swing
xr2cpn crp_cmc p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, injects onto cm only
xr2cpp crp_cmc p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, injects onto cm only
xr2onn crn_out p2 voutn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr2onp crn_out p2b voutn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr2cnn crn_cmc p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side
xr2cnp crn_cmc p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as p side

.ends kirb_cmfb
