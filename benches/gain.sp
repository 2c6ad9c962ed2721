kirb main amplifier dc gain with output servo

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
ven en 0 {vdd}
vdac vdd ibdac 0

xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd vss kirb_bias
xota inp inn outp outn foldp foldn cmc bnp bnn bnp bnn bpp bpn bpp bpn vbn vbp vcn vcp vdd vss kirb_ota
cloadp outp 0 1p
cloadn outn 0 1p

* input drive
vac drive 0 dc 0 ac 1
einp inp vcmi drive 0 0.5
einn inn vcmi drive 0 -0.5

* output servo
* Each output is pulled towards vcmo +- target/2 through 5 mS that acts at dc
* only (1e9 s filter), so the operating point converges at every corner and
* the ac gain at 1 Hz is unloaded. A voltage servo closed around the amplifier
* does not converge at -20 C.
.param target=0
efiltp fpraw 0 outp 0 1
rfiltp fpraw fp 1g
cfiltp fp 0 1
efiltn fnraw 0 outn 0 1
rfiltn fnraw fn 1g
cfiltn fn 0 1
bservop 0 outp i = 5m*(v(vcmo) + target/2 - v(fp))
bservon 0 outn i = 5m*(v(vcmo) - target/2 - v(fn))

* cmc is stepped from the control section until the servo carries no
* common-mode current, which is where the common-mode feedback would hold it
vcmc cmc cmref 0

* vac's dc value is then stepped until the servo carries no differential current
* either, so that a mismatch sample's own offset is cancelled at the inputs, as
* the stage's feedback cancels it, instead of being held by the servo, which
* missed its target by up to 1.3 mV at 5 mS

.control
set num_threads=1
let ok = 1
let dcdb = 1000
let stepdb = 1000
let tailvsd = 0
foreach point -0.7 0 0.7 -1.0 1.0
  alterparam target = $point
  reset
  destroy all

  * two trial values of cmc, then the interpolated one
  alter vac dc = 0
  alter vcmc dc = 0
  op
  let cmerr0 = (v(outp) + v(outn))/2 - v(vcmo)
  set plot0 = $curplot
  alter vcmc dc = 10m
  op
  let cmerr1 = (v(outp) + v(outn))/2 - v(vcmo)
  let shift = -{$plot0}.cmerr0*10m/(cmerr1 - {$plot0}.cmerr0)
  alter vcmc dc = $&shift
  op

  * the same for the differential input, from the servo's point and one 10 uV off it
  let outd0 = v(outp) - v(outn)
  set plotd = $curplot
  alter vac dc = 10u
  op
  let outd1 = v(outp) - v(outn)
  let vos = 10u*($point - {$plotd}.outd0)/(outd1 - {$plotd}.outd0)
  set vosplot = $curplot
  alter vac dc = $&vos
  op
  let outd = v(outp) - v(outn)
  let cmerr = (v(outp) + v(outn))/2 - v(vcmo)
  let vsd = v(vdd) - v(xota.tail)
  set opplot = $curplot

  ac lin 1 1 1
  let gain = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
  set acplot = $curplot

  setplot const
  let gain = {$acplot}.gain
  let outd = {$opplot}.outd
  let cmerr = {$opplot}.cmerr
  let vsd = {$opplot}.vsd
  let vos = {$vosplot}.vos
  echo "point $point: gain $&gain dB, output $&outd V, common-mode error $&cmerr V, input correction $&vos V"
  if abs(outd - $point) > 1m
    echo "servo missed the differential target"
    let ok = 0
  end
  if abs(cmerr) > 1m
    echo "servo missed the common mode"
    let ok = 0
  end
  if abs($point) < 0.8
    let dcdb = min(dcdb, gain)
  else
    let stepdb = min(stepdb, gain)
  end
  if $point = 0
    let tailvsd = vsd
  end
end
setplot const
if ok = 1
  echo "dc_db = $&dcdb"
  echo "dc_step_db = $&stepdb"
  echo "tail_vsd = $&tailvsd"
end
.endc
.end
