ddff sampling of 16 gb/s prbs7 on both edges of an 8 ghz clock, with an offset sweep

.param start=19p skew=0 drift=0
.param period={125p+drift}
.option interp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vsense vcc vccd 0

* prbs7 data, 25 ps edges, 100 ohm source
vdsp dsp vcc pwl(
+ 0p -0.02 212.5p -0.02 625p -0.02 650p -0.32 1000p -0.32 1025p -0.02 1062.5p -0.02 1087.5p -0.32
+ 1375p -0.32 1400p -0.02 1500p -0.02 1525p -0.32 1750p -0.32 1775p -0.02 1812.5p -0.02 1837.5p -0.32
+ 1875p -0.32 1900p -0.02 1937.5p -0.02 1962.5p -0.32 2125p -0.32 2150p -0.02 2375p -0.02 2400p -0.32
+ 2500p -0.32 2525p -0.02 2562.5p -0.02 2587.5p -0.32 2750p -0.32 2775p -0.02 2812.5p -0.02 2837.5p -0.32
+ 2875p -0.32 2900p -0.02 3000p -0.02 3025p -0.32 3125p -0.32 3150p -0.02 3312.5p -0.02 3337.5p -0.32
+ 3375p -0.32 3400p -0.02 3437.5p -0.02 3462.5p -0.32 3500p -0.32 3525p -0.02 3562.5p -0.02 3587.5p -0.32
+ 3687.5p -0.32 3712.5p -0.02 4000p -0.02 4025p -0.32 4062.5p -0.32 4087.5p -0.02 4125p -0.02 4150p -0.32
+ 4375p -0.32 4400p -0.02 4562.5p -0.02 4587.5p -0.32 4750p -0.32 4775p -0.02 4812.5p -0.02 4837.5p -0.32
+ 4937.5p -0.32 4962.5p -0.02 5000p -0.02 5025p -0.32 5125p -0.32 5150p -0.02 5250p -0.02 5275p -0.32
+ 5312.5p -0.32 5337.5p -0.02 5437.5p -0.02 5462.5p -0.32 5500p -0.32 5525p -0.02 5562.5p -0.02 5587.5p -0.32
+ 5625p -0.32 5650p -0.02 5750p -0.02 5775p -0.32 5812.5p -0.32 5837.5p -0.02 6062.5p -0.02 6087.5p -0.32
+ 6125p -0.32 6150p -0.02 6250p -0.02 6275p -0.32 6437.5p -0.32 6462.5p -0.02 6562.5p -0.02 6587.5p -0.32
+ 6625p -0.32 6650p -0.02 6687.5p -0.02 6712.5p -0.32 6812.5p -0.32 6837.5p -0.02 6875p -0.02 6900p -0.32
+ 6937.5p -0.32 6962.5p -0.02 7125p -0.02 7150p -0.32 7187.5p -0.32 7212.5p -0.02 7375p -0.02 7400p -0.32
+ 7500p -0.32 7525p -0.02 7625p -0.02 7650p -0.32 7750p -0.32 7775p -0.02 7812.5p -0.02 7837.5p -0.32
+ 7875p -0.32 7900p -0.02 7937.5p -0.02 7962.5p -0.32 8000p -0.32 8025p -0.02 8062.5p -0.02 8087.5p -0.32
+ 8125p -0.32 8150p -0.02
+ ) r=212.5p
vdsn dsn vcc pwl(
+ 0p -0.32 212.5p -0.32 625p -0.32 650p -0.02 1000p -0.02 1025p -0.32 1062.5p -0.32 1087.5p -0.02
+ 1375p -0.02 1400p -0.32 1500p -0.32 1525p -0.02 1750p -0.02 1775p -0.32 1812.5p -0.32 1837.5p -0.02
+ 1875p -0.02 1900p -0.32 1937.5p -0.32 1962.5p -0.02 2125p -0.02 2150p -0.32 2375p -0.32 2400p -0.02
+ 2500p -0.02 2525p -0.32 2562.5p -0.32 2587.5p -0.02 2750p -0.02 2775p -0.32 2812.5p -0.32 2837.5p -0.02
+ 2875p -0.02 2900p -0.32 3000p -0.32 3025p -0.02 3125p -0.02 3150p -0.32 3312.5p -0.32 3337.5p -0.02
+ 3375p -0.02 3400p -0.32 3437.5p -0.32 3462.5p -0.02 3500p -0.02 3525p -0.32 3562.5p -0.32 3587.5p -0.02
+ 3687.5p -0.02 3712.5p -0.32 4000p -0.32 4025p -0.02 4062.5p -0.02 4087.5p -0.32 4125p -0.32 4150p -0.02
+ 4375p -0.02 4400p -0.32 4562.5p -0.32 4587.5p -0.02 4750p -0.02 4775p -0.32 4812.5p -0.32 4837.5p -0.02
+ 4937.5p -0.02 4962.5p -0.32 5000p -0.32 5025p -0.02 5125p -0.02 5150p -0.32 5250p -0.32 5275p -0.02
+ 5312.5p -0.02 5337.5p -0.32 5437.5p -0.32 5462.5p -0.02 5500p -0.02 5525p -0.32 5562.5p -0.32 5587.5p -0.02
+ 5625p -0.02 5650p -0.32 5750p -0.32 5775p -0.02 5812.5p -0.02 5837.5p -0.32 6062.5p -0.32 6087.5p -0.02
+ 6125p -0.02 6150p -0.32 6250p -0.32 6275p -0.02 6437.5p -0.02 6462.5p -0.32 6562.5p -0.32 6587.5p -0.02
+ 6625p -0.02 6650p -0.32 6687.5p -0.32 6712.5p -0.02 6812.5p -0.02 6837.5p -0.32 6875p -0.32 6900p -0.02
+ 6937.5p -0.02 6962.5p -0.32 7125p -0.32 7150p -0.02 7187.5p -0.02 7212.5p -0.32 7375p -0.32 7400p -0.02
+ 7500p -0.02 7525p -0.32 7625p -0.32 7650p -0.02 7750p -0.02 7775p -0.32 7812.5p -0.32 7837.5p -0.02
+ 7875p -0.02 7900p -0.32 7937.5p -0.32 7962.5p -0.02 8000p -0.02 8025p -0.32 8062.5p -0.32 8087.5p -0.02
+ 8125p -0.02 8150p -0.32
+ ) r=212.5p
rdp dsp dp 100
rdn dsn dn 100

