kirb stage, input staircase through 2 kohm, clocks running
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

* staircase, a level a period, changed at the start of p1
* it starts after nine plain periods, once the common-mode loop has brought the outputs to vcmo
.param a=0.175
vsrcp sp 0 pwl(0 {incm}
+ 1799n {incm} 1800n {incm+a/2} 1999n {incm+a/2} 2000n {incm-a/2} 2199n {incm-a/2}
+ 2200n {incm+a/4} 2399n {incm+a/4} 2400n {incm-a/4} 2599n {incm-a/4}
+ 2600n {incm+3*a/8} 2799n {incm+3*a/8} 2800n {incm-3*a/8} 2999n {incm-3*a/8}
+ 3000n {incm+a/8} 3199n {incm+a/8} 3200n {incm-a/8} 3399n {incm-a/8}
+ 3400n {incm})
vsrcn sn 0 pwl(0 {incm}
+ 1799n {incm} 1800n {incm-a/2} 1999n {incm-a/2} 2000n {incm+a/2} 2199n {incm+a/2}
+ 2200n {incm-a/4} 2399n {incm-a/4} 2400n {incm+a/4} 2599n {incm+a/4}
+ 2600n {incm-3*a/8} 2799n {incm-3*a/8} 2800n {incm+3*a/8} 2999n {incm+3*a/8}
+ 3000n {incm-a/8} 3199n {incm-a/8} 3200n {incm+a/8} 3399n {incm+a/8}
+ 3400n {incm})
rsp sp vinp 2k
rsn sn vinn 2k

* adc sampling load
cloadp voutp 0 1p
cloadn voutn 0 1p

xdut vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd 0 kirb

* both phases are low at t = 0, so the top plates touch only capacitors, gates and off switches and
* the operating point leaves them to leakage; the initial point holds them near vcmi, where the first
* p1 puts them (left free, one mismatch sample at ff started at 24 V and never recovered)
.ic v(xdut.topp)={vdd/3} v(xdut.topn)={vdd/3}

.control
set num_threads=1
option method=gear
tran 0.1n 3.4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(sp) v(sn) v(voutp) v(voutn) i(vdd)
.endc
.end
