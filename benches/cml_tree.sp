cml demultiplexer tree, 8 GHz clock and two 8 Gb/s streams to eight 2 Gb/s outputs
.param tq=25p

* supplies, one sense source a block
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rdd vdd 0 10k
vidiv1 vcc vdiv1 0
vidiv2 vcc vdiv2 0
vidm0 vcc vdm0 0
vidm1 vcc vdm1 0
vidm2 vcc vdm2 0
vidm3 vcc vdm3 0
vidm4 vcc vdm4 0
vidm5 vcc vdm5 0

* 8 GHz clock from the clock buffer, rising crossing at 12.5 ps
vck8p ck8ps 0 pulse({vcc-0.28} {vcc} 0 25p 25p 37.5p 125p)
vck8n ck8ns 0 pulse({vcc} {vcc-0.28} 0 25p 25p 37.5p 125p)
rck8p ck8ps ck8p 150
rck8n ck8ns ck8n 150
cw_ck8p ck8p 0 10f
cw_ck8n ck8n 0 10f

* ddff outputs, updated tq after each rising clock crossing
* u0 and u1 carry the even and odd bits of prbs7 at 16 Gb/s, one period each, repeated
* td adds 2.5 ps because the clock crosses at 12.5 ps and the data 10 ps into its edge
vu0 u0 0 pwl(0p 1 20p 1 500p 1 520p -1 1250p -1 1270p 1 1375p 1 1395p -1 2000p -1 2020p 1 2250p 1 2270p -1
+ 2750p -1 2770p 1 2875p 1 2895p -1 3000p -1 3020p 1 3125p 1 3145p -1 3500p -1 3520p 1 4000p 1 4020p -1
+ 4250p -1 4270p 1 4375p 1 4395p -1 4750p -1 4770p 1 4875p 1 4895p -1 5000p -1 5020p 1 5250p 1 5270p -1
+ 5500p -1 5520p 1 5875p 1 5895p -1 6000p -1 6020p 1 6125p 1 6145p -1 6250p -1 6270p 1 6375p 1 6395p -1
+ 6625p -1 6645p 1 7250p 1 7270p -1 7375p -1 7395p 1 7500p 1 7520p -1 8000p -1 8020p 1 8375p 1 8395p -1
+ 8750p -1 8770p 1 8875p 1 8895p -1 9125p -1 9145p 1 9250p 1 9270p -1 9500p -1 9520p 1 9750p 1 9770p -1
+ 9875p -1 9895p 1 10125p 1 10145p -1 10250p -1 10270p 1 10375p 1 10395p -1 10500p -1 10520p 1 10750p 1
+ 10770p -1 10875p -1 10895p 1 11375p 1 11395p -1 11500p -1 11520p 1 11750p 1 11770p -1 12125p -1 12145p 1
+ 12375p 1 12395p -1 12500p -1 12520p 1 12625p 1 12645p -1 12875p -1 12895p 1 13000p 1 13020p -1 13125p -1
+ 13145p 1 13500p 1 13520p -1 13625p -1 13645p 1 14000p 1 14020p -1 14250p -1 14270p 1 14500p 1 14520p -1
+ 14750p -1 14770p 1 14875p 1 14895p -1 15000p -1 15020p 1 15125p 1 15145p -1 15250p -1 15270p 1 15375p 1
+ 15395p -1 15500p -1 15520p 1 15875p 1) r=0 td={tq+2.5p}
vu1 u1 0 pwl(0p -1 20p 1 375p 1 395p -1 750p -1 770p 1 875p 1 895p -1 1125p -1 1145p 1 1250p 1 1270p -1
+ 1500p -1 1520p 1 1750p 1 1770p -1 1875p -1 1895p 1 2125p 1 2145p -1 2250p -1 2270p 1 2375p 1 2395p -1
+ 2500p -1 2520p 1 2750p 1 2770p -1 2875p -1 2895p 1 3375p 1 3395p -1 3500p -1 3520p 1 3750p 1 3770p -1
+ 4125p -1 4145p 1 4375p 1 4395p -1 4500p -1 4520p 1 4625p 1 4645p -1 4875p -1 4895p 1 5000p 1 5020p -1
+ 5125p -1 5145p 1 5500p 1 5520p -1 5625p -1 5645p 1 6000p 1 6020p -1 6250p -1 6270p 1 6500p 1 6520p -1
+ 6750p -1 6770p 1 6875p 1 6895p -1 7000p -1 7020p 1 7125p 1 7145p -1 7250p -1 7270p 1 7375p 1 7395p -1
+ 7500p -1 7520p 1 8375p 1 8395p -1 9125p -1 9145p 1 9250p 1 9270p -1 9875p -1 9895p 1 10125p 1 10145p -1
+ 10625p -1 10645p 1 10750p 1 10770p -1 10875p -1 10895p 1 11000p 1 11020p -1 11375p -1 11395p 1 11875p 1
+ 11895p -1 12125p -1 12145p 1 12250p 1 12270p -1 12625p -1 12645p 1 12750p 1 12770p -1 12875p -1 12895p 1
+ 13125p 1 13145p -1 13375p -1 13395p 1 13750p 1 13770p -1 13875p -1 13895p 1 14000p 1 14020p -1 14125p -1
+ 14145p 1 14250p 1 14270p -1 14500p -1 14520p 1 15125p 1 15145p -1 15250p -1 15270p 1 15375p 1 15395p -1
+ 15875p -1) r=0 td={tq+2.5p}
bd0p d0ps 0 v={vcc}-0.14+0.14*v(u0)
bd0n d0ns 0 v={vcc}-0.14-0.14*v(u0)
bd1p d1ps 0 v={vcc}-0.14+0.14*v(u1)
bd1n d1ns 0 v={vcc}-0.14-0.14*v(u1)
rd0p d0ps d0p 250
rd0n d0ns d0n 250
rd1p d1ps d1p 250
rd1n d1ns d1n 250
cw_d0p d0p 0 8f
cw_d0n d0n 0 8f
cw_d1p d1p 0 8f
cw_d1n d1n 0 8f