* 8 ghz clock, 25 ps edges, 100 ohm source
vckp cksp vcc pulse(-0.32 -0.02 {187.5p+start+skew} 25p 25p {period/2-25p} {period})
vckn cksn vcc pulse(-0.02 -0.32 {187.5p+start+skew} 25p 25p {period/2-25p} {period})
rckp cksp ckp 100
rckn cksn ckn 100

xdut dp dn ckp ckn q0p q0n q1p q1n vccd 0 ddff

* stand-in for the two cml_demux inputs, 2.5 ma pairs
* their tails are biased from vdd, which makes the deck valid at corners of different vdd
xrlb vdd lbias 0 rppd w=1u l=5.6u b=0
xmlb lbias lbias 0 0 sg13_lv_nmos w=2u l=0.5u
xql0p l0n q0p l0t 0 npn13G2 Nx=2
xql0n l0p q0n l0t 0 npn13G2 Nx=2
xml0 l0t lbias 0 0 sg13_lv_nmos w=20u l=0.5u ng=10
rl0p vcc l0p 120
rl0n vcc l0n 120
cl0p q0p 0 10f
cl0n q0n 0 10f
xql1p l1n q1p l1t 0 npn13G2 Nx=2
xql1n l1p q1n l1t 0 npn13G2 Nx=2
xml1 l1t lbias 0 0 sg13_lv_nmos w=20u l=0.5u ng=10
rl1p vcc l1p 120
rl1n vcc l1n 120
cl1p q1p 0 10f
cl1n q1n 0 10f

.control
set num_threads=1
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let ui = 62.5p
let t0 = 200p
let step = 0.5p
let lo = -5
let hi = 3
let x = -5
let early = 3
let late = -5
let valid = 1
let run = 0

* pin delays of data and clock
* the first data edge ends the seven leading ones of the pattern
tran 0.5p 1.2n
let data = v(dp) - v(dn)
let clock = v(ckp) - v(ckn)
meas tran tdata when data=0 cross=1
meas tran tclock when clock=0 rise=3
let dpin = tdata - (t0 + 7*ui)
let skew = dpin - (tclock - (t0 + 19p + 250p))
set dpin = "$&dpin"
set skew = "$&skew"
alterparam skew = $skew
reset

* clock edge 19 ps after the data edge, 127 clock periods
tran 0.5p 16.8n
let errors = 0
let bits = 0
let swing = 0
let m = 4
while m lt 131
  let tr = t0 + 19p + $dpin + m*125p
  let index = floor((tr + 93.75p)/step + 0.5)
  let q0 = v(q0p)[index] - v(q0n)[index]
  let q1 = v(q1p)[index] - v(q1n)[index]
  let swing = swing + abs(q0)
  let n = 2*m
  let want = prbs[n - 127*floor(n/127)]
  let errors = errors + (((q0 gt 0) ne (want eq 1)) or (abs(q0) lt 0.1))
  let n = 2*m - 1
  let want = prbs[n - 127*floor(n/127)]
  let errors = errors + (((q1 gt 0) ne (want eq 1)) or (abs(q1) lt 0.1))
  let bits = bits + 2
  let m = m + 1
