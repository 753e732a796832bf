gvco_ddj: oscillator pair with idac, dcc and clkbuf load, prbs7 through the limamp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rdd vdd 0 10k

* prbs7 from all ones after 1 ns of settling, 16 idle zeros and 1010, 25 ps edges
vdp dp 0 pwl(0p -0.15 1987.5p -0.15 2012.5p 0.15 2050p 0.15 2075p -0.15 2112.5p -0.15 2137.5p 0.15 2175p 0.15 2200p -0.15
+ 2612.5p -0.15 2637.5p 0.15 2675p 0.15 2700p -0.15 2987.5p -0.15 3012.5p 0.15 3112.5p 0.15 3137.5p -0.15
+ 3362.5p -0.15 3387.5p 0.15 3425p 0.15 3450p -0.15 3487.5p -0.15 3512.5p 0.15 3550p 0.15 3575p -0.15 3737.5p
+ -0.15 3762.5p 0.15 3987.5p 0.15 4012.5p -0.15 4112.5p -0.15 4137.5p 0.15 4175p 0.15 4200p -0.15 4362.5p -0.15
+ 4387.5p 0.15 4425p 0.15 4450p -0.15 4487.5p -0.15 4512.5p 0.15 4612.5p 0.15 4637.5p -0.15 4737.5p -0.15
+ 4762.5p 0.15 4925p 0.15 4950p -0.15 4987.5p -0.15 5012.5p 0.15 5050p 0.15 5075p -0.15 5112.5p -0.15 5137.5p
+ 0.15 5175p 0.15 5200p -0.15 5300p -0.15 5325p 0.15 5612.5p 0.15 5637.5p -0.15 5675p -0.15 5700p 0.15 5737.5p
+ 0.15 5762.5p -0.15 5987.5p -0.15 6012.5p 0.15 6175p 0.15 6200p -0.15 6362.5p -0.15 6387.5p 0.15 6425p 0.15
+ 6450p -0.15 6550p -0.15 6575p 0.15 6612.5p 0.15 6637.5p -0.15 6737.5p -0.15 6762.5p 0.15 6862.5p 0.15 6887.5p
+ -0.15 6925p -0.15 6950p 0.15 7050p 0.15 7075p -0.15 7112.5p -0.15 7137.5p 0.15 7175p 0.15 7200p -0.15 7237.5p
+ -0.15 7262.5p 0.15 7362.5p 0.15 7387.5p -0.15 7425p -0.15 7450p 0.15 7675p 0.15 7700p -0.15 7737.5p -0.15
+ 7762.5p 0.15 7862.5p 0.15 7887.5p -0.15 8050p -0.15 8075p 0.15 8175p 0.15 8200p -0.15 8237.5p -0.15 8262.5p
+ 0.15 8300p 0.15 8325p -0.15 8425p -0.15 8450p 0.15 8487.5p 0.15 8512.5p -0.15 8550p -0.15 8575p 0.15 8737.5p
+ 0.15 8762.5p -0.15 8800p -0.15 8825p 0.15 8987.5p 0.15 9012.5p -0.15 9112.5p -0.15 9137.5p 0.15 9237.5p 0.15
+ 9262.5p -0.15 9362.5p -0.15 9387.5p 0.15 9425p 0.15 9450p -0.15 9487.5p -0.15 9512.5p 0.15 9550p 0.15 9575p
+ -0.15 9612.5p -0.15 9637.5p 0.15 9675p 0.15 9700p -0.15 9737.5p -0.15 9762.5p 0.15 10175p 0.15 10200p -0.15
+ 12000p -0.15)
vcm cm 0 {vcc-0.17}
edp srcp cm dp 0 1
edn srcn cm dp 0 -1
* about the ctle's output resistance
rsrcp srcp inp 60
rsrcn srcn inn 60
cw_inp inp 0 5f
cw_inn inn 0 5f
xlim inp inn datp datn vcc 0 limamp
cw_datp datp 0 5f
cw_datn datn 0 5f

* match_delay input, a copy of the oscillator's data followers
xqmp vcc datp mselp 0 npn13G2 Nx=1
xqmn vcc datn mseln 0 npn13G2 Nx=1
xmmp mselp mbias 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xmmn mseln mbias 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xrmb vcc mbias 0 rppd w=1u l=14u b=0
xmmb mbias mbias 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
cw_mselp mselp 0 10f
cw_mseln mseln 0 10f

