* sampling network alone in the state just after p1e opens, for cs and cf
* the amplifier is left out, because in this state it feeds the outputs back into the top plates
.param incm=0.9

vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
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

xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp 0 0 0 vdd vdd vdd 0 kirb_bias
xsamp vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd 0 kirb_sampler
vdac vdd ibdac 0

* charge into the floating top plates and into the outputs
itopp 0 topp dc 0 ac 0
itopn 0 topn dc 0 ac 0
ioutp 0 voutp dc 0 ac 0
ioutn 0 voutn dc 0 ac 0

* bench-only dc paths for the floating top plates and the outputs
rdcp topp vcmi 100meg noisy=0
rdcn topn vcmi 100meg noisy=0
rdop voutp vcmo 100meg noisy=0
rdon voutn vcmo 100meg noisy=0
