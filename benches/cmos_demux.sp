cmos_demux: cml2cmos, tspc_demux8 and tspc_div at 2 Gb/s with the clock-to-data offset swept

* power-up
* both supplies ramp from zero and the run starts from there (uic), because the many tspc nodes leave the
* operating point without a solution that newton can find. every source below follows vcc, so no hbt is
* forward biased from base to collector during the ramp
vdd vdd 0 pwl(0 0 0.5n {vdd})
vcc vcc 0 pwl(0 0 0.5n {vcc})

* 2 ghz clock
vckbit ckbit 0 pulse(0 1 1.5n 30p 30p 220p 500p)
bckp ckps 0 v=v(vcc)-0.32+0.3*v(ckbit)
bckn ckns 0 v=v(vcc)-0.02-0.3*v(ckbit)
rckp ckps ckp 50
rckn ckns ckn 50
xclock ckp ckn clk vcc vdd 0 cml2cmos
cw_clk clk 0 40f

* divider
xdivider clk wclk fll vdd 0 tspc_div
cw_wclk wclk 0 30f
cl_fll fll 0 5f

* clock and wclk inputs of the three demultiplexers not simulated here
* each copies the input inverters of tspc_demux8 with the gates of eight stages and their wire
xmpck ckspare clk vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xmnck ckspare clk 0 0 sg13_lv_nmos w=9u l=0.13u ng=3
xmpwk wkspare wclk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xmnwk wkspare wclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
cl_ckspare ckspare 0 100f
cl_wkspare wkspare 0 100f

* lanes
* the data edges of lane k sit at the offset in its name from the rising clock crossing. bitk steps between
* 0 and 1 through a phase of prbs7 of its own, and the b sources scale it to the cml level

* lane 0, -125 ps
vbit0 bit0 0 pwl(
+ 0 0 3875.0p 0 3905.0p 1 4875.0p 1 4905.0p 0 6875.0p 0 6905.0p 1 7375.0p 1
+ 7405.0p 0 7875.0p 0 7905.0p 1 8375.0p 1 8405.0p 0 9875.0p 0 9905.0p 1 11875.0p 1
+ 11905.0p 0 12875.0p 0 12905.0p 1 13375.0p 1 13405.0p 0 14875.0p 0 14905.0p 1 15375.0p 1
+ 15405.0p 0 15875.0p 0 15905.0p 1 16875.0p 1 16905.0p 0 17875.0p 0 17905.0p 1 19375.0p 1
+ 19405.0p 0 19875.0p 0 19905.0p 1 20375.0p 1 20405.0p 0 20875.0p 0 20905.0p 1 21375.0p 1
+ 21405.0p 0 22375.0p 0 22405.0p 1 24875.0p 1 24905.0p 0 25375.0p 0 25405.0p 1 25875.0p 1
+ 25905.0p 0 27875.0p 0 27905.0p 1 29375.0p 1 29405.0p 0 30875.0p 0 30905.0p 1 31375.0p 1
+ 31405.0p 0 32375.0p 0 32405.0p 1 32875.0p 1 32905.0p 0 33875.0p 0 33905.0p 1 34875.0p 1
+ 34905.0p 0 35375.0p 0 35405.0p 1 36375.0p 1 36405.0p 0 36875.0p 0 36905.0p 1 37375.0p 1
+ 37405.0p 0 37875.0p 0 37905.0p 1 38875.0p 1 38905.0p 0 39375.0p 0 39405.0p 1 41375.0p 1
+ 41405.0p 0 41875.0p 0 41905.0p 1 42875.0p 1 42905.0p 0 44375.0p 0 44405.0p 1
+ )
bdp0 dps0 0 v=v(vcc)-0.32+0.3*v(bit0)
bdn0 dns0 0 v=v(vcc)-0.02-0.3*v(bit0)
rdp0 dps0 dp0 50
rdn0 dns0 dn0 50
xconvert0 dp0 dn0 d0 vcc vdd 0 cml2cmos
cw_d0 d0 0 3f
xdemux0 d0 clk q00 q01 q02 q03 q04 q05 q06 q07 wclk vdd 0 tspc_demux8
cl_q00 q00 0 5f
cl_q01 q01 0 5f
cl_q02 q02 0 5f
cl_q03 q03 0 5f
cl_q04 q04 0 5f
cl_q05 q05 0 5f
cl_q06 q06 0 5f
cl_q07 q07 0 5f

