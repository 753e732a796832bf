main_trim: main-to-replica offset of the oscillator pair and the trim code that takes it out

.include blocks/idac.sp
.include blocks/dcc.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
rdd vdd 0 10k

* band and dac codes
.param band=0 dac=32 trim=32 ioff=0 offset=0
vb0 band0 0 {vcc*(band - 2*floor(band/2))}
vb1 band1 0 {vcc*(floor(band/2) - 2*floor(band/4))}
vd0 d0 0 {vcc*(dac - 2*floor(dac/2))}
vd1 d1 0 {vcc*(floor(dac/2) - 2*floor(dac/4))}
vd2 d2 0 {vcc*(floor(dac/4) - 2*floor(dac/8))}
vd3 d3 0 {vcc*(floor(dac/8) - 2*floor(dac/16))}
vd4 d4 0 {vcc*(floor(dac/16) - 2*floor(dac/32))}
vd5 d5 0 {vcc*(floor(dac/32) - 2*floor(dac/64))}

* trim code
vmt0 mtrim0 0 {vcc*(floor(trim/1) - 2*floor(trim/2))}
vmt1 mtrim1 0 {vcc*(floor(trim/2) - 2*floor(trim/4))}
vmt2 mtrim2 0 {vcc*(floor(trim/4) - 2*floor(trim/8))}
vmt3 mtrim3 0 {vcc*(floor(trim/8) - 2*floor(trim/16))}
vmt4 mtrim4 0 {vcc*(floor(trim/16) - 2*floor(trim/32))}
vmt5 mtrim5 0 {vcc*(floor(trim/32) - 2*floor(trim/64))}

* a main-to-replica offset made by the bench: current drawn from the main ring's steering node makes the
* main ring faster. offset is the target in percent; the control section sizes ioff to it
voffset offset 0 {offset}
roffset offset 0 1meg
ioffset isteer 0 {ioff}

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
* slow in bands 0 and 3, where gmin and source stepping both stopped. the trim sink's output skd sits at isteer
* while the sink is switched on below code 32 and near vcc above, and under mismatch the search's runs below 32
* found no operating point from the value above
.nodeset v(xdac.ra)=0.8981 v(xdac.re)=0.1027 v(xdac.pb)=0.99 v(xdac.rf)=0.1027 v(xdac.na)=1.032 v(xdac.pd)=1.373
+ v(isteer)=0.8436 v(xdac.sa0)=1.154 v(xdac.sa1)=1.186 v(xdac.sa2)=1.244 v(xdac.sa3)=1.32 v(xdac.sa4)=1.424
+ v(xdac.sa5)=1.587 v(xdac.st0)=1.07 v(xdac.st1)=1.096 v(xdac.st2)=1.127 v(xdac.st3)=1.167 v(xdac.st4)=1.218
+ v(xdac.pt)=1.373 v(xdac.sks)=1.321 v(xdac.nsk)=1.131 v(isteer_r)=0.8435 v(xdac.sr0)=1.154
+ v(xdac.sr1)=1.186 v(xdac.sr2)=1.244 v(xdac.sr3)=1.32 v(xdac.sr4)=1.424 v(xdac.sr5)=1.587 v(isteer_m)=0.8435
+ v(xdac.sm0)=1.154 v(xdac.sm1)=1.186 v(xdac.sm2)=1.244 v(xdac.sm3)=1.32 v(xdac.sm4)=1.424 v(xdac.sm5)=1.587
+ v(xdac.rep)=2.133 v(vload)=1.015 v(xdac.sref)=2.134 v(xdac.o1d)=1.477 v(xdac.at)=1.133 v(xdac.o1)=1.493
+ v(xdac.nsb)=0.7381 v(xdac.vz)=1.015 v(xdac.skd)={trim < 32 ? 0.84 : 1.516}

.option rshunt=1e9

.control
set target = 8e9
save clkp clkn rclkp rclkn offset

* band whose replica at dac 32 is nearest 8 ghz, as the sequencer's band search
set best_error = 1e3
foreach band 0 1 2 3
  alterparam band = $band
  reset
  tran 1p 3n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=9 td=0.8n
  let freq = 8/(rise_last - rise_first)
  let error = abs(ln(freq/$target))
  let wanted = v(offset)[0]
  set wanted = $&wanted
  if error lt $best_error
    set best_error = $&error
    set band_code = $band
    set freq = $&freq
  end
  destroy all
end
echo "code_band = $band_code"

