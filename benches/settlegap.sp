kirb settlegap, the settle testbench's 1.0 V output steps with both clocks high for width ns of each 100 ns half period
.include spice/kirb.spice
.param incm=0.9
* high time of clk1 and clk2 at vdd/2, in ns; the gap between the phases is 100 - width (100: complementary clocks)
.param width=100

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

* 1 ns edges, each rising at the start of its half period and falling width ns later; nine plain periods,
* which bring the output common mode to vcmo, then two measured ones whose clk2 stays high for 500 ns
vclk1 clk1 0 pwl(0 0 0.001n 0 1n {vdd} {width*1n} {vdd} {width*1n+1n} 0
+ 200n 0 201n {vdd} {200n+width*1n} {vdd} {201n+width*1n} 0
+ 400n 0 401n {vdd} {400n+width*1n} {vdd} {401n+width*1n} 0
+ 600n 0 601n {vdd} {600n+width*1n} {vdd} {601n+width*1n} 0
+ 800n 0 801n {vdd} {800n+width*1n} {vdd} {801n+width*1n} 0
+ 1000n 0 1001n {vdd} {1000n+width*1n} {vdd} {1001n+width*1n} 0
+ 1200n 0 1201n {vdd} {1200n+width*1n} {vdd} {1201n+width*1n} 0
+ 1400n 0 1401n {vdd} {1400n+width*1n} {vdd} {1401n+width*1n} 0
+ 1600n 0 1601n {vdd} {1600n+width*1n} {vdd} {1601n+width*1n} 0
+ 1800n 0 1801n {vdd} {1800n+width*1n} {vdd} {1801n+width*1n} 0
+ {2500n-width*1n} 0 {2501n-width*1n} {vdd} 2500n {vdd} 2501n 0)
vclk2 clk2 0 pwl(0 0 100n 0 101n {vdd} {100n+width*1n} {vdd} {101n+width*1n} 0
+ 300n 0 301n {vdd} {300n+width*1n} {vdd} {301n+width*1n} 0
+ 500n 0 501n {vdd} {500n+width*1n} {vdd} {501n+width*1n} 0
+ 700n 0 701n {vdd} {700n+width*1n} {vdd} {701n+width*1n} 0
+ 900n 0 901n {vdd} {900n+width*1n} {vdd} {901n+width*1n} 0
+ 1100n 0 1101n {vdd} {1100n+width*1n} {vdd} {1101n+width*1n} 0
+ 1300n 0 1301n {vdd} {1300n+width*1n} {vdd} {1301n+width*1n} 0
+ 1500n 0 1501n {vdd} {1500n+width*1n} {vdd} {1501n+width*1n} 0
+ 1700n 0 1701n {vdd} {1700n+width*1n} {vdd} {1701n+width*1n} 0
+ 1900n 0 1901n {vdd} 2400n {vdd} 2401n 0
+ {2600n-width*1n} 0 {2601n-width*1n} {vdd} {3100n-width*1n} {vdd} {3101n-width*1n} 0)

* +0.25 V and -0.25 V differential, changed as p1 begins
vsrcp sp 0 pwl(0 {incm} 1800n {incm} 1801n {incm+0.125} {2500n-width*1n} {incm+0.125} {2501n-width*1n} {incm-0.125})
vsrcn sn 0 pwl(0 {incm} 1800n {incm} 1801n {incm-0.125} {2500n-width*1n} {incm-0.125} {2501n-width*1n} {incm+0.125})
rsp sp vinp 2k
rsn sn vinn 2k

* adc sampling load
cloadp voutp 0 1p
cloadn voutn 0 1p

xdut vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd 0 kirb

* both phases are low at t = 0; the initial point holds the top plates near vcmi, as in the settle testbench
.ic v(xdut.topp)={vdd/3} v(xdut.topn)={vdd/3}

.control
set num_threads=1
option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
save v(clk2) v(xdut.p2) v(voutp) v(voutn)
tran 0.05n 3.01u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settlegap.txt v(clk2) v(xdut.p2) v(voutp) v(voutn)
.endc
.end
