gvco_tune: oscillator pair with idac and a dcc on each ring, band ends, dac nearest 8 ghz and main trim

.include blocks/idac.sp
.include blocks/dcc.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rdd vdd 0 10k

* band and dac codes
.param band=0 dac=32
vb0 band0 0 {vcc*(band - 2*floor(band/2))}
vb1 band1 0 {vcc*(floor(band/2) - 2*floor(band/4))}
vd0 d0 0 {vcc*(dac - 2*floor(dac/2))}
vd1 d1 0 {vcc*(floor(dac/2) - 2*floor(dac/4))}
vd2 d2 0 {vcc*(floor(dac/4) - 2*floor(dac/8))}
vd3 d3 0 {vcc*(floor(dac/8) - 2*floor(dac/16))}
vd4 d4 0 {vcc*(floor(dac/16) - 2*floor(dac/32))}
vd5 d5 0 {vcc*(floor(dac/32) - 2*floor(dac/64))}

* trim codes, written by python3 -m benches.gvco_tune_codes: code 32 up to 3 ns, then 0 for 8.5 ns and each
* code after it for 7 ns. the band and dac runs stop at 2.5 ns, so they see code 32 alone
vmt0 mtrim0 0 pwl(0 0 3n 0 3.02n 0 11.5n 0 11.52n {vcc} 18.5n {vcc} 18.52n {vcc} 25.5n {vcc} 25.52n 0 32.5n 0
+ 32.52n {vcc} 39.5n {vcc} 39.52n 0 46.5n 0 46.52n {vcc} 53.5n {vcc} 53.52n 0 60.5n 0 60.52n {vcc} 67.5n {vcc}
+ 67.52n 0 74.5n 0 74.52n {vcc} 81.5n {vcc} 81.52n 0 88.5n 0 88.52n {vcc} 95.5n {vcc} 95.52n 0 102.5n 0
+ 102.52n {vcc} 109.5n {vcc} 109.52n 0 116.5n 0 116.52n 0 123.5n 0 123.52n {vcc})
vmt1 mtrim1 0 pwl(0 0 3n 0 3.02n 0 11.5n 0 11.52n 0 18.5n 0 18.52n {vcc} 25.5n {vcc} 25.52n 0 32.5n 0 32.52n
+ {vcc} 39.5n {vcc} 39.52n 0 46.5n 0 46.52n {vcc} 53.5n {vcc} 53.52n 0 60.5n 0 60.52n {vcc} 67.5n {vcc} 67.52n
+ 0 74.5n 0 74.52n {vcc} 81.5n {vcc} 81.52n 0 88.5n 0 88.52n {vcc} 95.5n {vcc} 95.52n 0 102.5n 0 102.52n {vcc}
+ 109.5n {vcc} 109.52n 0 116.5n 0 116.52n {vcc} 123.5n {vcc} 123.52n {vcc})
vmt2 mtrim2 0 pwl(0 0 3n 0 3.02n 0 11.5n 0 11.52n 0 18.5n 0 18.52n {vcc} 25.5n {vcc} 25.52n 0 32.5n 0 32.52n
+ {vcc} 39.5n {vcc} 39.52n 0 46.5n 0 46.52n {vcc} 53.5n {vcc} 53.52n 0 60.5n 0 60.52n {vcc} 67.5n {vcc} 67.52n
+ 0 74.5n 0 74.52n {vcc} 81.5n {vcc} 81.52n 0 88.5n 0 88.52n {vcc} 95.5n {vcc} 95.52n 0 102.5n 0 102.52n {vcc}
+ 109.5n {vcc} 109.52n 0 116.5n 0 116.52n {vcc} 123.5n {vcc} 123.52n {vcc})
vmt3 mtrim3 0 pwl(0 0 3n 0 3.02n 0 11.5n 0 11.52n 0 18.5n 0 18.52n 0 25.5n 0 25.52n {vcc} 32.5n {vcc} 32.52n
+ {vcc} 39.5n {vcc} 39.52n 0 46.5n 0 46.52n 0 53.5n 0 53.52n {vcc} 60.5n {vcc} 60.52n {vcc} 67.5n {vcc} 67.52n
+ 0 74.5n 0 74.52n 0 81.5n 0 81.52n {vcc} 88.5n {vcc} 88.52n {vcc} 95.5n {vcc} 95.52n 0 102.5n 0 102.52n 0
+ 109.5n 0 109.52n {vcc} 116.5n {vcc} 116.52n {vcc} 123.5n {vcc} 123.52n {vcc})
vmt4 mtrim4 0 pwl(0 0 3n 0 3.02n 0 11.5n 0 11.52n 0 18.5n 0 18.52n 0 25.5n 0 25.52n 0 32.5n 0 32.52n 0 39.5n 0
+ 39.52n {vcc} 46.5n {vcc} 46.52n {vcc} 53.5n {vcc} 53.52n {vcc} 60.5n {vcc} 60.52n {vcc} 67.5n {vcc} 67.52n 0
+ 74.5n 0 74.52n 0 81.5n 0 81.52n 0 88.5n 0 88.52n 0 95.5n 0 95.52n {vcc} 102.5n {vcc} 102.52n {vcc} 109.5n
+ {vcc} 109.52n {vcc} 116.5n {vcc} 116.52n {vcc} 123.5n {vcc} 123.52n {vcc})
vmt5 mtrim5 0 pwl(0 {vcc} 3n {vcc} 3.02n 0 11.5n 0 11.52n 0 18.5n 0 18.52n 0 25.5n 0 25.52n 0 32.5n 0 32.52n 0
+ 39.5n 0 39.52n 0 46.5n 0 46.52n 0 53.5n 0 53.52n 0 60.5n 0 60.52n 0 67.5n 0 67.52n {vcc} 74.5n {vcc} 74.52n
+ {vcc} 81.5n {vcc} 81.52n {vcc} 88.5n {vcc} 88.52n {vcc} 95.5n {vcc} 95.52n {vcc} 102.5n {vcc} 102.52n {vcc}
+ 109.5n {vcc} 109.52n {vcc} 116.5n {vcc} 116.52n {vcc} 123.5n {vcc} 123.52n {vcc})

