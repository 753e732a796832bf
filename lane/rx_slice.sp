.subckt rx_slice padp padn code0 code1 code2 dac0 dac1 dac2 dac3 dac4 dac5 band0 band1
+ trim0 trim1 trim2 trim3 mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w5_0 w5_1 w5_2 w5_3 w5_4 w5_5 w5_6 w5_7 w6_0 w6_1 w6_2 w6_3 w6_4 w6_5 w6_6 w6_7 w7_0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7
+ wclk fll_clk iref vbias
+ vcc_front vcc_osc vcc_clk vcc_match vcc_ddff vcc_tree vcc_conv vcc_ctl vdd_conv vdd_tspc vdd_ctl vss

* controls to vcc
xls_code0 code0 hcode0 vdd_ctl vcc_ctl vss lvlshift
xls_code1 code1 hcode1 vdd_ctl vcc_ctl vss lvlshift
xls_code2 code2 hcode2 vdd_ctl vcc_ctl vss lvlshift
xls_dac0 dac0 hdac0 vdd_ctl vcc_ctl vss lvlshift
xls_dac1 dac1 hdac1 vdd_ctl vcc_ctl vss lvlshift
xls_dac2 dac2 hdac2 vdd_ctl vcc_ctl vss lvlshift
xls_dac3 dac3 hdac3 vdd_ctl vcc_ctl vss lvlshift
xls_dac4 dac4 hdac4 vdd_ctl vcc_ctl vss lvlshift
xls_dac5 dac5 hdac5 vdd_ctl vcc_ctl vss lvlshift
xls_band0 band0 hband0 vdd_ctl vcc_ctl vss lvlshift
xls_band1 band1 hband1 vdd_ctl vcc_ctl vss lvlshift
xls_trim0 trim0 htrim0 vdd_ctl vcc_ctl vss lvlshift
xls_trim1 trim1 htrim1 vdd_ctl vcc_ctl vss lvlshift
xls_trim2 trim2 htrim2 vdd_ctl vcc_ctl vss lvlshift
xls_trim3 trim3 htrim3 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim0 mtrim0 hmtrim0 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim1 mtrim1 hmtrim1 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim2 mtrim2 hmtrim2 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim3 mtrim3 hmtrim3 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim4 mtrim4 hmtrim4 vdd_ctl vcc_ctl vss lvlshift
xls_mtrim5 mtrim5 hmtrim5 vdd_ctl vcc_ctl vss lvlshift
xls_dtrim0 dtrim0 hdtrim0 vdd_ctl vcc_ctl vss lvlshift
xls_dtrim1 dtrim1 hdtrim1 vdd_ctl vcc_ctl vss lvlshift
xls_dtrim2 dtrim2 hdtrim2 vdd_ctl vcc_ctl vss lvlshift
xls_dtrim3 dtrim3 hdtrim3 vdd_ctl vcc_ctl vss lvlshift
xls_dtrim4 dtrim4 hdtrim4 vdd_ctl vcc_ctl vss lvlshift
xbias iref vbias vcc_ctl vss bias
xdac hdac0 hdac1 hdac2 hdac3 hdac4 hdac5 hband0 hband1 hmtrim0 hmtrim1 hmtrim2 hmtrim3 hmtrim4 hmtrim5 vload isteer isteer_r isteer_m vcc_ctl vss idac

* front end
xterm padp padn vtt vcc_front vss rx_term
xctle padp padn eqp eqn hcode0 hcode1 hcode2 vcc_front vss ctle
xlim eqp eqn datp datn vcc_front vss limamp

* clock
xosc datp datn oscp oscn roscp roscn vload isteer isteer_r hband0 hband1 vcc_osc vss gvco_pair
xdcc oscp oscn dccp dccn htrim0 htrim1 htrim2 htrim3 vcc_clk vss dcc
xbuf dccp dccn ckp ckn vcc_clk vss clkbuf

