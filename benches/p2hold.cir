* amplifying phase held: clk2 high, clk1 low, blocks wired as in kirb.spice
* but with the amplifier outputs and the boost outputs on probe sources
.param incm=0.9

vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
vclk1 clk1 0 0
vclk2 clk2 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

vsrcp sp 0 dc {incm} ac 0
vsrcn sn 0 dc {incm} ac 0
rsp sp vinp 2k
rsn sn vinn 2k
cloadp voutp 0 1p
cloadn voutn 0 1p

xclk clk1 clk2 en p1 p1b p1e p1eb p2 p2b vdd 0 kirb_clkgen
xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd 0 kirb_bias
xsamp vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd 0 kirb_sampler
xota topn topp aoutp aoutn foldp foldn cmc bnp bnn gnp gnn bpp bpn gpp gpn vbn vbp vcn vcp vdd 0 kirb_ota
xcmfb voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd 0 kirb_cmfb
xdac trim4 trim3 trim2 trim1 trim0 foldp foldn ibdac vdd 0 kirb_trimdac

* tian probes, zero in dc, silent until a run drives them
vmainp aoutp voutp dc 0 ac 0
vmainn aoutn voutn dc 0 ac 0
imainp 0 aoutp dc 0 ac 0
imainn 0 aoutn dc 0 ac 0
vbnp bnp gnp dc 0 ac 0
vbnn bnn gnn dc 0 ac 0
ibnp 0 bnp dc 0 ac 0
ibnn 0 bnn dc 0 ac 0
vbpp bpp gpp dc 0 ac 0
vbpn bpn gpn dc 0 ac 0
ibpp 0 bpp dc 0 ac 0
ibpn 0 bpn dc 0 ac 0

* bench-only dc paths, 10^4 times below 1/gmin, stiff against junction leakage at 85 C: the source of vcmi - vcmo holds
* the inputs at vcmi when the outputs sit at vcmo, as in a running p2
edcp dcp voutp vcmi vcmo 1
rdcp dcp topp 100meg noisy=0
edcn dcn voutn vcmi vcmo 1
rdcn dcn topn 100meg noisy=0
* the shorted bottom plates sit at the source common mode, as after a real p1
rbotp xsamp.botp sp 100meg noisy=0
rbotn xsamp.botn sn 100meg noisy=0

* slow bench servo on cmc in place of the switched-capacitor refresh
bservo servo 0 v = v(cmref) + 30 * ((v(voutp) + v(voutn)) / 2 - v(vcmo))
rservo servo cmc 10g noisy=0

* starting guess: without it Newton fails on some mismatch samples at ff and -20 C, and ngspice's transient
* fallback stops at outputs 130 mV high, long before the 10 gohm servo pulls them in
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(topp)={vdd/3} v(topn)={vdd/3}
