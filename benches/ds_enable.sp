kirb enable, supply steady, en low for five periods then high, clocks running
.include spice/kirb.spice
.param incm=0.9

vdd vdd 0 {vdd}
* The reference current falls to zero over the last 0.2 V below vref, as a mirror output's would. An ideal
* source drives iref to some 70 V while en is low, because the disabled bias leaves the pin no path.
biref vref iref i=10u*min(1, max(0, (v(vref)-v(iref))/0.2))
vref vref 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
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

* 40 periods, 35 of them after en rises
* reltol is tightened tenfold, because at the default the output common mode wandered by up to 1 mV from period
* to period and moved by 1.7 mV between gear and trapezoidal integration at ff, a third of the 5 mV band
.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(voutp) v(voutn) v(xdut.vcmo) i(vdd)
tran 0.1n 8u 0 1n
wrdata enable.txt v(vdd) v(en) v(voutp) v(voutn) v(xdut.vcmo) i(vdd)
.endc
.end