* lane 1, -62.5 ps
vbit1 bit1 0 pwl(
+ 0 0 1937.5p 0 1967.5p 1 2937.5p 1 2967.5p 0 3437.5p 0 3467.5p 1 4437.5p 1
+ 4467.5p 0 4937.5p 0 4967.5p 1 5437.5p 1 5467.5p 0 5937.5p 0 5967.5p 1 6937.5p 1
+ 6967.5p 0 7437.5p 0 7467.5p 1 9437.5p 1 9467.5p 0 9937.5p 0 9967.5p 1 10937.5p 1
+ 10967.5p 0 12437.5p 0 12467.5p 1 13437.5p 1 13467.5p 0 13937.5p 0 13967.5p 1 14437.5p 1
+ 14467.5p 0 15437.5p 0 15467.5p 1 15937.5p 1 15967.5p 0 16437.5p 0 16467.5p 1 17937.5p 1
+ 17967.5p 0 18437.5p 0 18467.5p 1 19937.5p 1 19967.5p 0 20937.5p 0 20967.5p 1 21937.5p 1
+ 21967.5p 0 22937.5p 0 22967.5p 1 23437.5p 1 23467.5p 0 23937.5p 0 23967.5p 1 24437.5p 1
+ 24467.5p 0 24937.5p 0 24967.5p 1 25437.5p 1 25467.5p 0 25937.5p 0 25967.5p 1 29437.5p 1
+ 29467.5p 0 32437.5p 0 32467.5p 1 32937.5p 1 32967.5p 0 35437.5p 0 35467.5p 1 36437.5p 1
+ 36467.5p 0 38437.5p 0 38467.5p 1 38937.5p 1 38967.5p 0 39437.5p 0 39467.5p 1 39937.5p 1
+ 39967.5p 0 41437.5p 0 41467.5p 1 43437.5p 1 43467.5p 0 44437.5p 0 44467.5p 1 44937.5p 1
+ 44967.5p 0
+ )
bdp1 dps1 0 v=v(vcc)-0.32+0.3*v(bit1)
bdn1 dns1 0 v=v(vcc)-0.02-0.3*v(bit1)
rdp1 dps1 dp1 50
rdn1 dns1 dn1 50
xconvert1 dp1 dn1 d1 vcc vdd 0 cml2cmos
cw_d1 d1 0 3f
xdemux1 d1 clk q10 q11 q12 q13 q14 q15 q16 q17 wclk vdd 0 tspc_demux8
cl_q10 q10 0 5f
cl_q11 q11 0 5f
cl_q12 q12 0 5f
cl_q13 q13 0 5f
cl_q14 q14 0 5f
cl_q15 q15 0 5f
cl_q16 q16 0 5f
cl_q17 q17 0 5f

