dcc trim sweep at 8 ghz

vcc vcc 0 {vcc}
vccl vccl 0 {vcc}
vdd vdd 0 {vdd}
rdd vdd 0 10k

* 8 ghz clock, 15 ps edges, behind a cml source impedance
vckp srcp 0 pulse({vcc-0.32} {vcc-0.02} 20p 15p 15p PWIDTH 125p)
vckn srcn 0 pulse({vcc-0.02} {vcc-0.32} 20p 15p 15p PWIDTH 125p)
rsrcp srcp inp 100
rsrcn srcn inn 100
cw_inp inp 0 5f
cw_inn inn 0 5f

vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0

xdut inp inn outp outn trim0 trim1 trim2 trim3 vcc 0 dcc

* clkbuf input pair, about 6 ma
xla ca outp ea 0 npn13G2 Nx=4
xlb cb outn ea 0 npn13G2 Nx=4
xrt ea 0 0 rppd w=4u l=3.4u b=0
xra vccl ca 0 rppd w=4u l=0.5u b=0
xrb vccl cb 0 rppd w=4u l=0.5u b=0
cw_load_p outp 0 10f
cw_load_n outn 0 10f

.control
let supply = 0
op
let icc = -1000*i(vcc)
let iload = -1000*i(vccl)
echo "icc_ma = $&icc"
echo "load_ma = $&iload"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let b3 = floor(code/8)
  let b2 = floor((code - 8*b3)/4)
  let b1 = floor((code - 8*b3 - 4*b2)/2)
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  let v0 = b0*vecmax(v(vcc))
  let v1 = b1*vecmax(v(vcc))
  let v2 = b2*vecmax(v(vcc))
  let v3 = b3*vecmax(v(vcc))
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  tran 0.25p 2.7n 0 0.5p
  let vd = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let t0 = 1.1e-9
  let periods = 12
  let high = 0
  let highin = 0
  let failed = 0
  let k = 1
  while k <= periods
    let tr = 0
    let tf = 0
    meas tran tr when vd=0 rise=$&k from=$&t0 > /dev/null
    meas tran tf when vd=0 fall=1 from=$&tr > /dev/null
    if tf <= tr
      let failed = failed + 1
    end
    let high = high + tf - tr
    if k = 1
      let tfirst = tr
    end
    let tri = 0
    let tfi = 0
    meas tran tri when vi=0 rise=$&k from=$&t0 > /dev/null
    meas tran tfi when vi=0 fall=1 from=$&tri > /dev/null
    let highin = highin + tfi - tri
    let k = k + 1
  end
  let period = (tr - tfirst)/(periods - 1)
  let duty = 100*high/(periods*period)
  let dutyin = 100*highin/(periods*period)
  let per = 1e12*period
  echo "duty_pct_code$c = $&duty"
  echo "input_duty_pct_code$c = $&dutyin"
  echo "period_ps_code$c = $&per"
  echo "failed_measures_code$c = $&failed"
  * device stress at both ends and the middle of the trim
  if $c = 0 | $c = 8 | $c = 15
    let vce = vector(8)
    let vce[0] = vecmax(v(xdut.mn) - v(xdut.e1))
    let vce[1] = vecmax(v(xdut.mp) - v(xdut.e1))
    let vce[2] = vecmax(v(xdut.e1) - v(xdut.t1))
    let vce[3] = vecmax(v(outn) - v(xdut.e2))
    let vce[4] = vecmax(v(outp) - v(xdut.e2))
    let vce[5] = vecmax(v(xdut.e2) - v(xdut.t2))
    let vce[6] = vecmax(v(xdut.c3) - v(xdut.tr3))
    let vce[7] = vecmax(v(xdut.c0) - v(xdut.tr0))
    let vbc = vector(8)
    let vbc[0] = vecmax(v(inp) - v(xdut.mn))
    let vbc[1] = vecmax(v(inn) - v(xdut.mp))
    let vbc[2] = vecmax(v(xdut.nbias) - v(xdut.e1))
    let vbc[3] = vecmax(v(xdut.mp) - v(outn))
    let vbc[4] = vecmax(v(xdut.mn) - v(outp))
    let vbc[5] = vecmax(v(xdut.nbias) - v(xdut.e2))
    let vbc[6] = vecmax(v(xdut.nbias) - v(xdut.c3))
    let vbc[7] = vecmax(v(xdut.nbias) - v(xdut.c0))
    let vce_max = vecmax(vce)
    let vbc_max = vecmax(vbc)
    echo "vce_max_v_code$c = $&vce_max"
    echo "vbc_max_v_code$c = $&vbc_max"
  end

  if $c = 8
    meas tran vdmax max vd from=$&t0 to=2.6e-9 > /dev/null
    meas tran vdmin min vd from=$&t0 to=2.6e-9 > /dev/null
    meas tran vhigh max v(outp) from=$&t0 to=2.6e-9 > /dev/null
    meas tran vlow min v(outp) from=$&t0 to=2.6e-9 > /dev/null
    let lo = vdmin + 0.2*(vdmax - vdmin)
    let hi = vdmin + 0.8*(vdmax - vdmin)
    meas tran tlr when vd=$&lo rise=1 from=$&t0 > /dev/null
    meas tran thr when vd=$&hi rise=1 from=$&tlr > /dev/null
    meas tran thf when vd=$&hi fall=1 from=$&t0 > /dev/null
    meas tran tlf when vd=$&lo fall=1 from=$&thf > /dev/null
    let trise = thr - tlr
    let tfall = tlf - thf
    let sup = vecmax(v(vcc))
    let swing = 1000*(vdmax - vdmin)
    let hmv = 1000*(sup - vhigh)
    let lmv = 1000*(sup - vlow)
    let rps = 1e12*trise
    let fps = 1e12*tfall
    echo "swing_mvppd = $&swing"
    echo "high_below_vcc_mv = $&hmv"
    echo "low_below_vcc_mv = $&lmv"
    echo "rise_ps = $&rps"
    echo "fall_ps = $&fps"
  end
end
.endc
.end
