kirb biasramp, 50 us supply ramp with clocks held in the sampling state, then en low for 2 us
.include spice/kirb.spice
.param incm=0.9

vdd vdd 0 pwl(0 0 50u {vdd})
* the reference current falls to zero over the last 0.2 V below vref, as a mirror output's would, because an
* ideal source drives iref far above the supply while the bias is off
biref vref isense i=10u*min(1, max(0, (v(vref)-v(isense))/0.2))
vsenseref isense iref 0
vref vref 0 pwl(0 0 50u {vdd})
ven en 0 pwl(0 0 50u {vdd} 60u {vdd} 60.001u 0 62u 0 62.001u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk1 clk1 0 pwl(0 0 50u {vdd})
vclk2 clk2 0 0

vsrcp sp 0 {incm}
vsrcn sn 0 {incm}
rsp sp vinp 2k
rsn sn vinn 2k
cloadp voutp 0 1p
cloadn voutn 0 1p

* bench copies of two bias lines, read outside the drawn bias: the vbn diode (15 um at 2 ua/um) and one 10 um
* finger of the vbp diode (1 ua/um), each drain held at the level of the diode's own drain
xcopyn copyn xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
vsensen copyn copynd 0
ecopyn copynd 0 xdut.xbias.bnx 0 1
xcopyp copyp xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsensep copypd copyp 0
ecopyp copypd 0 xdut.xbias.bpx 0 1

xdut vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd 0 kirb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsenseref) i(vsensen) i(vsensep) v(vdd) v(xdut.vcn) v(xdut.vcp) v(xdut.bnp) v(xdut.bnn) v(xdut.bpp) v(xdut.bpn)
tran 10n 72u 0 50n
wrdata biasramp.txt i(vsenseref) i(vsensen) i(vsensep) v(vdd) v(xdut.vcn) v(xdut.vcp) v(xdut.bnp) v(xdut.bnn) v(xdut.bpp) v(xdut.bpn)
.endc
.end
