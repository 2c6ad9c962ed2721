kirb startup, 5 us supply ramp with clocks running, then en low for 1 us
.include spice/kirb.spice
.param incm=0.9

vdd vdd 0 pwl(0 0 5u {vdd})
* the reference current falls to zero over the last 0.2 V below vref, as a mirror output's would, because an
* ideal source drives iref far above the supply while the bias is off
biref vref iref i=10u*min(1, max(0, (v(vref)-v(iref))/0.2))
vref vref 0 pwl(0 0 5u {vdd})
ven en 0 pwl(0 0 5u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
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

* at the default reltol of 1e-3 the output common mode read 1.5 mV low at ff; make startup-tolerance runs this
* deck again at half of this reltol and moved the row by at most 0.016 mV
.options reltol=1.25e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(xdut.vcmo) @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xdbn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xdci.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmcp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsvcn.msky130_fd_pr__pfet_01v8[id] v(vdd) v(xdut.vcn) v(xdut.vcp) v(xdut.bnp) v(xdut.bnn) v(xdut.bpp) v(xdut.bpn) v(xdut.foldp) v(xdut.foldn) v(xdut.xbias.bnx) v(xdut.cmc) v(xdut.cmref)
tran 0.1n 10u 0 1n
wrdata startup.txt v(voutp) v(voutn) v(xdut.vcmo) @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xdbn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xdci.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmcp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsvcn.msky130_fd_pr__pfet_01v8[id] v(vdd) v(xdut.vcn) v(xdut.vcp) v(xdut.bnp) v(xdut.bnn) v(xdut.bpp) v(xdut.bpn) v(xdut.foldp) v(xdut.foldn) v(xdut.xbias.bnx) v(xdut.cmc) v(xdut.cmref)
.endc
.end
