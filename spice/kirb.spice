.subckt kirb vinp vinn voutp voutn iref clk1 clk2 en trim4 trim3 trim2 trim1 trim0 vdd vss

xclk clk1 clk2 en p1 p1b p1e p1eb p2 p2b vdd vss kirb_clkgen
xbias iref en vcmo vcmi cmref ibdac vbn vbp vcn vcp cmc bnp bnn bpp bpn vdd vss kirb_bias
xsamp vinp vinn topp topn voutp voutn vcmi p1 p1b p1e p1eb p2 p2b vdd vss kirb_sampler

* topp feeds the inverting side of voutp, so cf closes the loop
xota topn topp voutp voutn foldp foldn cmc bnp bnn bnp bnn bpp bpn bpp bpn vbn vbp vcn vcp vdd vss kirb_ota
xcmfb voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd vss kirb_cmfb
xdac trim4 trim3 trim2 trim1 trim0 foldp foldn ibdac vdd vss kirb_trimdac

.ends