* data to the sampler
xmatch datp datn mdp mdn vload isteer_m hband0 hband1 hdtrim0 hdtrim1 hdtrim2 hdtrim3 hdtrim4 vcc_match vss match_delay
xff mdp mdn ckp ckn evp evn odp odn vcc_ddff vss ddff

* cml tree
xdiv4 ckn ckp c4p c4n vcc_tree vss cml_div2
xdiv2 c4n c4p c2p c2n vcc_tree vss cml_div2
xdmev evp evn c4p c4n ev0p ev0n ev1p ev1n vcc_tree vss cml_demux
xdmod odp odn c4p c4n od0p od0n od1p od1n vcc_tree vss cml_demux
xdmev0 ev0p ev0n c2p c2n ev00p ev00n ev01p ev01n vcc_tree vss cml_demux
xdmev1 ev1p ev1n c2p c2n ev10p ev10n ev11p ev11n vcc_tree vss cml_demux
xdmod0 od0p od0n c2p c2n od00p od00n od01p od01n vcc_tree vss cml_demux
xdmod1 od1p od1n c2p c2n od10p od10n od11p od11n vcc_tree vss cml_demux

* to cmos
xcv0 ev00p ev00n s0 vcc_conv vdd_conv vss cml2cmos
xcv1 ev01p ev01n s1 vcc_conv vdd_conv vss cml2cmos
xcv2 ev10p ev10n s2 vcc_conv vdd_conv vss cml2cmos
xcv3 ev11p ev11n s3 vcc_conv vdd_conv vss cml2cmos
xcv4 od00p od00n s4 vcc_conv vdd_conv vss cml2cmos
xcv5 od01p od01n s5 vcc_conv vdd_conv vss cml2cmos
xcv6 od10p od10n s6 vcc_conv vdd_conv vss cml2cmos
xcv7 od11p od11n s7 vcc_conv vdd_conv vss cml2cmos
xcvck c2p c2n clk2 vcc_conv vdd_conv vss cml2cmos
xtdiv clk2 wclk wclk16 vdd_tspc vss tspc_div
xts0 s0 clk2 w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7 wclk vdd_tspc vss tspc_demux8
xts1 s1 clk2 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 wclk vdd_tspc vss tspc_demux8
xts2 s2 clk2 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 wclk vdd_tspc vss tspc_demux8
xts3 s3 clk2 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 wclk vdd_tspc vss tspc_demux8
xts4 s4 clk2 w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 wclk vdd_tspc vss tspc_demux8
xts5 s5 clk2 w5_0 w5_1 w5_2 w5_3 w5_4 w5_5 w5_6 w5_7 wclk vdd_tspc vss tspc_demux8
xts6 s6 clk2 w6_0 w6_1 w6_2 w6_3 w6_4 w6_5 w6_6 w6_7 wclk vdd_tspc vss tspc_demux8
xts7 s7 clk2 w7_0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 wclk vdd_tspc vss tspc_demux8

* replica chain
xdccr roscp roscn rdccp rdccn htrim0 htrim1 htrim2 htrim3 vcc_osc vss dcc
xrdiv4 rdccp rdccn r4p r4n vcc_osc vss cml_div2
xrdiv2 r4p r4n r2p r2n vcc_osc vss cml_div2
xrcv r2p r2n rclk2 vcc_conv vdd_ctl vss cml2cmos
xrtdiv rclk2 rclk8 fll_clk vdd_ctl vss tspc_div

* wiring estimates
cw_eqp eqp vss 5f
cw_eqn eqn vss 5f
cw_datp datp vss 5f
cw_datn datn vss 5f
cw_ckp ckp vss 5f
cw_ckn ckn vss 5f
cw_mdp mdp vss 5f
cw_mdn mdn vss 5f
cw_c4p c4p vss 5f
cw_c4n c4n vss 5f
cw_c2p c2p vss 5f
cw_c2n c2n vss 5f
cw_clk2 clk2 vss 20f
cw_wclk wclk vss 20f
.ends rx_slice