* lane 2, +0 ps
vbit2 bit2 0 pwl(
+ 0 0 1500.0p 0 1530.0p 1 2500.0p 1 2530.0p 0 3500.0p 0 3530.0p 1 4000.0p 1
+ 4030.0p 0 5500.0p 0 5530.0p 1 6000.0p 1 6030.0p 0 6500.0p 0 6530.0p 1 7500.0p 1
+ 7530.0p 0 8500.0p 0 8530.0p 1 10000.0p 1 10030.0p 0 10500.0p 0 10530.0p 1 11000.0p 1
+ 11030.0p 0 11500.0p 0 11530.0p 1 12000.0p 1 12030.0p 0 13000.0p 0 13030.0p 1 15500.0p 1
+ 15530.0p 0 16000.0p 0 16030.0p 1 16500.0p 1 16530.0p 0 18500.0p 0 18530.0p 1 20000.0p 1
+ 20030.0p 0 21500.0p 0 21530.0p 1 22000.0p 1 22030.0p 0 23000.0p 0 23030.0p 1 23500.0p 1
+ 23530.0p 0 24500.0p 0 24530.0p 1 25500.0p 1 25530.0p 0 26000.0p 0 26030.0p 1 27000.0p 1
+ 27030.0p 0 27500.0p 0 27530.0p 1 28000.0p 1 28030.0p 0 28500.0p 0 28530.0p 1 29500.0p 1
+ 29530.0p 0 30000.0p 0 30030.0p 1 32000.0p 1 32030.0p 0 32500.0p 0 32530.0p 1 33500.0p 1
+ 33530.0p 0 35000.0p 0 35030.0p 1 36000.0p 1 36030.0p 0 36500.0p 0 36530.0p 1 37000.0p 1
+ 37030.0p 0 38000.0p 0 38030.0p 1 38500.0p 1 38530.0p 0 39000.0p 0 39030.0p 1 40500.0p 1
+ 40530.0p 0 41000.0p 0 41030.0p 1 42500.0p 1 42530.0p 0 43500.0p 0 43530.0p 1 44500.0p 1
+ 44530.0p 0
+ )
bdp2 dps2 0 v=v(vcc)-0.32+0.3*v(bit2)
bdn2 dns2 0 v=v(vcc)-0.02-0.3*v(bit2)
rdp2 dps2 dp2 50
rdn2 dns2 dn2 50
xconvert2 dp2 dn2 d2 vcc vdd 0 cml2cmos
cw_d2 d2 0 3f
xdemux2 d2 clk q20 q21 q22 q23 q24 q25 q26 q27 wclk vdd 0 tspc_demux8
cl_q20 q20 0 5f
cl_q21 q21 0 5f
cl_q22 q22 0 5f
cl_q23 q23 0 5f
cl_q24 q24 0 5f
cl_q25 q25 0 5f
cl_q26 q26 0 5f
cl_q27 q27 0 5f

* lane 3, +62.5 ps
vbit3 bit3 0 pwl(
+ 0 0 1562.5p 0 1592.5p 1 2062.5p 1 2092.5p 0 2562.5p 0 2592.5p 1 4062.5p 1
+ 4092.5p 0 4562.5p 0 4592.5p 1 6062.5p 1 6092.5p 0 7062.5p 0 7092.5p 1 8062.5p 1
+ 8092.5p 0 9062.5p 0 9092.5p 1 9562.5p 1 9592.5p 0 10062.5p 0 10092.5p 1 10562.5p 1
+ 10592.5p 0 11062.5p 0 11092.5p 1 11562.5p 1 11592.5p 0 12062.5p 0 12092.5p 1 15562.5p 1
+ 15592.5p 0 18562.5p 0 18592.5p 1 19062.5p 1 19092.5p 0 21562.5p 0 21592.5p 1 22562.5p 1
+ 22592.5p 0 24562.5p 0 24592.5p 1 25062.5p 1 25092.5p 0 25562.5p 0 25592.5p 1 26062.5p 1
+ 26092.5p 0 27562.5p 0 27592.5p 1 29562.5p 1 29592.5p 0 30562.5p 0 30592.5p 1 31062.5p 1
+ 31092.5p 0 32562.5p 0 32592.5p 1 33062.5p 1 33092.5p 0 33562.5p 0 33592.5p 1 34562.5p 1
+ 34592.5p 0 35562.5p 0 35592.5p 1 37062.5p 1 37092.5p 0 37562.5p 0 37592.5p 1 38062.5p 1
+ 38092.5p 0 38562.5p 0 38592.5p 1 39062.5p 1 39092.5p 0 40062.5p 0 40092.5p 1 42562.5p 1
+ 42592.5p 0 43062.5p 0 43092.5p 1 43562.5p 1 43592.5p 0
+ )
bdp3 dps3 0 v=v(vcc)-0.32+0.3*v(bit3)
bdn3 dns3 0 v=v(vcc)-0.02-0.3*v(bit3)
rdp3 dps3 dp3 50
rdn3 dns3 dn3 50
xconvert3 dp3 dn3 d3 vcc vdd 0 cml2cmos
cw_d3 d3 0 3f
xdemux3 d3 clk q30 q31 q32 q33 q34 q35 q36 q37 wclk vdd 0 tspc_demux8
cl_q30 q30 0 5f
cl_q31 q31 0 5f
cl_q32 q32 0 5f
cl_q33 q33 0 5f
cl_q34 q34 0 5f
cl_q35 q35 0 5f
cl_q36 q36 0 5f
cl_q37 q37 0 5f

