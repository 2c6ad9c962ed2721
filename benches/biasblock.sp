kirb bias alone, 50 us supply ramp, then en low for 2 us, loaded by the core's gates and the trim dac

vdd vdd 0 pwl(0 0 50u {vdd})
vss vss 0 0
ven drive 0 pwl(0 0 50u {vdd} 60u {vdd} 60.001u 0 62u 0 62.001u {vdd})
ren drive en 1k

* the reference current falls to zero over the last 0.2 V below vref, as a mirror output's would, because an
* ideal source drives iref far above the supply while the bias is off
biref vref iref i=10u*min(1, max(0, (v(vref)-v(iref))/0.2))
vref vref 0 pwl(0 0 50u {vdd})

xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd vss kirb_bias

* trim dac at code 0 on ibdac
vibdac dacin ibdac 0
xdac 0 0 0 0 0 foldp foldn dacin vdd vss kirb_trimdac
vfoldp foldp 0 0.26
vfoldn foldn 0 0.26

* gate capacitance of the core's devices on each line, W L at 8.4 fF/um2
cvbp vbp vdd 7.3p
cvbn vbn 0 4.5p
cvcp vcp vdd 90f
cvcn vcn 0 50f
ccmc cmc 0 2.7p
cbnp bnp 0 240f
cbnn bnn 0 240f
cbpp bpp vdd 410f
cbpn bpn vdd 410f

* the cmfb's and the sampler's switches on vcmo, cmref and vcmi
cvcmo vcmo 0 5f
ccmref cmref 0 5f
cvcmi vcmi 0 50f

* Amplifier outputs that drive cmc and the cascode gates, standing at their levels while enabled. Once the
* bias is off these outputs float, and the holds pull the gates to their rails.
rcmc cmc cmref 1meg
rbnp bnp vcn 1meg
rbnn bnn vcn 1meg
rbpp bpp vcp 1meg
rbpn bpn vcp 1meg

.control
set num_threads=1
tran 10n 72u 0 50n
linearize v(vdd) i(vibdac) v(vcmo) v(xbias.bnx) v(xbias.crx) v(xbias.bpx) v(xbias.rci)

* after the ramp and after en returns: ibdac, vcmo, the replica folding nodes of vbn and cmref, the vbp
* diode's replica upper folding node and vcmi's replica tail, each against its design value
let worst = 0
foreach at 59u 71u
  let k = $at / 10n
  let supply = v(vdd)[k]
  let errors = 100*abs(i(vibdac)[k]/4u - 1)
  let errors = max(errors, 100*abs(v(vcmo)[k]/(supply/2) - 1))
  let errors = max(errors, 100*abs(v(xbias.bnx)[k]/0.26 - 1))
  let errors = max(errors, 100*abs(v(xbias.crx)[k]/0.26 - 1))
  let errors = max(errors, 100*abs((supply - v(xbias.bpx)[k])/0.22 - 1))
  let errors = max(errors, 100*abs((supply - v(xbias.rci)[k])/0.37 - 1))
  let worst = max(worst, errors)
end
echo "bias_error_pct = $&worst"
.endc
.end