* ddff clock input copy on the 8 GHz net
xqkp vcc ck8p kle 0 npn13G2 Nx=1
xqkn vcc ck8n kle 0 npn13G2 Nx=1
rkle kle 0 1.4k
cw_kle kle 0 5f

* 4 GHz divider toggles on the falling 8 GHz edge
xdiv1 ck8n ck8p ck4p ck4n vdiv1 0 cml_div2
cw_ck4p ck4p 0 20f
cw_ck4n ck4n 0 20f

* first rank
xdm0 d0p d0n ck4p ck4n e0p e0n e1p e1n vdm0 0 cml_demux
xdm1 d1p d1n ck4p ck4n e2p e2n e3p e3n vdm1 0 cml_demux
cw_e0p e0p 0 8f
cw_e0n e0n 0 8f
cw_e1p e1p 0 8f
cw_e1n e1n 0 8f
cw_e2p e2p 0 8f
cw_e2n e2n 0 8f
cw_e3p e3p 0 8f
cw_e3n e3n 0 8f

* 2 GHz divider toggles on the falling 4 GHz edge
xdiv2 ck4n ck4p ck2p ck2n vdiv2 0 cml_div2
cw_ck2p ck2p 0 30f
cw_ck2n ck2n 0 30f

* second rank
xdm2 e0p e0n ck2p ck2n f0p f0n f1p f1n vdm2 0 cml_demux
xdm3 e1p e1n ck2p ck2n f2p f2n f3p f3n vdm3 0 cml_demux
xdm4 e2p e2n ck2p ck2n f4p f4n f5p f5n vdm4 0 cml_demux
xdm5 e3p e3n ck2p ck2n f6p f6n f7p f7n vdm5 0 cml_demux

* cml2cmos input copies, 1 mA pair and 10 fF a side
.subckt load inp inn vcc vss
xq1 vcc inp e vss npn13G2 Nx=1
xq2 vcc inn e vss npn13G2 Nx=1
r1 e vss 1.45k
c1 inp vss 10f
c2 inn vss 10f
.ends load
xl0 f0p f0n vcc 0 load
xl1 f1p f1n vcc 0 load
xl2 f2p f2n vcc 0 load
xl3 f3p f3n vcc 0 load
xl4 f4p f4n vcc 0 load
xl5 f5p f5n vcc 0 load
xl6 f6p f6n vcc 0 load
xl7 f7p f7n vcc 0 load
xlck ck2p ck2n vcc 0 load

.control
set num_threads=1
option interp
tran 1p 26n 0 1p

