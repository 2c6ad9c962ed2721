kirb sampling network alone, charge onto the held top plates and input tracking

.param incm=0.9 step=0.2 ostep=0.2 delta=0.05
.param rhold=1e12
.csparam step={step}
.csparam ostep={ostep}
.csparam delta={delta}

vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
vdac vdd ibdac 0
xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp 0 0 0 vdd vdd vdd 0 kirb_bias

* phases, 1 ns edges: p1e opens at 60 ns, p1 at 275 ns, p2 closes at 280 ns
vp1 p1s 0 pwl(0 {vdd} 275n {vdd} 276n 0)
vp1b p1bs 0 pwl(0 0 275n 0 276n {vdd})
vp1e p1es 0 pwl(0 {vdd} 60n {vdd} 61n 0)
vp1eb p1ebs 0 pwl(0 0 60n 0 61n {vdd})
vp2 p2s 0 pwl(0 0 280n 0 281n {vdd})
vp2b p2bs 0 pwl(0 {vdd} 280n {vdd} 281n 0)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* input steps at 10 ns (switches closed) and 70 ns (top plates held)
vsrcp sp 0 pwl(0 {incm} 10n {incm} 11n {incm - step/2} 70n {incm - step/2} 71n {incm})
vsrcn sn 0 pwl(0 {incm} 10n {incm} 11n {incm + step/2} 70n {incm + step/2} 71n {incm})
rsp sp vinp 2k
rsn sn vinn 2k

* outputs driven as by the amplifier, ADC load, step at 290 ns in p2
vodrive odrive 0 pwl(0 0 290n 0 291n {ostep})
boutp drivep 0 v = v(vcmo) + v(odrive)/2
boutn driven 0 v = v(vcmo) - v(odrive)/2
routp drivep voutp 100
routn driven voutn 100
cloadp voutp 0 1p
cloadn voutn 0 1p

* top plates held as by the amplifier's virtual ground, stepped at 155 and 215 ns
* The level is an ideal source set to vcmi's operating point, because vcmi
* drifts for hundreds of ns after p1e opens and would add its drift to both charges.
vlevel level 0 0
vholdp topp holdp pwl(0 0 155n 0 156n {delta})
vholdn topn holdn pwl(0 0 215n 0 216n {delta})
rholdp holdp level {rhold}
rholdn holdn level {rhold}

xdut vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd 0 kirb_sampler

.control
set num_threads=1
op
let vcmi0 = v(vcmi)
set level = $&vcmi0

* tracking, top plates on vcmi through their switches
tran 0.01n 60n 0 0.05n
let qp = integ(vsrcp#branch)
let qn = integ(vsrcn#branch)
foreach side p n
  meas tran q0 find q{$side} at=10n
  meas tran q1 find q{$side} at=60n
  let level1 = q0 + (q1 - q0) * (1 - exp(-1))
  let level3 = q0 + (q1 - q0) * (1 - exp(-3))
  meas tran t1 when q{$side}=$&level1
  meas tran t3 when q{$side}=$&level3
  let tau = (t3 - t1) / 2 * 1e9
  echo "tau_ns = $&tau"
end

* held top plates
alterparam rhold=1m
reset
alter vlevel dc = $level
tran 0.01n 330n 0 0.05n
foreach side p n
  meas tran qs integ vhold{$side}#branch from=70n to=150n
  meas tran qf integ vhold{$side}#branch from=290n to=330n
  let cs = abs(qs) / (step/2) * 1e12
  let cf = abs(qf) / (ostep/2) * 1e12
  let ratio = cs / cf
  echo "cs_{$side}_pf = $&cs"
  echo "cf_{$side}_pf = $&cf"
  echo "charge_gain = $&ratio"
end

* each top node's total capacitance, in the sampling state after p1e opens
meas tran qtp integ vholdp#branch from=155n to=215n
meas tran qtn integ vholdn#branch from=215n to=275n
let ctopp = -qtp / delta * 1e12
let ctopn = -qtn / delta * 1e12
echo "ctop_p_pf = $&ctopp"
echo "ctop_n_pf = $&ctopn"
.endc
.end