* lane 4, +125 ps
vbit4 bit4 0 pwl(
+ 0 0 1625.0p 0 1655.0p 1 2125.0p 1 2155.0p 0 3125.0p 0 3155.0p 1 4625.0p 1
+ 4655.0p 0 5125.0p 0 5155.0p 1 5625.0p 1 5655.0p 0 6125.0p 0 6155.0p 1 6625.0p 1
+ 6655.0p 0 7625.0p 0 7655.0p 1 10125.0p 1 10155.0p 0 10625.0p 0 10655.0p 1 11125.0p 1
+ 11155.0p 0 13125.0p 0 13155.0p 1 14625.0p 1 14655.0p 0 16125.0p 0 16155.0p 1 16625.0p 1
+ 16655.0p 0 17625.0p 0 17655.0p 1 18125.0p 1 18155.0p 0 19125.0p 0 19155.0p 1 20125.0p 1
+ 20155.0p 0 20625.0p 0 20655.0p 1 21625.0p 1 21655.0p 0 22125.0p 0 22155.0p 1 22625.0p 1
+ 22655.0p 0 23125.0p 0 23155.0p 1 24125.0p 1 24155.0p 0 24625.0p 0 24655.0p 1 26625.0p 1
+ 26655.0p 0 27125.0p 0 27155.0p 1 28125.0p 1 28155.0p 0 29625.0p 0 29655.0p 1 30625.0p 1
+ 30655.0p 0 31125.0p 0 31155.0p 1 31625.0p 1 31655.0p 0 32625.0p 0 32655.0p 1 33125.0p 1
+ 33155.0p 0 33625.0p 0 33655.0p 1 35125.0p 1 35155.0p 0 35625.0p 0 35655.0p 1 37125.0p 1
+ 37155.0p 0 38125.0p 0 38155.0p 1 39125.0p 1 39155.0p 0 40125.0p 0 40155.0p 1 40625.0p 1
+ 40655.0p 0 41125.0p 0 41155.0p 1 41625.0p 1 41655.0p 0 42125.0p 0 42155.0p 1 42625.0p 1
+ 42655.0p 0 43125.0p 0 43155.0p 1
+ )
bdp4 dps4 0 v=v(vcc)-0.32+0.3*v(bit4)
bdn4 dns4 0 v=v(vcc)-0.02-0.3*v(bit4)
rdp4 dps4 dp4 50
rdn4 dns4 dn4 50
xconvert4 dp4 dn4 d4 vcc vdd 0 cml2cmos
cw_d4 d4 0 3f
xdemux4 d4 clk q40 q41 q42 q43 q44 q45 q46 q47 wclk vdd 0 tspc_demux8
cl_q40 q40 0 5f
cl_q41 q41 0 5f
cl_q42 q42 0 5f
cl_q43 q43 0 5f
cl_q44 q44 0 5f
cl_q45 q45 0 5f
cl_q46 q46 0 5f
cl_q47 q47 0 5f

.control
tran 10p 45n uic

* waveforms for the post script
wrdata cmos_demux_clock.txt v(clk) v(wclk) v(vdd)