* input idle, so the main ring runs in its select-low loop as when the trim is set
vdatp datp 0 {vcc-0.32}
vdatn datn 0 {vcc-0.02}

xdac d0 d1 d2 d3 d4 d5 band0 band1 mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 vload isteer isteer_r isteer_m vcc 0 idac
* match_delay's steering input
xmis isteer_m isteer_m 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xosc datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc 0 gvco_pair
xdcc clkp clkn ckp ckn 0 0 0 vcc vcc 0 dcc
xdccr rclkp rclkn rckp rckn 0 0 0 vcc vcc 0 dcc
cw_ckp ckp 0 10f
cw_ckn ckn 0 10f
cw_rckp rckp 0 10f
cw_rckn rckn 0 10f

* each ring starts from a short push on one node
ikick xosc.c1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)
ikickr xosc.rc1p 0 pulse(0 0.3m 20p 10p 10p 30p 1)

* idac's nets start from their values at typical, band 1, dac 33. from zero the operating point failed at
* slow in bands 0 and 3, where gmin and source stepping both stopped
.nodeset v(xdac.ra)=0.8981 v(xdac.re)=0.1027 v(xdac.pb)=0.99 v(xdac.rf)=0.1027 v(xdac.na)=1.032 v(xdac.pd)=1.373
+ v(isteer)=0.8436 v(xdac.sa0)=1.154 v(xdac.sa1)=1.186 v(xdac.sa2)=1.244 v(xdac.sa3)=1.32 v(xdac.sa4)=1.424
+ v(xdac.sa5)=1.587 v(xdac.st0)=1.07 v(xdac.st1)=1.096 v(xdac.st2)=1.127 v(xdac.st3)=1.167 v(xdac.st4)=1.218
+ v(xdac.pt)=1.373 v(xdac.sks)=1.321 v(xdac.nsk)=1.131 v(isteer_r)=0.8435 v(xdac.sr0)=1.154
+ v(xdac.sr1)=1.186 v(xdac.sr2)=1.244 v(xdac.sr3)=1.32 v(xdac.sr4)=1.424 v(xdac.sr5)=1.587 v(isteer_m)=0.8435
+ v(xdac.sm0)=1.154 v(xdac.sm1)=1.186 v(xdac.sm2)=1.244 v(xdac.sm3)=1.32 v(xdac.sm4)=1.424 v(xdac.sm5)=1.587
+ v(xdac.rep)=2.133 v(vload)=1.015 v(xdac.sref)=2.134 v(xdac.o1d)=1.477 v(xdac.at)=1.133 v(xdac.o1)=1.493
+ v(xdac.nsb)=0.7381 v(xdac.vz)=1.015 v(xdac.skd)=1.516

.option rshunt=1e9

.control
set target = 8e9
save clkp clkn rclkp rclkn

* replica at dac 0 and 63 of each band, one short run each at a 1 ps step
set best_margin = -1e3
set best_band = 0
foreach band 0 1 2 3
  alterparam band = $band
  alterparam dac = 0
  reset
  tran 1p 2.5n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=7 td=0.8n
  let high = 6/(rise_last - rise_first)
  set high = $&high
  destroy all
  alterparam dac = 63
  reset
  tran 1p 2.5n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=7 td=0.8n
  let low = 6/(rise_last - rise_first)
  set low = $&low
  destroy all
  let above = 100*($high/$target - 1)
  let below = 100*(1 - $low/$target)
  let margin = above*(above lt below) + below*(above ge below)
  let high_ghz = $high/1e9
  let low_ghz = $low/1e9
  echo "replica_band{$band}_dac0_ghz = $&high_ghz"
  echo "replica_band{$band}_dac63_ghz = $&low_ghz"
  if margin gt $best_margin
    set best_margin = $&margin
    set best_band = $band
    set best_high = $high
    set best_low = $low
  end