* band and dac nearest 8 ghz at each corner from the band sweep, picked by temperature and vcc. the control
* section sets dac to the code that brings this die's replica nearest 8 ghz
.param dac=-1
bband0 band0 0 v = {vcc}*(temper > 75 ? 1 : (temper < 0 ? ({vcc} > 2.5 ? 0 : 1) : 1))
bband1 band1 0 v = {vcc}*(temper > 75 ? 1 : (temper < 0 ? ({vcc} > 2.5 ? 0 : 1) : 0))
bd0 d0 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 0 : (temper < 0 ? ({vcc} > 2.5 ? 0 : 1) : 0)) : {floor(dac/1) - 2*floor(dac/2)})
bd1 d1 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 0 : (temper < 0 ? ({vcc} > 2.5 ? 0 : 0) : 1)) : {floor(dac/2) - 2*floor(dac/4)})
bd2 d2 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 1 : (temper < 0 ? ({vcc} > 2.5 ? 1 : 0) : 1)) : {floor(dac/4) - 2*floor(dac/8)})
bd3 d3 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 0 : (temper < 0 ? ({vcc} > 2.5 ? 0 : 0) : 1)) : {floor(dac/8) - 2*floor(dac/16)})
bd4 d4 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 1 : (temper < 0 ? ({vcc} > 2.5 ? 1 : 0) : 1)) : {floor(dac/16) - 2*floor(dac/32)})
bd5 d5 0 v = {vcc}*({dac} < 0 ? (temper > 75 ? 0 : (temper < 0 ? ({vcc} > 2.5 ? 1 : 1) : 0)) : {floor(dac/32) - 2*floor(dac/64)})
xdac d0 d1 d2 d3 d4 d5 band0 band1 0 0 0 0 0 vcc vload isteer isteer_r isteer_m vcc 0 idac
* match_delay steering input
xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

xosc datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc 0 gvco_pair
cw_clkp clkp 0 5f
cw_clkn clkn 0 5f
cw_rclkp rclkp 0 5f
cw_rclkn rclkn 0 5f

* dcc at trim code 8, and its copy on the replica
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vcc}
xdcc clkp clkn ckp ckn trim0 trim1 trim2 trim3 vcc 0 dcc
xdccr rclkp rclkn rckp rckn trim0 trim1 trim2 trim3 vcc 0 dcc
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f
xbuf ckp ckn bufp bufn vcc 0 clkbuf
cw_bufp bufp 0 20f
cw_bufn bufn 0 20f
* cml_div2 input on the replica's dcc copy
xqrp rca rckp rte 0 npn13G2 Nx=2
xqrn rcb rckn rte 0 npn13G2 Nx=2
xrrte rte 0 0 rppd w=2u l=3.4u b=0
xrra vcc rca 0 rppd w=4u l=1u b=0
xrrb vcc rcb 0 rppd w=4u l=1u b=0
cw_rckp rckp 0 5f
cw_rckn rckn 0 5f

* each ring starts from a short push on one node, because .ic on a ring node stops the operating point
* from converging
ikick xosc.c1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)
ikickr xosc.rc1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)