* device stress
* vce of every hbt and the forward base-collector bias of the gain pairs, in every converter
let vce_max_v = 0
let vbc_max_v = -10
foreach c xclock xconvert0 xconvert1 xconvert2 xconvert3 xconvert4
  let vce_max_v = max(vce_max_v, vecmax(v(vcc) - v($c[1].fp)))
  let vce_max_v = max(vce_max_v, vecmax(v(vcc) - v($c[1].fn)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].cp) - v($c[1].tail)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].cn) - v($c[1].tail)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].ctop) - v($c[1].sp)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].ctop) - v($c[1].sn)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].tail) - v($c[1].etail)))
  let vce_max_v = max(vce_max_v, vecmax(v($c[1].nref) - v($c[1].eref)))
  let vbc_max_v = max(vbc_max_v, vecmax(v($c[1].fp) - v($c[1].cn)))
  let vbc_max_v = max(vbc_max_v, vecmax(v($c[1].fn) - v($c[1].cp)))
end
* sg13_lv: every terminal pair of the lv devices in the converters, the demultiplexers and the divider
let lv_max_v = vecmax(v(vdd))
foreach c xclock xconvert0 xconvert1 xconvert2 xconvert3 xconvert4
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].tn))), vecmax(abs(v(vdd) - v($c[1].tn)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].tp))), vecmax(abs(v(vdd) - v($c[1].tp)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].ts))), vecmax(abs(v(vdd) - v($c[1].ts)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].nbias))), vecmax(abs(v(vdd) - v($c[1].nbias)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].mirror))), vecmax(abs(v(vdd) - v($c[1].mirror)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].amp))), vecmax(abs(v(vdd) - v($c[1].amp)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].first))), vecmax(abs(v(vdd) - v($c[1].first)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($c[1].second))), vecmax(abs(v(vdd) - v($c[1].second)))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].tn) - v($c[1].ts))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].tp) - v($c[1].ts))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].tn) - v($c[1].mirror))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].tp) - v($c[1].amp))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].mirror) - v($c[1].ts))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].amp) - v($c[1].ts))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].mirror) - v($c[1].amp))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].ts) - v($c[1].nbias))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].amp) - v($c[1].first))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($c[1].first) - v($c[1].second))))
end
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xclock.second))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d0) - v(xconvert0.second))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d1) - v(xconvert1.second))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d2) - v(xconvert2.second))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d3) - v(xconvert3.second))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d4) - v(xconvert4.second))))
foreach x xdemux0 xdemux1 xdemux2 xdemux3 xdemux4
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].ckb))), vecmax(abs(v(vdd) - v($x[1].ckb)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].wckb))), vecmax(abs(v(vdd) - v($x[1].wckb)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].dbar))), vecmax(abs(v(vdd) - v($x[1].dbar)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].dbuf))), vecmax(abs(v(vdd) - v($x[1].dbuf)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].b1))), vecmax(abs(v(vdd) - v($x[1].b1)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].b3))), vecmax(abs(v(vdd) - v($x[1].b3)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].b5))), vecmax(abs(v(vdd) - v($x[1].b5)))))
  let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].b7))), vecmax(abs(v(vdd) - v($x[1].b7)))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].dbar) - v($x[1].dbuf))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s0p) - v($x[1].dbuf))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s0x) - v($x[1].dbuf))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s1p) - v($x[1].s0))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s1x) - v($x[1].s0))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s2p) - v($x[1].s1))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s2x) - v($x[1].s1))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s3p) - v($x[1].s2))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s3x) - v($x[1].s2))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s4p) - v($x[1].s3))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s4x) - v($x[1].s3))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s5p) - v($x[1].s4))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s5x) - v($x[1].s4))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s6p) - v($x[1].s5))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s6x) - v($x[1].s5))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s7p) - v($x[1].s6))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].s7x) - v($x[1].s6))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w0p) - v($x[1].s7))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w0x) - v($x[1].s7))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w1p) - v($x[1].s6))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w1x) - v($x[1].s6))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w2p) - v($x[1].s5))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w2x) - v($x[1].s5))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w3p) - v($x[1].s4))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w3x) - v($x[1].s4))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w4p) - v($x[1].s3))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w4x) - v($x[1].s3))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w5p) - v($x[1].s2))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w5x) - v($x[1].s2))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w6p) - v($x[1].s1))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w6x) - v($x[1].s1))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w7p) - v($x[1].s0))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].w7x) - v($x[1].s0))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].b1) - v($x[1].w1))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].b3) - v($x[1].w3))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].b5) - v($x[1].w5))))
  let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].b7) - v($x[1].w7))))
  foreach t s0 s1 s2 s3 s4 s5 s6 s7
    let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].$t[1]))), vecmax(abs(v(vdd) - v($x[1].$t[1])))))
    let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].$t[1]y))), vecmax(abs(v(vdd) - v($x[1].$t[1]y)))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]p) - v(vdd))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].$t[1]p))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]x))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]) - v($x[1].$t[1]y))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]) - v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].ckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]p) - v($x[1].ckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].ckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]n) - v($x[1].ckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]o) - v($x[1].ckb))))
  end
  foreach t w0 w1 w2 w3 w4 w5 w6 w7
    let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].$t[1]))), vecmax(abs(v(vdd) - v($x[1].$t[1])))))
    let lv_max_v = max(lv_max_v, max(vecmax(abs(v($x[1].$t[1]y))), vecmax(abs(v(vdd) - v($x[1].$t[1]y)))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]p) - v(vdd))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].$t[1]p))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]x))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].$t[1]n))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]) - v($x[1].$t[1]y))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]) - v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].$t[1]o))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]x) - v($x[1].wckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]p) - v($x[1].wckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]y) - v($x[1].wckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]n) - v($x[1].wckb))))
    let lv_max_v = max(lv_max_v, vecmax(abs(v($x[1].$t[1]o) - v($x[1].wckb))))
  end