* block currents
meas tran idiv1 avg i(vidiv1) from=4n to=24n
meas tran idiv2 avg i(vidiv2) from=4n to=24n
meas tran idm0 avg i(vidm0) from=4n to=24n
meas tran idm2 avg i(vidm2) from=4n to=24n
let div2_8g_ma = 1000*idiv1
let div2_4g_ma = 1000*idiv2
let demux_4g_ma = 1000*idm0
let demux_2g_ma = 1000*idm2
let tree_ma = div2_8g_ma + div2_4g_ma + 2*demux_4g_ma + 4*demux_2g_ma
echo "div2_8g_ma = $&div2_8g_ma"
echo "div2_4g_ma = $&div2_4g_ma"
echo "demux_4g_ma = $&demux_4g_ma"
echo "demux_2g_ma = $&demux_2g_ma"
echo "tree_ma = $&tree_ma"

* prbs7, x^7 + x^6 + 1 from all ones
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1
+ 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* outputs read at the falling 2 GHz crossing, mid-bit, earliest bit first
let step = 1e-12
let clock2 = v(ck2p) - v(ck2n)
meas tran tread when clock2=0 fall=1 from=4n
let nbits = 40
let bits = vector(nbits)
let errors = 0
let swing_min = 1
let swing_max = 0
let base = -1
let slot = 0
foreach out f3 f7 f1 f5 f2 f6 f0 f4
  let output = v({$out}p) - v({$out}n)
  let m = 0
  while m < nbits
    let level = output[floor((tread + m*500e-12)/step + 0.5)]
    let swing_min = min(swing_min, abs(level))
    let swing_max = max(swing_max, abs(level))
    let bits[m] = level gt 0
    let m = m + 1
  end

  * the first output fixes the rotation, the others must follow it in order
  if base < 0
    let best = nbits + 1
    let u = 0
    while u < 127
      let miss = 0
      let m = 0
      while m < nbits
        let k = 8*m + u
        let miss = miss + (bits[m] ne prbs[k - 127*floor(k/127)])
        let m = m + 1
      end
      if miss < best
        let best = miss
        let base = u
      end
      let u = u + 1
    end
  end

  let m = 0
  while m < nbits
    let k = 8*m + base + slot
    let errors = errors + (bits[m] ne prbs[k - 127*floor(k/127)])
    let m = m + 1
  end
  let slot = slot + 1
end

* any sample within 0.1 v of the threshold fails every bit
let errors = errors + 8*nbits*(swing_min lt 0.1)
let bits_compared = 8*nbits
echo "errors = $&errors"
echo "bits_compared = $&bits_compared"
echo "out_swing_min_v = $&swing_min"
echo "out_swing_max_v = $&swing_max"

* timing, from each clock edge back and forward to the crossings of a signal
* rank 1 and rank 2 give the sampling window at the demux inputs, the rest are delays
set from = ( ck4 ck4 ck2 ck2 ck2 ck2 ck8 ck4 ck4 ck2 )
set to = ( d0 d1 e0 e1 e2 e3 ck4 ck2 e0 f0 )
set edges = ( 0 0 0 0 0 0 2 2 1 1 )
set windows = ( 125 125 250 250 250 250 62.5 125 125 250 )
let setup = vector(10)*0 + 1
let hold = vector(10)*0 + 1
let delay = vector(10)*0
let index = 0
while index < 10
  let index = index + 1
  set job = "$&index"
  let clock = v($from[$job]p) - v($from[$job]n)
  let signal = v($to[$job]p) - v($to[$job]n)
  let window = floor($windows[$job]*1e-12/step + 0.5)
  let period = 2e-12*$windows[$job]
  let mode = $edges[$job]
  let kind = 0
  let count = 0
  let total = 0
  foreach edge rise fall
    let kind = kind + 1
    if (mode eq 0) | (mode eq kind)
      meas tran tedge when clock=0 $edge=1 from=4n
      let t = tedge
      while t lt 20e-9
        let i = floor(t/step + 0.5)
        let before = signal[i - window, i] gt 0
        let after = signal[i, i + window] gt 0
        if before[0] ne before[window]
          let setup[index - 1] = min(setup[index - 1], step*(mean(before eq before[window])*(window + 1) - 0.5))
        end
        if after[0] ne after[window]
          let passed = step*(mean(after eq after[0])*(window + 1) - 0.5)
          let hold[index - 1] = min(hold[index - 1], passed)
          let total = total + passed
          let count = count + 1
        end
        let t = t + period
      end
    end
  end
  let delay[index - 1] = total/max(count, 1)