* dac nearest 8 ghz on the replica: a guess from a typical step of 0.35 % a code, then one code at a time
* until the replica crosses 8 ghz. the main ring is measured in the same runs at trim code 32
let guess = floor(32 + ln($freq/$target)/0.0035 + 0.5)
let guess = guess*(guess gt 0)
let guess = guess - (guess - 63)*(guess gt 63)
set dac = $&guess
alterparam band = $band_code
alterparam dac = $dac
reset
tran 1p 3n 0 1p
meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
meas tran rise_last when v(rclkp)=v(rclkn) rise=9 td=0.8n
meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
let freq = 8/(rise_last - rise_first)
let main = 8/(main_last - main_first)
set freq = $&freq
set main = $&main
destroy all
let way = 2*($freq gt $target) - 1
set way = $&way
let next = $dac + $way
set next = $&next
set steps = 0
while $steps lt 12
  if $next lt 0 or $next gt 63
    break
  end
  alterparam dac = $next
  reset
  tran 1p 3n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=9 td=0.8n
  meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
  meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
  let trial = 8/(rise_last - rise_first)
  let trial_main = 8/(main_last - main_first)
  set trial = $&trial
  set trial_main = $&trial_main
  destroy all
  let crossed = ($trial gt $target) ne ($freq gt $target)
  if crossed
    let nearer = abs(ln($trial/$target)) lt abs(ln($freq/$target))
    if nearer
      set dac = $next
      set freq = $trial
      set main = $trial_main
    end
    break
  end
  set dac = $next
  set freq = $trial
  set main = $trial_main
  let next = $dac + $way
  set next = $&next
  let steps = $steps + 1
  set steps = $&steps
end
alterparam dac = $dac
echo "code_dac = $dac"
let replica_error = 100*($freq/$target - 1)
echo "replica_error_pct = $&replica_error"

* a fixed offset case: 1 ua drawn from the steering node gives the offset's slope, and the current is then
* scaled to the wanted offset
let own = 100*($main/$freq - 1)
echo "own_offset_pct = $&own"
set own = $&own
set offset = $own
if $wanted ne 0
  let probe = 1e-6*(2*($wanted gt 0) - 1)
  alterparam ioff = $&probe
  reset
  tran 1p 3n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=9 td=0.8n
  meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
  meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
  let moved = 100*((rise_last - rise_first)/(main_last - main_first) - 1)
  set moved = $&moved
  destroy all
  let drawn = $&probe*($wanted - $own)/($moved - $own)
  set drawn = $&drawn
  alterparam ioff = $drawn
  reset
  tran 1p 3n 0 1p
  meas tran rise_first when v(rclkp)=v(rclkn) rise=1 td=0.8n
  meas tran rise_last when v(rclkp)=v(rclkn) rise=9 td=0.8n
  meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
  meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
  let freq = 8/(rise_last - rise_first)
  let main = 8/(main_last - main_first)
  set freq = $&freq
  set main = $&main
  destroy all
  let made = 100*($main/$freq - 1)
  set offset = $&made
  let drawn_ua = 1e6*$drawn
  echo "bench_current_ua = $&drawn_ua"
end
echo "offset_pct = $offset"

* trim code that puts the main ring nearest 8 ghz, as the logic's count picks it: a guess from a trim step
* of 0.06 % a code, then one code at a time until the main ring crosses 8 ghz; a higher code makes it slower
let guess = floor(32 + 100*ln($main/$target)/0.06 + 0.5)
let guess = guess*(guess gt 0)
let guess = guess - (guess - 63)*(guess gt 63)
set code = $&guess
set code_main = $main
if $code ne 32
  alterparam trim = $code
  reset
  tran 1p 3n 0 1p
  meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
  meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
  let main = 8/(main_last - main_first)
  set code_main = $&main
  destroy all
end
let way = 2*($code_main gt $target) - 1
set way = $&way
let next = $code + $way
set next = $&next
set steps = 0
while $steps lt 12
  if $next lt 0 or $next gt 63
    break
  end
  alterparam trim = $next
  reset
  tran 1p 3n 0 1p
  meas tran main_first when v(clkp)=v(clkn) rise=1 td=0.8n
  meas tran main_last when v(clkp)=v(clkn) rise=9 td=0.8n
  let trial = 8/(main_last - main_first)
  set trial = $&trial
  destroy all
  let crossed = ($trial gt $target) ne ($code_main gt $target)
  if crossed
    let nearer = abs(ln($trial/$target)) lt abs(ln($code_main/$target))
    if nearer
      set code = $next
      set code_main = $trial
    end
    break
  end
  set code = $next
  set code_main = $trial
  let next = $code + $way
  set next = $&next
  let steps = $steps + 1
  set steps = $&steps
end
echo "trim_code = $code"
let main_error = 100*($code_main/$target - 1)
echo "main_error_pct = $&main_error"

* cpu for the post script
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
