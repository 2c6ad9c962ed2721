kirb standby, en low after a run with en high, clocks running and the input moving
.include spice/kirb.spice
.param incm=0.9

vdd vdd 0 {vdd}
* the reference current falls to zero over the last 0.2 V below vref, as a mirror output's would, because an
* ideal source drives iref far above the supply while the bias is off
biref vref iref i=10u*min(1, max(0, (v(vref)-v(iref))/0.2))
vref vref 0 {vdd}
* en falls in the middle of p2, where the guard delays set the end of the phase
ven en 0 pwl(0 {vdd} 1.55u {vdd} 1.551u 0)
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk1 clk1 0 pulse(0 {vdd} 0 1n 1n 94n 200n)
vclk2 clk2 0 pulse(0 {vdd} 100n 1n 1n 94n 200n)

* 0.2 V differential sine, asynchronous to the clocks
vsrcp sp 0 sin({incm} 0.1 1.25meg)
vsrcn sn 0 sin({incm} -0.1 1.25meg)
rsp sp vinp 2k
rsn sn vinn 2k
cloadp voutp 0 1p
cloadn voutn 0 1p

xdut vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd 0 kirb

* both phases are low at t = 0, so the top plates touch only capacitors, gates and off switches and
* the operating point leaves them to leakage; the initial point holds them near vcmi, where the first
* p1 puts them (left free, one mismatch sample at ff started at 24 V and never recovered)
.ic v(xdut.topp)={vdd/3} v(xdut.topn)={vdd/3}

* en low for 8.45 us, by which the supply current falls by less than 0.3 % a window of three periods at ff
.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.p1) v(xdut.p1e) v(xdut.p2) i(vdd) i(vsrcp) i(vsrcn)
tran 0.1n 10u 0 1n
wrdata standby.txt v(en) v(xdut.p1) v(xdut.p1e) v(xdut.p2) i(vdd) i(vsrcp) i(vsrcn)
.endc
.end