* idac's nets start from their values alone at the corner's codes. under mismatch, gmin stepping otherwise
* ends in the main ring, where the cross-coupled pairs leave their balanced point as gmin falls, and at slow
* no operating point is found from typical's values
.param hot=0
* node sets written by benches/ddj_nodeset.py (make ddj-nodeset) from idac alone at each corner's codes
.if (hot == 1)
* slow
.nodeset v(isteer)=0.861 v(isteer_m)=0.861 v(isteer_r)=0.861 v(vload)=0.351 v(xdac.at)=0.969
+ v(xdac.na)=1.225 v(xdac.nb1)=0.041 v(xdac.nb2)=0.092 v(xdac.nb3)=0.033 v(xdac.nb4)=0.016
+ v(xdac.nsb)=0.794 v(xdac.nsk)=1.258 v(xdac.o1)=1.320 v(xdac.o1d)=1.287 v(xdac.pb)=0.585
+ v(xdac.pd)=1.164 v(xdac.pt)=1.164 v(xdac.ra)=0.865 v(xdac.rb1)=0.886 v(xdac.rb2)=0.915
+ v(xdac.rb3)=0.882 v(xdac.rb4)=0.874 v(xdac.re)=0.149 v(xdac.rep)=2.026 v(xdac.rf)=0.149
+ v(xdac.sa0)=1.125 v(xdac.sa1)=1.179 v(xdac.sa2)=1.263 v(xdac.sa3)=1.342 v(xdac.sa4)=1.489
+ v(xdac.sa5)=1.648 v(xdac.skd)=1.335 v(xdac.sks)=1.397 v(xdac.sm0)=1.125 v(xdac.sm1)=1.179
+ v(xdac.sm2)=1.263 v(xdac.sm3)=1.342 v(xdac.sm4)=1.489 v(xdac.sm5)=1.648 v(xdac.sr0)=1.125
+ v(xdac.sr1)=1.179 v(xdac.sr2)=1.263 v(xdac.sr3)=1.342 v(xdac.sr4)=1.489 v(xdac.sr5)=1.648
+ v(xdac.sref)=2.028 v(xdac.st0)=1.035 v(xdac.st1)=1.068 v(xdac.st2)=1.107 v(xdac.st3)=1.156
+ v(xdac.st4)=1.219 v(xdac.vz)=0.351
.elseif (vcc > 2.55)
* fast
.nodeset v(isteer)=0.828 v(isteer_m)=0.828 v(isteer_r)=0.828 v(vload)=1.317 v(xdac.at)=1.285
+ v(xdac.na)=0.913 v(xdac.nb1)=0.934 v(xdac.nb2)=0.934 v(xdac.nb3)=0.934 v(xdac.nb4)=0.000
+ v(xdac.nsb)=0.682 v(xdac.nsk)=1.079 v(xdac.o1)=1.670 v(xdac.o1d)=1.647 v(xdac.pb)=1.254
+ v(xdac.pd)=1.542 v(xdac.pt)=1.542 v(xdac.ra)=0.934 v(xdac.rb1)=2.625 v(xdac.rb2)=2.625
+ v(xdac.rb3)=2.625 v(xdac.rb4)=0.000 v(xdac.re)=0.085 v(xdac.rep)=2.239 v(xdac.rf)=0.086
+ v(xdac.sa0)=1.137 v(xdac.sa1)=1.178 v(xdac.sa2)=1.244 v(xdac.sa3)=1.303 v(xdac.sa4)=1.416
+ v(xdac.sa5)=1.553 v(xdac.skd)=1.693 v(xdac.sks)=1.296 v(xdac.sm0)=1.137 v(xdac.sm1)=1.178
+ v(xdac.sm2)=1.244 v(xdac.sm3)=1.303 v(xdac.sm4)=1.416 v(xdac.sm5)=1.553 v(xdac.sr0)=1.137
+ v(xdac.sr1)=1.178 v(xdac.sr2)=1.244 v(xdac.sr3)=1.303 v(xdac.sr4)=1.416 v(xdac.sr5)=1.553
+ v(xdac.sref)=2.240 v(xdac.st0)=1.072 v(xdac.st1)=1.095 v(xdac.st2)=1.123 v(xdac.st3)=1.159
+ v(xdac.st4)=1.206 v(xdac.vz)=1.317
.elseif (vcc < 2.45)
* cold
.nodeset v(isteer)=0.927 v(isteer_m)=0.927 v(isteer_r)=0.927 v(vload)=0.810 v(xdac.at)=0.961
+ v(xdac.na)=1.090 v(xdac.nb1)=0.026 v(xdac.nb2)=0.059 v(xdac.nb3)=0.021 v(xdac.nb4)=0.010
+ v(xdac.nsb)=0.830 v(xdac.nsk)=1.199 v(xdac.o1)=1.287 v(xdac.o1d)=1.236 v(xdac.pb)=0.813
+ v(xdac.pd)=1.170 v(xdac.pt)=1.170 v(xdac.ra)=0.980 v(xdac.rb1)=0.994 v(xdac.rb2)=1.013
+ v(xdac.rb3)=0.991 v(xdac.rb4)=0.985 v(xdac.re)=0.116 v(xdac.rep)=2.025 v(xdac.rf)=0.115
+ v(xdac.sa0)=1.224 v(xdac.sa1)=1.254 v(xdac.sa2)=1.308 v(xdac.sa3)=1.381 v(xdac.sa4)=1.481
+ v(xdac.sa5)=1.639 v(xdac.skd)=1.338 v(xdac.sks)=1.382 v(xdac.sm0)=1.224 v(xdac.sm1)=1.254
+ v(xdac.sm2)=1.308 v(xdac.sm3)=1.381 v(xdac.sm4)=1.481 v(xdac.sm5)=1.639 v(xdac.sr0)=1.224
+ v(xdac.sr1)=1.254 v(xdac.sr2)=1.308 v(xdac.sr3)=1.381 v(xdac.sr4)=1.481 v(xdac.sr5)=1.639
+ v(xdac.sref)=2.028 v(xdac.st0)=1.147 v(xdac.st1)=1.170 v(xdac.st2)=1.199 v(xdac.st3)=1.236
+ v(xdac.st4)=1.284 v(xdac.vz)=0.810
.else
* typical
.nodeset v(isteer)=0.832 v(isteer_m)=0.832 v(isteer_r)=0.832 v(vload)=1.021 v(xdac.at)=1.134
+ v(xdac.na)=1.030 v(xdac.nb1)=0.030 v(xdac.nb2)=0.897 v(xdac.nb3)=0.896 v(xdac.nb4)=0.896
+ v(xdac.nsb)=0.737 v(xdac.nsk)=1.128 v(xdac.o1)=1.495 v(xdac.o1d)=1.480 v(xdac.pb)=0.995
+ v(xdac.pd)=1.375 v(xdac.pt)=1.375 v(xdac.ra)=0.897 v(xdac.rb1)=0.910 v(xdac.rb2)=2.500
+ v(xdac.rb3)=2.499 v(xdac.rb4)=1.822 v(xdac.re)=0.101 v(xdac.rep)=2.133 v(xdac.rf)=0.102
+ v(xdac.sa0)=1.142 v(xdac.sa1)=1.197 v(xdac.sa2)=1.255 v(xdac.sa3)=1.332 v(xdac.sa4)=1.438
+ v(xdac.sa5)=1.566 v(xdac.skd)=1.516 v(xdac.sks)=1.319 v(xdac.sm0)=1.142 v(xdac.sm1)=1.197
+ v(xdac.sm2)=1.255 v(xdac.sm3)=1.332 v(xdac.sm4)=1.438 v(xdac.sm5)=1.566 v(xdac.sr0)=1.142
+ v(xdac.sr1)=1.197 v(xdac.sr2)=1.255 v(xdac.sr3)=1.332 v(xdac.sr4)=1.438 v(xdac.sr5)=1.566
+ v(xdac.sref)=2.134 v(xdac.st0)=1.069 v(xdac.st1)=1.096 v(xdac.st2)=1.127 v(xdac.st3)=1.166
+ v(xdac.st4)=1.217 v(xdac.vz)=1.021
.endif
* end of the node sets

