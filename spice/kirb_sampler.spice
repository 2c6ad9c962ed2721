.subckt kirb_sampler vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd vss

* input switches
xinpn vinp p1 botp vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ with the pfet, 280 ohm worst at ss -20 C 1.7 V
xinpp vinp p1b botp vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ alone conducts near 0.95 V, wider adds more junction than it saves
xinnn vinn p1 botn vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as vinp side
xinnp vinn p1b botn vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ as vinp side

* sampling capacitors
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim
xcsn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pf at nominal mim

* feedback capacitors
xcfp topp voutp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ one sampling unit, gain 4
xcfn topn voutn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ one sampling unit, gain 4

* bottom-plate short
xshn botp p2 botn vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ with the pfet, 270 ohm worst, its noise adds in p2
xshp botp p2b botn vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ alone conducts near 0.95 V

* top-plate switches
xtopp topp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 42 ohm at ss -20 C, in series with the input during tracking
xtopn topn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 42 ohm at ss -20 C, in series with the input during tracking

* the dummies take back the half of the channel charge that the top-plate switch leaves on the top plate
* p1eb is made from p1e in the clock generator, so a dummy never turns on before its switch is off
xdump topp p1eb topp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of the top-plate switch
xdumn topn p1eb topn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of the top-plate switch

* output reset
xrstn voutp p1 voutn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the pfet, 920 ohm worst at ss -20 C near vdd/2
xrstp voutp p1b voutn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the nfet for the weaker lvt pfet

.ends kirb_sampler
