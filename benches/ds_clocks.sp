kirb clock phases, input at common mode, clocks running
.include spice/kirb.spice
.param incm=0.9

* supply, reference, control
vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* bench phases, 95 ns at 50 % in 200 ns
vclk1 clk1 0 pulse(0 {vdd} 0 1n 1n 94n 200n)
vclk2 clk2 0 pulse(0 {vdd} 100n 1n 1n 94n 200n)

vsrcp sp 0 {incm}
vsrcn sn 0 {incm}
rsp sp vinp 2k
rsn sn vinn 2k
cloadp voutp 0 1p
cloadn voutn 0 1p

xdut vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd 0 kirb

* both phases are low at t = 0, so the top plates touch only capacitors, gates and off switches and
* the operating point leaves them to leakage; the initial point holds them near vcmi, where the first
* p1 puts them (left free, one mismatch sample at ff started at 24 V and never recovered)
.ic v(xdut.topp)={vdd/3} v(xdut.topn)={vdd/3}

* the edges are read in the fourth period, with the next p1 rising in the fifth
.control
set num_threads=1
option method=gear
save v(xdut.p1) v(xdut.p1e) v(xdut.p2)
tran 0.01n 1u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(xdut.p1) v(xdut.p1e) v(xdut.p2)
.endc
.end
