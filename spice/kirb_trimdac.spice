.subckt kirb_trimdac trim4 trim3 trim2 trim1 trim0 foldp foldn ibdac vdd vss

* reference diode
* each unit carries 3.1 / 8 of the ibdac current (1.55 uA at 4 uA), so the unit width sets the step
xref1 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps ibdac at 0.7 V or more (ss -20 C 1.7 V) for the bias sink
xref2 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four diode fingers
xref3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four diode fingers
xref4 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four diode fingers

* unit sources
xunit1 bit0 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ long and in moderate inversion for matching, 3.1 um for 0.8 mv a step at the pair's gm
xunit2 bit1 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit3 bit1 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit4 bit2 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit5 bit2 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit6 bit2 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit7 bit2 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit8 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit9 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit10 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit11 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit12 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit13 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit14 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit
xunit15 bit3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ one unit

* magnitude steering
* a clear bit dumps its unit to vss, which moves the unit current by only about 0.1 % per 0.1 V of drain
* and a dumped unit reaches no folding node, so only steered units need their drains at the folding level
xon0 bit0 trim0 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes 0.2 V with full gate drive
xoff0 bit0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xon1 bit1 trim1 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes 0.2 V with full gate drive
xoff1 bit1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xon2 bit2 trim2 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes 0.2 V with full gate drive
xoff2 bit2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xon3 bit3 trim3 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes 0.2 V with full gate drive
xoff3 bit3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* sign steering
xsignp bus trimb4 foldp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, adds little to the folding node
xsignn bus trim4 foldn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, adds little to the folding node

* complements
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum
xinvn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum
xinvp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum

.ends kirb_trimdac