end
let setup_8g_ps = 1e12*min(setup[0], setup[1])
let hold_8g_ps = 1e12*min(hold[0], hold[1])
let setup_4g_ps = 1e12*min(min(setup[2], setup[3]), min(setup[4], setup[5]))
let hold_4g_ps = 1e12*min(min(hold[2], hold[3]), min(hold[4], hold[5]))
let div2_8g_delay_ps = 1e12*delay[6]
let div2_4g_delay_ps = 1e12*delay[7]
let demux_4g_delay_ps = 1e12*delay[8]
let demux_2g_delay_ps = 1e12*delay[9]
echo "setup_8g_ps = $&setup_8g_ps"
echo "hold_8g_ps = $&hold_8g_ps"
echo "setup_4g_ps = $&setup_4g_ps"
echo "hold_4g_ps = $&hold_4g_ps"
echo "div2_8g_delay_ps = $&div2_8g_delay_ps"
echo "div2_4g_delay_ps = $&div2_4g_delay_ps"
echo "demux_4g_delay_ps = $&demux_4g_delay_ps"
echo "demux_2g_delay_ps = $&demux_2g_delay_ps"

* device stress in the first divider and a first-rank demux
set dp = ( ck4n ck4p d0p xdm0.a1p d0p xdm0.b1p xdm0.b2p )
set dn = ( ck4p ck4n d0n xdm0.a1n d0n xdm0.b1n xdm0.b2n )
set qp = ( xdiv1.mp ck4p xdm0.a1p e0p xdm0.b1p xdm0.b2p e1p )
set qn = ( xdiv1.mn ck4n xdm0.a1n e0n xdm0.b1n xdm0.b2n e1n )
set pre = ( xdiv1.m xdiv1.s xdm0.a1 xdm0.a2 xdm0.b1 xdm0.b2 xdm0.b3 )
set trackclock = ( xdiv1.cfn xdiv1.cfp xdm0.cfn xdm0.cfp xdm0.cfp xdm0.cfn xdm0.cfp )
set holdclock = ( xdiv1.cfp xdiv1.cfn xdm0.cfp xdm0.cfn xdm0.cfn xdm0.cfp xdm0.cfn )
set tail = ( xdiv1.ms xdiv1.ss xdm0.a1s xdm0.a2s xdm0.b1s xdm0.b2s xdm0.b3s )
set bias = ( xdiv1.bias xdiv1.bias xdm0.bias xdm0.bias xdm0.bias xdm0.bias xdm0.bias )
let vce = max(vecmax(v(vdiv1) - v(xdiv1.cfp)), vecmax(v(vdm0) - v(xdm0.cfp)))
let vce = max(vce, max(vecmax(v(vdiv1) - v(xdiv1.cfn)), vecmax(v(vdm0) - v(xdm0.cfn))))
let vbc = 0
let vlv = 0
let index = 0
while index < 7
  let index = index + 1
  set k = "$&index"
  let hp = v($qp[$k])
  let hn = v($qn[$k])
  let top = v($pre[$k]t)
  let side = v($pre[$k]h)
  let bottom = v($pre[$k]e)
  let vce = max(vce, max(max(vecmax(hp - top), vecmax(hn - top)), max(vecmax(hp - side), vecmax(hn - side))))
  let vce = max(vce, max(vecmax(top - bottom), vecmax(side - bottom)))
  let vbc = max(vbc, max(vecmax(v($dp[$k]) - hn), vecmax(v($dn[$k]) - hp)))
  let vbc = max(vbc, max(vecmax(hp - hn), vecmax(hn - hp)))
  let vbc = max(vbc, max(vecmax(v($trackclock[$k]) - top), vecmax(v($holdclock[$k]) - side)))
  let vlv = max(vlv, max(vecmax(bottom - v($tail[$k])), vecmax(v($bias[$k]) - v($tail[$k]))))
end
echo "hbt_vce_max_v = $&vce"
echo "hbt_vbc_max_v = $&vbc"
echo "lv_max_v = $&vlv"
.endc

.end
