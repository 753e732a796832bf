ctle_ac: rx_term and ctle into the limamp at codes 0 and 7

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* code 0
* the sources are referenced to vtt so that the pads carry no dc current, like an ac-coupled driver
vsp0 sp0 vtt0 dc 0 ac 0.5 pwl(0 0 100p 0 125p 0.4 600p 0.4 625p -0.4 1100p -0.4 1125p 0.4 1600p 0.4 1625p -0.4 2100p -0.4 2125p 0.4)
vsn0 sn0 vtt0 dc 0 ac -0.5 pwl(0 0 100p 0 125p -0.4 600p -0.4 625p 0.4 1100p 0.4 1125p -0.4 1600p -0.4 1625p 0.4 2100p 0.4 2125p -0.4)
rsp0 sp0 padp0 50
rsn0 sn0 padn0 50
vsupply0 vcc vcc0 0
xterm0 padp0 padn0 vtt0 vcc 0 rx_term
xshift00 0 code00 vdd vcc 0 lvlshift
xshift01 0 code01 vdd vcc 0 lvlshift
xshift02 0 code02 vdd vcc 0 lvlshift
xctle0 padp0 padn0 outp0 outn0 code00 code01 code02 vcc0 0 ctle
xlim0 outp0 outn0 limp0 limn0 vcc 0 limamp

* code 7
vsp7 sp7 vtt7 dc 0 ac 0.5 pwl(0 0 100p 0 125p 0.4 600p 0.4 625p -0.4 1100p -0.4 1125p 0.4 1600p 0.4 1625p -0.4 2100p -0.4 2125p 0.4)
vsn7 sn7 vtt7 dc 0 ac -0.5 pwl(0 0 100p 0 125p -0.4 600p -0.4 625p 0.4 1100p 0.4 1125p -0.4 1600p -0.4 1625p 0.4 2100p 0.4 2125p -0.4)
rsp7 sp7 padp7 50
rsn7 sn7 padn7 50
xterm7 padp7 padn7 vtt7 vcc 0 rx_term
xshift70 vdd code70 vdd vcc 0 lvlshift
xshift71 vdd code71 vdd vcc 0 lvlshift
xshift72 vdd code72 vdd vcc 0 lvlshift
xctle7 padp7 padn7 outp7 outn7 code70 code71 code72 vcc 0 ctle
xlim7 outp7 outn7 limp7 limn7 vcc 0 limamp

.control
op

* code pins at the rails
let railed = 0
foreach pin code00 code01 code02
  let railed = railed + (v($pin) lt 0.1 * v(vcc))
end
foreach pin code70 code71 code72
  let railed = railed + (v($pin) gt 0.9 * v(vcc))
end
if railed lt 6
  echo "error: a code pin is not at a rail, so the level shifters are not working"
  quit 1
end
let supply = 1000 * i(vsupply0)
set supplyma = "$&supply"

* gain from pad to output
ac dec 20 100k 40g
let gain0 = db((v(outp0) - v(outn0)) / (v(padp0) - v(padn0)))
let gain7 = db((v(outp7) - v(outn7)) / (v(padp7) - v(padn7)))
meas ac dc0 find gain0 at=1meg
meas ac hf0 find gain0 at=8g
meas ac dc7 find gain7 at=1meg
meas ac hf7 find gain7 at=8g
let boost_low = hf0 - dc0
let boost_high = hf7 - dc7
set dcgain = "$&dc0"
set boostlow = "$&boost_low"
set boosthigh = "$&boost_high"

* 800 mvppd square at the pads
tran 0.5p 2.6n 0 1p
let outdiff = v(outp0) - v(outn0)
let paddiff = v(padp0) - v(padn0)
meas tran outmax max outdiff from=1.1n to=2.1n
meas tran outmin min outdiff from=1.1n to=2.1n
meas tran padmax max paddiff from=1.1n to=2.1n
meas tran padmin min paddiff from=1.1n to=2.1n
meas tran outhigh find outdiff at=1.5n
let compression = db((outmax - outmin) / (padmax - padmin)) - $dcgain
set compressiondb = "$&compression"

* device stress over both copies
let vcemax = 0
let vbcmax = -10
foreach copy 0 7
  let vce = vecmax(v(outn{$copy}) - v(xctle{$copy}.ep))
  let vcemax = 0.5 * (vcemax + vce + abs(vcemax - vce))
  let vce = vecmax(v(outp{$copy}) - v(xctle{$copy}.en))
  let vcemax = 0.5 * (vcemax + vce + abs(vcemax - vce))
  let vce = vecmax(v(xctle{$copy}.ep) - v(xctle{$copy}.e3))
  let vcemax = 0.5 * (vcemax + vce + abs(vcemax - vce))
  let vce = vecmax(v(xctle{$copy}.en) - v(xctle{$copy}.e4))
  let vcemax = 0.5 * (vcemax + vce + abs(vcemax - vce))
  let vce = vecmax(v(xctle{$copy}.vbias) - v(xctle{$copy}.eref))
  let vcemax = 0.5 * (vcemax + vce + abs(vcemax - vce))
  let vbc = vecmax(v(padp{$copy}) - v(outn{$copy}))
  let vbcmax = 0.5 * (vbcmax + vbc + abs(vbcmax - vbc))
  let vbc = vecmax(v(padn{$copy}) - v(outp{$copy}))
  let vbcmax = 0.5 * (vbcmax + vbc + abs(vbcmax - vbc))
  let vbc = vecmax(v(xctle{$copy}.vbias) - v(xctle{$copy}.ep))
  let vbcmax = 0.5 * (vbcmax + vbc + abs(vbcmax - vbc))
  let vbc = vecmax(v(xctle{$copy}.vbias) - v(xctle{$copy}.en))
  let vbcmax = 0.5 * (vbcmax + vbc + abs(vbcmax - vbc))
end

* padp high must give outp high
if outhigh lt 0
  echo "error: ctle output is inverted"
  quit 1
end
if vcemax lt 0.1
  echo "error: no hbt voltage was read"
  quit 1
end

echo "dc_gain_db = $dcgain"
echo "boost_low_db = $boostlow"
echo "boost_high_db = $boosthigh"
echo "compression_db = $compressiondb"
echo "supply_ma = $supplyma"
echo "vce_max_v = $&vcemax"
echo "vbc_max_v = $&vbcmax"
* rx_term and ctle contain no sg13_lv device
echo "lv_max_v = 0"

* cpu for the post script
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