end
let data = v(dp) - v(dn)
let clock = v(ckp) - v(ckn)
meas tran tedge when data=0 cross=20
meas tran tsample when clock=0 td=tedge cross=1
meas tran iavg avg i(vsense) from=1n to=16.6n
let offset = (tsample - tedge)/1p
let current = iavg/1m
let swing = swing/127/1m
echo "ddff_errors = $&errors"
echo "ddff_bits = $&bits"
echo "ddff_offset_ps = $&offset"
echo "ddff_current_ma = $&current"
echo "ddff_swing_mv = $&swing"

* device stress over the run
let vcemax = vecmax(v(vccd) - v(xdut.ckfp))
let bcmax = 0
let lvmax = vecmax(v(xdut.pgate) - v(xdut.nsense))
let lowest = vecmin(v(q0p))
foreach node xdut.m0p xdut.m0n q0p q0n xdut.m1p xdut.m1n xdut.s1p xdut.s1n q1n q1p
  let value = vecmin(v($node))
  if value lt lowest
    let lowest = value
  end
end
let bcmax = vecmax(v(vccd)) - lowest
foreach latch m0 s0 m1 s1 a1
  foreach side track hold
    let vce = vecmax(v(vccd) - v(xdut.{$latch}{$side}))
    if vce gt vcemax
      let vcemax = vce
    end
    let vce = vecmax(v(xdut.{$latch}{$side}) - v(xdut.{$latch}tail))
    if vce gt vcemax
      let vcemax = vce
    end
    let bc = vecmax(v(xdut.ckfp)) - vecmin(v(xdut.{$latch}{$side}))
    if bc gt bcmax
      let bcmax = bc
    end
  end
  let value = vecmax(v(xdut.{$latch}tail))
  if value gt lvmax
    let lvmax = value
  end
end
echo "ddff_vce_max_v = $&vcemax"
echo "ddff_vbc_max_v = $&bcmax"
echo "ddff_lv_max_v = $&lvmax"

* offset search
* every run covers each bit of the pattern once. the first two runs check the ends of the range,
* then five halvings place the earliest offset that takes every new bit and five more the latest
* offset that still takes every old one. the state lives in the const plot because each tran
* opens a new plot.
while run lt 12
  if run eq 1
    let const.x = hi
  end
  if run gt 1
    let const.x = (lo + hi)/2
  end
  let xs = x*1p
  set xs = "$&xs"
  alterparam start = $xs
  reset
  tran 0.5p 8.9n
  let old = 0
  let new = 0
  let m = 4
  while m lt 68
    let index = floor((t0 + x*1p + $dpin + m*125p + 93.75p)/step + 0.5)
    let k = 0
    while k lt 2
      let q = v(q0p)[index] - v(q0n)[index]
      let n = 2*m
      if k eq 1
        let q = v(q1p)[index] - v(q1n)[index]
        let n = 2*m - 1
      end
      let later = prbs[n - 127*floor(n/127)]
      let n = n - 1
      let earlier = prbs[n - 127*floor(n/127)]
      if later ne earlier
        let old = old + ((abs(q) lt 0.1) or ((q gt 0) eq (earlier eq 1)))
        let new = new + ((abs(q) lt 0.1) or ((q gt 0) eq (later eq 1)))
      end
      let k = k + 1
    end
    let m = m + 1
  end
  if run eq 0
    let const.valid = valid and (new eq 0)
  end
  if run eq 1
    let const.valid = valid and (old eq 0)
  end
  if (run gt 1) and (run lt 7)
    if old eq 0
      let const.hi = x
    else
      let const.lo = x
    end
    let const.early = hi
  end
  if run eq 6
    let const.lo = -5
    let const.hi = 3
  end
  if run gt 6
    if new eq 0
      let const.lo = x
    else
      let const.hi = x
    end
    let const.late = lo + 62.5
  end
  let const.run = run + 1
end

* a range that does not hold both ends of the band is not a result
if valid eq 0
  echo "ddff offset search: the band is not inside -5 to 3 ps"
  let early = 62.5
  let late = 0
end
let window = late - early
let aperture = 62.5 - window
let early_margin = 19 - early
let late_margin = late - 19
echo "ddff_window_early_ps = $&early"
echo "ddff_window_late_ps = $&late"
echo "ddff_window_ps = $&window"
echo "ddff_aperture_ps = $&aperture"
echo "ddff_early_margin_ps = $&early_margin"
echo "ddff_late_margin_ps = $&late_margin"
.endc

.end
