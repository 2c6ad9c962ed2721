kirb cmfb alone, output common mode sensed onto cmc, clocks running
.include spice/kirb_bias.spice
.include spice/kirb_clkgen.spice

* supply, reference, control
vdd vdd 0 {vdd}
iref vref iref 10u
vref vref 0 {vdd}
ven en 0 {vdd}
vdac vdd ibdac 0

xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmcbias bnp bnn bpp bpn vdd 0 kirb_bias
xclk clk1 clk2 en p1 p1b p1e p1eb p2 p2b vdd 0 kirb_clkgen

* bench phases, 95 ns at 50 % in 200 ns
vclk1 clk1 0 pulse(0 {vdd} 0 1n 1n 94n 200n)
vclk2 clk2 0 pulse(0 {vdd} 100n 1n 1n 94n 200n)

* outputs at vcmo +- 0.5 V, their common mode on vcmo
eoutp drivep 0 vol = 'v(vcmo) + 0.5'
eoutn driven 0 vol = 'v(vcmo) - 0.5'
routp drivep voutp 100
routn driven voutn 100
cloadp voutp 0 1p
cloadn voutn 0 1p

* cmc drives the core's two 80 um steering gates, drains near the folding level
vfold fold 0 0.26
xsteerp fold cmc 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xsteern fold cmc 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

xdut voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd 0 kirb_cmfb

* the sensing capacitors leave cmc to leakage at the operating point, and the steering gates'
* 2.6 pF take about 14 periods to follow the refresh, so the run lasts 60
.ic v(cmc)=0.6

.control
set num_threads=1
option method=gear
tran 0.1n 12u 0 0.5n
* cmc at the end of p2, five periods apart
meas tran cmc1 find v(cmc) at=10990n
meas tran cmc2 find v(cmc) at=11990n
meas tran ref2 find v(cmref) at=11990n
let offset = abs(cmc2 - ref2) * 1000
let drift = abs(cmc2 - cmc1) * 1e6
echo "cmc_offset_mv = $&offset"
echo "cmc_drift_uv = $&drift"
.endc
.end
