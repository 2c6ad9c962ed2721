kirb settle, 1.0 V, full-scale and +-50 mV output steps with p2 stretched to 500 ns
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

* nine plain periods, which bring the output common mode to vcmo, then six measured ones whose p2 lasts 500 ns
vclk1 clk1 0 pwl(0 0 0.001n 0 1n {vdd} 95n {vdd} 96n 0
+ 200n 0 201n {vdd} 295n {vdd} 296n 0
+ 400n 0 401n {vdd} 495n {vdd} 496n 0
+ 600n 0 601n {vdd} 695n {vdd} 696n 0
+ 800n 0 801n {vdd} 895n {vdd} 896n 0
+ 1000n 0 1001n {vdd} 1095n {vdd} 1096n 0
+ 1200n 0 1201n {vdd} 1295n {vdd} 1296n 0
+ 1400n 0 1401n {vdd} 1495n {vdd} 1496n 0
+ 1600n 0 1601n {vdd} 1695n {vdd} 1696n 0
+ 1800n 0 1801n {vdd} 1895n {vdd} 1896n 0
+ 2405n 0 2406n {vdd} 2500n {vdd} 2501n 0
+ 3010n 0 3011n {vdd} 3105n {vdd} 3106n 0
+ 3615n 0 3616n {vdd} 3710n {vdd} 3711n 0
+ 4220n 0 4221n {vdd} 4315n {vdd} 4316n 0
+ 4825n 0 4826n {vdd} 4920n {vdd} 4921n 0)
vclk2 clk2 0 pwl(0 0 100n 0 101n {vdd} 195n {vdd} 196n 0
+ 300n 0 301n {vdd} 395n {vdd} 396n 0
+ 500n 0 501n {vdd} 595n {vdd} 596n 0
+ 700n 0 701n {vdd} 795n {vdd} 796n 0
+ 900n 0 901n {vdd} 995n {vdd} 996n 0
+ 1100n 0 1101n {vdd} 1195n {vdd} 1196n 0
+ 1300n 0 1301n {vdd} 1395n {vdd} 1396n 0
+ 1500n 0 1501n {vdd} 1595n {vdd} 1596n 0
+ 1700n 0 1701n {vdd} 1795n {vdd} 1796n 0
+ 1900n 0 1901n {vdd} 2400n {vdd} 2401n 0
+ 2505n 0 2506n {vdd} 3005n {vdd} 3006n 0
+ 3110n 0 3111n {vdd} 3610n {vdd} 3611n 0
+ 3715n 0 3716n {vdd} 4215n {vdd} 4216n 0
+ 4320n 0 4321n {vdd} 4820n {vdd} 4821n 0
+ 4925n 0 4926n {vdd} 5425n {vdd} 5426n 0)

* +0.25 V, -0.25 V, +0.175 V, -0.175 V, +12.5 mV and -12.5 mV differential, changed as p1 begins
* the last two steps are small enough that the pair never slews, so the boost loops settle from the start of p2
vsrcp sp 0 pwl(0 {incm} 1800n {incm} 1801n {incm+0.125} 2405n {incm+0.125} 2406n {incm-0.125}
+ 3010n {incm-0.125} 3011n {incm+0.0875} 3615n {incm+0.0875} 3616n {incm-0.0875}
+ 4220n {incm-0.0875} 4221n {incm+0.00625} 4825n {incm+0.00625} 4826n {incm-0.00625})
vsrcn sn 0 pwl(0 {incm} 1800n {incm} 1801n {incm-0.125} 2405n {incm-0.125} 2406n {incm+0.125}
+ 3010n {incm+0.125} 3011n {incm-0.0875} 3615n {incm-0.0875} 3616n {incm+0.0875}
+ 4220n {incm+0.0875} 4221n {incm-0.00625} 4825n {incm-0.00625} 4826n {incm+0.00625})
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
option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
save v(voutp) v(voutn) v(xdut.foldp) v(xdut.foldn) v(xdut.xota.upp) v(xdut.xota.upn)
tran 0.05n 5.43u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(voutp) v(voutn) v(xdut.foldp) v(xdut.foldn) v(xdut.xota.upp) v(xdut.xota.upn)
.endc
.end