end
let lv_max_v = max(lv_max_v, vecmax(abs(v(d0) - v(xdemux0.dbar))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d1) - v(xdemux1.dbar))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d2) - v(xdemux2.dbar))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d3) - v(xdemux3.dbar))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(d4) - v(xdemux4.dbar))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdemux0.ckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(xdemux0.wckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdemux1.ckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(xdemux1.wckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdemux2.ckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(xdemux2.wckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdemux3.ckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(xdemux3.wckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdemux4.ckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(xdemux4.wckb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q00) - v(xdemux0.w0))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q01) - v(xdemux0.b1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q02) - v(xdemux0.w2))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q03) - v(xdemux0.b3))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q04) - v(xdemux0.w4))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q05) - v(xdemux0.b5))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q06) - v(xdemux0.w6))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q07) - v(xdemux0.b7))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q10) - v(xdemux1.w0))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q11) - v(xdemux1.b1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q12) - v(xdemux1.w2))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q13) - v(xdemux1.b3))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q14) - v(xdemux1.w4))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q15) - v(xdemux1.b5))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q16) - v(xdemux1.w6))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q17) - v(xdemux1.b7))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q20) - v(xdemux2.w0))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q21) - v(xdemux2.b1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q22) - v(xdemux2.w2))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q23) - v(xdemux2.b3))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q24) - v(xdemux2.w4))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q25) - v(xdemux2.b5))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q26) - v(xdemux2.w6))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q27) - v(xdemux2.b7))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q30) - v(xdemux3.w0))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q31) - v(xdemux3.b1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q32) - v(xdemux3.w2))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q33) - v(xdemux3.b3))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q34) - v(xdemux3.w4))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q35) - v(xdemux3.b5))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q36) - v(xdemux3.w6))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q37) - v(xdemux3.b7))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q40) - v(xdemux4.w0))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q41) - v(xdemux4.b1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q42) - v(xdemux4.w2))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q43) - v(xdemux4.b3))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q44) - v(xdemux4.w4))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q45) - v(xdemux4.b5))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q46) - v(xdemux4.w6))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(q47) - v(xdemux4.b7))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.half))), vecmax(abs(v(vdd) - v(xdivider.half)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.ay))), vecmax(abs(v(vdd) - v(xdivider.ay)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ap) - v(vdd))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ax))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.an))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ao))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ax) - v(xdivider.ap))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ay) - v(xdivider.ax))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ay) - v(xdivider.an))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ax) - v(xdivider.an))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.half) - v(xdivider.ay))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.half) - v(xdivider.ao))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ay) - v(xdivider.ao))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ax) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ap) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ay) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.an) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ao) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ap) - v(xdivider.half))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ax) - v(xdivider.half))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.quarter))), vecmax(abs(v(vdd) - v(xdivider.quarter)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.by))), vecmax(abs(v(vdd) - v(xdivider.by)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bp) - v(vdd))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bo))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bx) - v(xdivider.bp))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.by) - v(xdivider.bx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.by) - v(xdivider.bn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bx) - v(xdivider.bn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.quarter) - v(xdivider.by))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.quarter) - v(xdivider.bo))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.by) - v(xdivider.bo))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bx) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bp) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.by) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bn) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bo) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bp) - v(xdivider.quarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.bx) - v(xdivider.quarter))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.eighth))), vecmax(abs(v(vdd) - v(xdivider.eighth)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.cy))), vecmax(abs(v(vdd) - v(xdivider.cy)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cp) - v(vdd))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.co))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cx) - v(xdivider.cp))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cy) - v(xdivider.cx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cy) - v(xdivider.cn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cx) - v(xdivider.cn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.eighth) - v(xdivider.cy))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.eighth) - v(xdivider.co))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cy) - v(xdivider.co))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cx) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cp) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cy) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cn) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.co) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cp) - v(xdivider.eighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.cx) - v(xdivider.eighth))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.sixteenth))), vecmax(abs(v(vdd) - v(xdivider.sixteenth)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.dy))), vecmax(abs(v(vdd) - v(xdivider.dy)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dp) - v(vdd))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.do))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dx) - v(xdivider.dp))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dy) - v(xdivider.dx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dy) - v(xdivider.dn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dx) - v(xdivider.dn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.sixteenth) - v(xdivider.dy))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.sixteenth) - v(xdivider.do))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dy) - v(xdivider.do))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dx) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dp) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dy) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dn) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.do) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dp) - v(xdivider.sixteenth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.dx) - v(xdivider.sixteenth))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.word))), vecmax(abs(v(vdd) - v(xdivider.word)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.ry))), vecmax(abs(v(vdd) - v(xdivider.ry)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rp) - v(vdd))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ro))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rx) - v(xdivider.rp))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ry) - v(xdivider.rx))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ry) - v(xdivider.rn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rx) - v(xdivider.rn))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.word) - v(xdivider.ry))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.word) - v(xdivider.ro))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ry) - v(xdivider.ro))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rx) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rp) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ry) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rn) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.ro) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rp) - v(xdivider.eighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.rx) - v(xdivider.eighth))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.clkb))), vecmax(abs(v(vdd) - v(xdivider.clkb)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.half))), vecmax(abs(v(vdd) - v(xdivider.half)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.quarter))), vecmax(abs(v(vdd) - v(xdivider.quarter)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.eighth))), vecmax(abs(v(vdd) - v(xdivider.eighth)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.sixteenth))), vecmax(abs(v(vdd) - v(xdivider.sixteenth)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.word))), vecmax(abs(v(vdd) - v(xdivider.word)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.chalf))), vecmax(abs(v(vdd) - v(xdivider.chalf)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.cquarter))), vecmax(abs(v(vdd) - v(xdivider.cquarter)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.ceighth))), vecmax(abs(v(vdd) - v(xdivider.ceighth)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.word1))), vecmax(abs(v(vdd) - v(xdivider.word1)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(xdivider.sixteenth1))), vecmax(abs(v(vdd) - v(xdivider.sixteenth1)))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(xdivider.clkb))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.half) - v(xdivider.chalf))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.quarter) - v(xdivider.cquarter))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.eighth) - v(xdivider.ceighth))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.word) - v(xdivider.word1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.word1) - v(wclk))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.sixteenth) - v(xdivider.sixteenth1))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(xdivider.sixteenth1) - v(fll))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(clk) - v(ckspare))))
let lv_max_v = max(lv_max_v, vecmax(abs(v(wclk) - v(wkspare))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(clk))), vecmax(abs(v(vdd) - v(clk)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(wclk))), vecmax(abs(v(vdd) - v(wclk)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(fll))), vecmax(abs(v(vdd) - v(fll)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(ckspare))), vecmax(abs(v(vdd) - v(ckspare)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(wkspare))), vecmax(abs(v(vdd) - v(wkspare)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(d0))), vecmax(abs(v(vdd) - v(d0)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(d1))), vecmax(abs(v(vdd) - v(d1)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(d2))), vecmax(abs(v(vdd) - v(d2)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(d3))), vecmax(abs(v(vdd) - v(d3)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(d4))), vecmax(abs(v(vdd) - v(d4)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q00))), vecmax(abs(v(vdd) - v(q00)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q01))), vecmax(abs(v(vdd) - v(q01)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q02))), vecmax(abs(v(vdd) - v(q02)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q03))), vecmax(abs(v(vdd) - v(q03)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q04))), vecmax(abs(v(vdd) - v(q04)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q05))), vecmax(abs(v(vdd) - v(q05)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q06))), vecmax(abs(v(vdd) - v(q06)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q07))), vecmax(abs(v(vdd) - v(q07)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q10))), vecmax(abs(v(vdd) - v(q10)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q11))), vecmax(abs(v(vdd) - v(q11)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q12))), vecmax(abs(v(vdd) - v(q12)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q13))), vecmax(abs(v(vdd) - v(q13)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q14))), vecmax(abs(v(vdd) - v(q14)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q15))), vecmax(abs(v(vdd) - v(q15)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q16))), vecmax(abs(v(vdd) - v(q16)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q17))), vecmax(abs(v(vdd) - v(q17)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q20))), vecmax(abs(v(vdd) - v(q20)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q21))), vecmax(abs(v(vdd) - v(q21)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q22))), vecmax(abs(v(vdd) - v(q22)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q23))), vecmax(abs(v(vdd) - v(q23)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q24))), vecmax(abs(v(vdd) - v(q24)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q25))), vecmax(abs(v(vdd) - v(q25)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q26))), vecmax(abs(v(vdd) - v(q26)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q27))), vecmax(abs(v(vdd) - v(q27)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q30))), vecmax(abs(v(vdd) - v(q30)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q31))), vecmax(abs(v(vdd) - v(q31)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q32))), vecmax(abs(v(vdd) - v(q32)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q33))), vecmax(abs(v(vdd) - v(q33)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q34))), vecmax(abs(v(vdd) - v(q34)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q35))), vecmax(abs(v(vdd) - v(q35)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q36))), vecmax(abs(v(vdd) - v(q36)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q37))), vecmax(abs(v(vdd) - v(q37)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q40))), vecmax(abs(v(vdd) - v(q40)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q41))), vecmax(abs(v(vdd) - v(q41)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q42))), vecmax(abs(v(vdd) - v(q42)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q43))), vecmax(abs(v(vdd) - v(q43)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q44))), vecmax(abs(v(vdd) - v(q44)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q45))), vecmax(abs(v(vdd) - v(q45)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q46))), vecmax(abs(v(vdd) - v(q46)))))
let lv_max_v = max(lv_max_v, max(vecmax(abs(v(q47))), vecmax(abs(v(vdd) - v(q47)))))
print vce_max_v vbc_max_v lv_max_v
unlet vce_max_v vbc_max_v lv_max_v high low

linearize
wrdata cmos_demux_lanes.txt v(bit0) v(q00) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(bit1) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(bit2) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(bit3) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(bit4) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47)
.endc
.end
