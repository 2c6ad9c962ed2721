kirb common-mode step, no differential input, through 2 kohm, clocks running
.include spice/kirb.spice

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

* both inputs at the same level, stepped at the start of p1 from 0.9 V to the ends of the input
* common-mode range, once the common-mode loop has brought the outputs to vcmo
vsrc sp 0 pwl(0 0.9 1799n 0.9 1800n 1.3 2599n 1.3 2600n 0.5)
vsrcn sn sp 0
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
wrdata cmstep.txt v(sp) v(voutp) v(voutn)
.endc
.end