end
echo "cover_margin_pct = $best_margin"
echo "code_band = $best_band"

* dac nearest 8 ghz in that band, from its ends by a log-linear guess, then one code at a time until the
* replica crosses 8 ghz; a higher dac makes the ring slower
let guess = floor(63*ln($best_high/$target)/ln($best_high/$best_low) + 0.5)
let guess = guess*(guess gt 0)
let guess = guess - (guess - 63)*(guess gt 63)
set dac = $&guess
alterparam band = $best_band
alterparam dac = $dac
reset
tran 1p 2.5n 0 1p
meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
meas tran rise_last when v(rclkp)=v(rclkn) rise=7 td=0.8n
let freq = 6/(rise_last - rise_first)
set freq = $&freq
destroy all
let way = 2*($freq gt $target) - 1
set way = $&way
let next = $dac + $way
set next = $&next
set steps = 0
while $steps lt 8
  if $next lt 0 or $next gt 63
    break
  end
  alterparam dac = $next
  reset
  tran 1p 2.5n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=7 td=0.8n
  let trial = 6/(rise_last - rise_first)
  set trial = $&trial
  destroy all
  let crossed = ($trial gt $target) ne ($freq gt $target)
  if crossed
    let nearer = abs(ln($trial/$target)) lt abs(ln($freq/$target))
    if nearer
      set dac = $next
      set freq = $trial
    end
    break
  end
  set dac = $next
  set freq = $trial
  let next = $dac + $way
  set next = $&next
  let steps = $steps + 1
  set steps = $&steps
end
echo "code_dac = $dac"
let freq_ghz = $freq/1e9
echo "replica_ghz = $&freq_ghz"

* trim codes stepped in one run. the step of a binary trim departs most from its mean where most bits change
* at once, because each switched group adds its own current error, and the ring's frequency bends smoothly
* with steering current, so its slope is steepest at an end code. the carries into bits 3, 4 and 5 and the two
* end steps therefore bound the largest step. each code is measured over 8 periods in the last 1.5 ns of its
* dwell, as the main ring against the replica, so that drift common to both rings drops out. a 2.5 ps step
* changed the steps by under 0.001 % against 1 ps at typical, and 5 ps changed them by 0.004 % at slow
alterparam dac = $dac
reset
tran 2.5p 130.5n 0 2.5p
let ratio = vector(18)
let k = 0
foreach window 1e-08 1.7e-08 2.4e-08 3.1e-08 3.8e-08 4.5e-08 5.2e-08 5.9e-08 6.6e-08 7.3e-08 8e-08 8.7e-08 9.4e-08 1.01e-07 1.08e-07 1.15e-07 1.22e-07 1.29e-07
  meas tran main_start when v(clkp)=v(clkn) rise=1 td=$window
  meas tran main_stop when v(clkp)=v(clkn) rise=9 td=$window
  meas tran replica_start when v(rclkp)=v(rclkn) rise=1 td=$window
  meas tran replica_stop when v(rclkp)=v(rclkn) rise=9 td=$window
  let dwell_end = $window + 1.5e-9
  if main_stop gt dwell_end or replica_stop gt dwell_end
    echo "gvco_tune: 8 periods do not fit in the window at $window"
    quit 1
  end
  let ratio[k] = (replica_stop - replica_start)/(main_stop - main_start)
  let k = k + 1
end
compose codes values 0 1 7 8 15 16 23 24 31 32 39 40 47 48 55 56 62 63
let up = 100*(ratio[0]/ratio[9] - 1)
let down = 100*(1 - ratio[17]/ratio[9])
let reach = up*(up lt down) + down*(up ge down)
let offset = 100*(ratio[9] - 1)
echo "main_offset_pct = $&offset"
echo "trim_up_pct = $&up"
echo "trim_down_pct = $&down"
echo "trim_reach_pct = $&reach"
let worst = 0
let k = 0
while k lt 18
  let move = 100*abs(ratio[k+1]/ratio[k] - 1)
  let code_low = codes[k]
  let code_high = codes[k+1]
  set low_code = $&code_low
  set high_code = $&code_high
  echo "trim_step_{$low_code}_{$high_code}_pct = $&move"
  let worst = worst*(worst ge move) + move*(worst lt move)
  let k = k + 2
end
echo "trim_step_pct = $&worst"

* cpu for the post script
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
