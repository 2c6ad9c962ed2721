* sampling state just after p1e opens: bottom plates on the source, outputs
* shorted, top plates floating, phases driven straight from the bench
.param incm=0.9

vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}

vsrcp sp 0 dc {incm} ac 0
vsrcn sn 0 dc {incm} ac 0
rsp sp vinp 2k
rsn sn vinn 2k
cloadp voutp 0 1p
cloadn voutn 0 1p

xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd 0 kirb_bias
xsamp vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd 0 kirb_sampler
xota topn topp voutp voutn foldp foldn cmc bnp bnn bnp bnn bpp bpn bpp bpn vbn vbp vcn vcp vdd 0 kirb_ota
xcmfb voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd 0 kirb_cmfb
xdac trim4 trim3 trim2 trim1 trim0 foldp foldn ibdac vdd 0 kirb_trimdac

* charge injection into the floating top plates
itopp 0 topp dc 0 ac 0
itopn 0 topn dc 0 ac 0

* bench-only dc paths for the floating top plates and cmc
rdcp topp vcmi 100meg noisy=0
rdcn topn vcmi 100meg noisy=0
bservo servo 0 v = v(cmref) + 30 * ((v(voutp) + v(voutn)) / 2 - v(vcmo))
rservo servo cmc 10g noisy=0