.option rshunt=1e9

.control
* the netlist cannot read the temperature, so the slow corner's node set is picked here
if $temp gt 75
  alterparam hot = 1
  reset
end

* dac search on the replica's idle clock, as the sequencer's: the run pauses at the end of the idle bits, and
* if another code is nearer 8 ghz, short runs of the idle bits alone step there by the secant of the last two
* codes before the whole run starts again
set target = 8e9
set slope = 0.004
stop when time = 1.95n
tran 0.5p 11n 0 0.5p
delete all
meas tran replica_start when v(rclkp)=v(rclkn) rise=1 td=0.9n
meas tran replica_stop when v(rclkp)=v(rclkn) rise=7 td=0.9n
let freq = 6/(replica_stop - replica_start)
let code = 0
foreach bit 0 1 2 3 4 5
  let code = code + 2^$bit*(v(d$bit)[0] gt v(vcc)[0]/2)
end
let next = code + floor(ln(freq/$target)/$slope + 0.5)
let next = next*(next gt 0) - (next - 63)*(next gt 63)
set code = $&code
set freq = $&freq
set next = $&next
set best = $code
set best_freq = $freq
set steps = 0
while $next ne $code and $steps lt 5
  set last_code = $code
  set last_freq = $freq
  set code = $next
  alterparam dac = $code
  reset
  tran 0.5p 1.95n 0 0.5p
  meas tran replica_start when v(rclkp)=v(rclkn) rise=1 td=0.9n
  meas tran replica_stop when v(rclkp)=v(rclkn) rise=7 td=0.9n
  let freq = 6/(replica_stop - replica_start)
  let nearer = abs(ln(freq/$target)) lt abs(ln($best_freq/$target))
  if nearer
    set best = $code
    set best_freq = $&freq
  end
  let slope = ln($last_freq/freq)/($code - $last_code)
  if slope lt 0.001
    let slope = 0.004
  end
  let next = $code + floor(ln(freq/$target)/slope + 0.5)
  let next = next*(next gt 0) - (next - 63)*(next gt 63)
  set freq = $&freq
  set slope = $&slope
  set next = $&next
  let steps = $steps + 1
  set steps = $&steps
end
if $steps eq 0
  resume
