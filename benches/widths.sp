kirb current per micron of the bias replicas against the devices that they copy

* pmos sources and tail at l=1 um, vsd 0.21 v as an upper folding node
vps ps 0 1.8
vpd10 pd10 0 1.59
vpd200 pd200 0 1.59
vpg pg 0 1.2
xp10 pd10 pg ps ps sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp200 pd200 pg ps ps sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* nmos sinks at l=2 um, vds 0.26 v as a folding node
vnd10 nd10 0 0.26
vnd15 nd15 0 0.26
vnd120 nd120 0 0.26
vng ng 0 0.6
xn10 nd10 ng 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn15 nd15 ng 0 0 sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn120 nd120 ng 0 0 sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6

.control
set num_threads=1

* gate voltages for 1 ua/um in the 10 um pfet and 2 ua/um in the 15 um nfet
dc vpg 0.6 1.6 1m
meas dc pgate when i(vpd10)=10u
let pgate = $&pgate
alter vpg dc = pgate
dc vng 0.3 1.0 1m
meas dc ngate when i(vnd15)=-30u
let ngate = $&ngate
alter vng dc = ngate
op

let pfet_10um_ua_per_um = i(vpd10) / 10 * 1e6
let pfet_200um_ua_per_um = i(vpd200) / 200 * 1e6
let pfet_10_over_200_pct = 100 * (pfet_10um_ua_per_um / pfet_200um_ua_per_um - 1)
let nfet_15um_ua_per_um = -i(vnd15) / 15 * 1e6
let nfet_10um_ua_per_um = -i(vnd10) / 10 * 1e6
let nfet_120um_ua_per_um = -i(vnd120) / 120 * 1e6
let nfet_15_over_10_pct = 100 * (nfet_15um_ua_per_um / nfet_10um_ua_per_um - 1)
let nfet_15_over_120_pct = 100 * (nfet_15um_ua_per_um / nfet_120um_ua_per_um - 1)
print pfet_10um_ua_per_um pfet_200um_ua_per_um pfet_10_over_200_pct
print nfet_15um_ua_per_um nfet_10um_ua_per_um nfet_120um_ua_per_um nfet_15_over_10_pct nfet_15_over_120_pct
.endc
.end
