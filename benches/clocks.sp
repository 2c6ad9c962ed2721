kirb clock generator phases, loaded by the sampler and the common-mode feedback

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bench phases of width ns at 50 % in 200 ns, 1 ns edges, through the macro pins; 100 gives complementary clocks
.param width=95
vclk1 clk1src 0 pulse(0 {vdd} 0 1n 1n {width*1n-1n} 200n)
vclk2 clk2src 0 pulse(0 {vdd} 100n 1n 1n {width*1n-1n} 200n)
rclk1 clk1src clk1 50
rclk2 clk2src clk2 50

xdut clk1 clk2 en p1 p1b p1e p1eb p2 p2b vdd 0 kirb_clkgen

* next stages, their signal nodes held near their working levels
xsampler vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd 0 kirb_sampler
xcmfb voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd 0 kirb_cmfb

vin in 0 0.9
rinp in vinp 2k
rinn in vinn 2k
vcm cm 0 {vdd/3}
rvcmi cm vcmi 1k
rtopp cm topp 100k
rtopn cm topn 100k
vmid mid 0 {vdd/2}
rvcmo mid vcmo 10k
routp mid voutp 10k
routn mid voutn 10k
vref ref 0 0.65
rcmref ref cmref 10k
rcmc ref cmc 10k

* the edges are read in the second period, with the next p1 rising in the third
.control
set num_threads=1
option method=gear
save v(clk2) v(p1) v(p1b) v(p1e) v(p2) v(p2b)
tran 0.01n 420n 0 0.05n
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(clk2) v(p1) v(p1b) v(p1e) v(p2) v(p2b)
.endc
.end