else
  alterparam dac = $best
  reset
  tran 0.5p 11n 0 0.5p
end
echo "dac_code = $best"
echo "dac_steps = $steps"
wrdata gvco_ddj.txt v(datp)-v(datn) v(clkp)-v(clkn) v(ckp)-v(ckn) v(rclkp)-v(rclkn)

* peak vce of the oscillator pair and idac hbts
let vce = 0*vector(88)
let k = 0
foreach c c1 c2 c3 c4 rc1 rc2 rc3 rc4
  let vce[k] = vecmax(v(xosc.{$c}n) - v(xosc.{$c}_e0))
  let vce[k+1] = vecmax(v(xosc.{$c}p) - v(xosc.{$c}_e0))
  let vce[k+2] = vecmax(v(xosc.{$c}n) - v(xosc.{$c}_e1))
  let vce[k+3] = vecmax(v(xosc.{$c}p) - v(xosc.{$c}_e1))
  let vce[k+4] = vecmax(v(xosc.{$c}_e0) - v(xosc.{$c}_t))
  let vce[k+5] = vecmax(v(xosc.{$c}_e1) - v(xosc.{$c}_t))
  let vce[k+6] = vecmax(v(xosc.{$c}p) - v(xosc.{$c}_x))
  let vce[k+7] = vecmax(v(xosc.{$c}n) - v(xosc.{$c}_x))
  let k = k + 8
end
let vce[k] = vecmax(v(clkn) - v(xosc.co_e0))
let vce[k+1] = vecmax(v(clkp) - v(xosc.co_e0))
let vce[k+2] = vecmax(v(clkn) - v(xosc.co_e1))
let vce[k+3] = vecmax(v(clkp) - v(xosc.co_e1))
let vce[k+4] = vecmax(v(xosc.co_e0) - v(xosc.co_t))
let vce[k+5] = vecmax(v(xosc.co_e1) - v(xosc.co_t))
let vce[k+6] = vecmax(v(clkp) - v(xosc.co_x))
let vce[k+7] = vecmax(v(clkn) - v(xosc.co_x))
let k = k + 8
let vce[k] = vecmax(v(rclkn) - v(xosc.rco_e0))
let vce[k+1] = vecmax(v(rclkp) - v(xosc.rco_e0))
let vce[k+2] = vecmax(v(rclkn) - v(xosc.rco_e1))
let vce[k+3] = vecmax(v(rclkp) - v(xosc.rco_e1))
let vce[k+4] = vecmax(v(xosc.rco_e0) - v(xosc.rco_t))
let vce[k+5] = vecmax(v(xosc.rco_e1) - v(xosc.rco_t))
let vce[k+6] = vecmax(v(rclkp) - v(xosc.rco_x))
let vce[k+7] = vecmax(v(rclkn) - v(xosc.rco_x))
let k = k + 8
let vce[k] = vecmax(v(vcc) - v(xosc.selp))
let vce[k+1] = vecmax(v(vcc) - v(xosc.seln))
let vce[k+2] = vecmax(v(vcc) - v(xosc.hp))
let vce[k+3] = vecmax(v(vcc) - v(xosc.rhp))
let vce[k+4] = vecmax(v(xosc.ra) - v(xosc.re))
let vce[k+5] = vecmax(v(xosc.pb) - v(xosc.rf))
let vce[k+6] = vecmax(v(xdac.ra) - v(xdac.re))
let vce[k+7] = vecmax(v(xdac.pb) - v(xdac.rf))
let vce_max = vecmax(vce)
echo "vce_max_v = $&vce_max"

* peak voltage across the clkbuf's sg13_lv devices, the only ones in this bench. the list follows
* clkbuf's node names
let lv = 0*vector(8)
let lv[0] = vecmax(abs(v(xbuf.pgate) - v(xbuf.nsense)))
let lv[1] = vecmax(abs(v(xbuf.nvbe) - v(xbuf.nsense)))
let lv[2] = vecmax(abs(v(xbuf.pgate) - v(xbuf.nvbe)))
let lv[3] = vecmax(abs(v(xbuf.ngate)))
let lv[4] = vecmax(abs(v(xbuf.adrain)))
let lv[5] = vecmax(abs(v(xbuf.adrain) - v(xbuf.ngate)))
let lv[6] = vecmax(abs(v(xbuf.bdrain)))
let lv[7] = vecmax(abs(v(xbuf.bdrain) - v(xbuf.ngate)))
let lv_max = vecmax(lv)
echo "lv_max_v = $&lv_max"

* cpu for the post script
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
