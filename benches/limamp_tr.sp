limamp prbs7 transient into two select pairs

vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
* the limamp has no vdd, but a deck run at corners of different vdd must use it
vdd vdd 0 {vdd}
rdd vdd 0 10k

* prbs7 behind the ctle output impedance
vamp amp 0 0.1
vac acs 0 dc 0 ac 1
ven en 0 pwl(0 0 100p 0 125p 1)
vpat pat 0 pwl(
+ 0 1 62.5p 1 87.5p -1 437.5p -1 462.5p 1 500p 1 525p -1 812.5p -1 837.5p 1 937.5p 1 962.5p -1
+ 1187.5p -1 1212.5p 1 1250p 1 1275p -1 1312.5p -1 1337.5p 1 1375p 1 1400p -1 1562.5p -1 1587.5p 1
+ 1812.5p 1 1837.5p -1 1937.5p -1 1962.5p 1 2000p 1 2025p -1 2187.5p -1 2212.5p 1 2250p 1 2275p -1
+ 2312.5p -1 2337.5p 1 2437.5p 1 2462.5p -1 2562.5p -1 2587.5p 1 2750p 1 2775p -1 2812.5p -1
+ 2837.5p 1 2875p 1 2900p -1 2937.5p -1 2962.5p 1 3000p 1 3025p -1 3125p -1 3150p 1 3437.5p 1
+ 3462.5p -1 3500p -1 3525p 1 3562.5p 1 3587.5p -1 3812.5p -1 3837.5p 1 4000p 1 4025p -1 4187.5p -1
+ 4212.5p 1 4250p 1 4275p -1 4375p -1 4400p 1 4437.5p 1 4462.5p -1 4562.5p -1 4587.5p 1 4687.5p 1
+ 4712.5p -1 4750p -1 4775p 1 4875p 1 4900p -1 4937.5p -1 4962.5p 1 5000p 1 5025p -1 5062.5p -1
+ 5087.5p 1 5187.5p 1 5212.5p -1 5250p -1 5275p 1 5500p 1 5525p -1 5562.5p -1 5587.5p 1 5687.5p 1
+ 5712.5p -1 5875p -1 5900p 1 6000p 1 6025p -1 6062.5p -1 6087.5p 1 6125p 1 6150p -1 6250p -1 6275p 1
+ 6312.5p 1 6337.5p -1 6375p -1 6400p 1 6562.5p 1 6587.5p -1 6625p -1 6650p 1 6812.5p 1 6837.5p -1
+ 6937.5p -1 6962.5p 1 7062.5p 1 7087.5p -1 7187.5p -1 7212.5p 1 7250p 1 7275p -1 7312.5p -1
+ 7337.5p 1 7375p 1 7400p -1 7437.5p -1 7462.5p 1 7500p 1 7525p -1 7562.5p -1 7587.5p 1 7937.5p 1) r=0
bsrcp srcp 0 v = {vcc} - 0.17 + v(amp)/4*v(pat)*v(en) + v(acs)/2
bsrcn srcn 0 v = {vcc} - 0.17 - v(amp)/4*v(pat)*v(en) - v(acs)/2
rsrcp srcp inp 75
rsrcn srcn inn 75
cw_inp inp 0 5f
cw_inn inn 0 5f

xdut inp inn outp outn vcc 0 limamp

* two select pairs of about 3 mA, 20 fF a side
xla1 ca1 outp ea1 0 npn13G2 Nx=2
xlb1 cb1 outn ea1 0 npn13G2 Nx=2
xrt1 ea1 0 0 rppd w=2u l=3.4u b=0
xra1 vccl ca1 0 rppd w=2u l=0.5u b=0
xrb1 vccl cb1 0 rppd w=2u l=0.5u b=0
xla2 ca2 outp ea2 0 npn13G2 Nx=2
xlb2 cb2 outn ea2 0 npn13G2 Nx=2
xrt2 ea2 0 0 rppd w=2u l=3.4u b=0
xra2 vccl ca2 0 rppd w=2u l=0.5u b=0
xrb2 vccl cb2 0 rppd w=2u l=0.5u b=0
cl_outp outp 0 20f
cl_outn outn 0 20f

.control
op
let icc = -1000*i(vcc)
let iload = -1000*i(vccl)
echo "icc_ma = $&icc"
echo "load_ma = $&iload"

ac dec 40 100meg 100g
let gdb = db(v(outp,outn))
meas ac gain_db find gdb at=100meg > /dev/null
let g3 = gain_db - 3
meas ac bw_hz when gdb=g3 fall=1 > /dev/null
let bw_ghz = bw_hz/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"

