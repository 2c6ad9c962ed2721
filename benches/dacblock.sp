kirb trim dac alone, every code from -15 to +15 into folding nodes held at 0.26 V

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
ven en 0 {vdd}

* cmc and the cascode gates, which other blocks drive, tied to their references
xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmref vcn vcn vcp vcp vdd vss kirb_bias
xdac trim4 trim3 trim2 trim1 trim0 foldp foldn ibdac vdd vss kirb_trimdac

* the folding nodes at the level that the boost amplifier holds
vfoldp foldp 0 0.26
vfoldn foldn 0 0.26

* trim word in sign and magnitude, decoded from one swept code, through the tester's 1 kohm
vcode code 0 0
bmagnitude magnitude 0 v = floor(abs(v(code)) + 0.5)
bsign drive4 0 v = v(code) < -0.5 ? {vdd} : 0
bbit3 drive3 0 v = {vdd} * (floor(v(magnitude) / 8 + 0.01) - 2 * floor(v(magnitude) / 16 + 0.01))
bbit2 drive2 0 v = {vdd} * (floor(v(magnitude) / 4 + 0.01) - 2 * floor(v(magnitude) / 8 + 0.01))
bbit1 drive1 0 v = {vdd} * (floor(v(magnitude) / 2 + 0.01) - 2 * floor(v(magnitude) / 4 + 0.01))
bbit0 drive0 0 v = {vdd} * (floor(v(magnitude) + 0.01) - 2 * floor(v(magnitude) / 2 + 0.01))
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

.control
set num_threads=1
dc vcode -15 15 1

* output current a code, positive into foldp, index 15 at code 0
let out = i(vfoldp) - i(vfoldn)
let unitua = 1e6 * (out[30] - out[0]) / 30

* every code against the line through codes 0 and +15, which the trim routine assumes
let trimstep = (out[30] - out[15]) / 15
let inl = vecmax(abs(out - out[15] - trimstep * v(code)) / trimstep)

echo "dac_unit_ua = $&unitua"
echo "dac_inl_lsb = $&inl"
.endc
.end