* measure the second prbs period, after the first has set the thermal state
foreach mv 100 200 600
  alter vamp dc = $mv/1000
  tran 0.5p 16.1n 0 1p
  let vd = v(outp) - v(outn)
  let t0 = 7.95e-9
  let t1 = 15.9e-9
  meas tran vdmax max vd from=$&t0 to=$&t1 > /dev/null
  meas tran vdmin min vd from=$&t0 to=$&t1 > /dev/null
  meas tran vhigh max v(outp) from=$&t0 to=$&t1 > /dev/null
  meas tran vlow min v(outp) from=$&t0 to=$&t1 > /dev/null
  meas tran vcm avg v(outp) from=$&t0 to=$&t1 > /dev/null

  * 20 to 80 % at the ends of the longest runs
  let lo = vdmin + 0.2*(vdmax - vdmin)
  let hi = vdmin + 0.8*(vdmax - vdmin)
  let tr = 0
  let tf = 0
  meas tran tr trig vd val=$&lo rise=1 from=8.3e-9 targ vd val=$&hi rise=1 from=8.3e-9 > /dev/null
  meas tran tf trig vd val=$&hi fall=1 from=7.95e-9 targ vd val=$&lo fall=1 from=7.95e-9 > /dev/null

  * source edges of one period
  let edges = 64
  let tsource = vector(edges + 1)
  let k = 0
  let tnext = t0
  let failed = 0
  while k < edges
    let ts = 0
    meas tran ts when v(pat)=0 cross=1 from=$&tnext > /dev/null
    if ts <= tnext
      let failed = failed + 1
    end
    let tsource[k] = ts
    let tnext = ts + 1e-12
    let k = k + 1
  end
  let tsource[edges] = t1
  if tr <= 0
    let failed = failed + 1
  end
  if tf <= 0
    let failed = failed + 1
  end

  * each output edge must follow its own source edge, with no extra crossing before the next,
  * and the output must have the source's sign half a unit interval later
  let delay = vector(edges)
  let opening = vector(edges)
  let k = 0
  while k < edges
    let ts = tsource[k]
    let tout = 0
    let tsecond = 0
    meas tran tout when vd=0 cross=1 from=$&ts > /dev/null
    meas tran tsecond when vd=0 cross=2 from=$&ts > /dev/null
    if tout <= ts
      let failed = failed + 1
    end
    if tsecond < tsource[k + 1]
      let failed = failed + 1
    end
    let tcentre = tout + 31.25e-12
    let vcentre = 0
    let pcentre = 0
    meas tran vcentre find vd at=$&tcentre > /dev/null
    meas tran pcentre find v(pat) at=$&tcentre > /dev/null
    if vcentre*pcentre <= 0
      let failed = failed + 1
    end
    let delay[k] = tout - ts
    let opening[k] = abs(vcentre)
    let k = k + 1
  end
  let ddj = vecmax(delay) - vecmin(delay)

  * device stress
  let vce = vector(6)
  let vce[0] = vecmax(v(xdut.midn) - v(xdut.e1))
  let vce[1] = vecmax(v(xdut.midp) - v(xdut.e1))
  let vce[2] = vecmax(v(xdut.e1) - v(xdut.t1))
  let vce[3] = vecmax(v(outn) - v(xdut.e2))
  let vce[4] = vecmax(v(outp) - v(xdut.e2))
  let vce[5] = vecmax(v(xdut.e2) - v(xdut.t2))
  let vbc = vector(6)
  let vbc[0] = vecmax(v(inp) - v(xdut.midn))
  let vbc[1] = vecmax(v(inn) - v(xdut.midp))
  let vbc[2] = vecmax(v(xdut.nbias) - v(xdut.e1))
  let vbc[3] = vecmax(v(xdut.midp) - v(outn))
  let vbc[4] = vecmax(v(xdut.midn) - v(outp))
  let vbc[5] = vecmax(v(xdut.nbias) - v(xdut.e2))

  let supply = vecmax(v(vcc))
  let swing = 1000*(vdmax - vdmin)
  let high = 1000*(supply - vhigh)
  let low = 1000*(supply - vlow)
  let cm = 1000*(supply - vcm)
  let rise = 1e12*tr
  let fall = 1e12*tf
  let delay_ps = 1e12*mean(delay)
  let ddj_ps = 1e12*ddj
  let ddj_ui = ddj/62.5e-12
  let eye = 2000*vecmin(opening)
  let vce_max = vecmax(vce)
  let vbc_max = vecmax(vbc)
  echo "swing_mvppd_$mv = $&swing"
  echo "high_below_vcc_mv_$mv = $&high"
  echo "low_below_vcc_mv_$mv = $&low"
  echo "cm_below_vcc_mv_$mv = $&cm"
  echo "eye_mv_$mv = $&eye"
  echo "rise_ps_$mv = $&rise"
  echo "fall_ps_$mv = $&fall"
  echo "delay_ps_$mv = $&delay_ps"
  echo "ddj_ps_$mv = $&ddj_ps"
  echo "ddj_ui_$mv = $&ddj_ui"
  echo "vce_max_v_$mv = $&vce_max"
  echo "vbc_max_v_$mv = $&vbc_max"
  echo "failed_measures_$mv = $&failed"
end
.endc
.end
