ctle_tf: ctle gain from pad to output at every code

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

vsp sp vtt dc 0 ac 0.5
vsn sn vtt dc 0 ac -0.5
rsp sp padp 50
rsn sn padn 50
xterm padp padn vtt vcc 0 rx_term

vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
xshift0 bit0 code0 vdd vcc 0 lvlshift
xshift1 bit1 code1 vdd vcc 0 lvlshift
xshift2 bit2 code2 vdd vcc 0 lvlshift
xctle padp padn outp outn code0 code1 code2 vcc 0 ctle
xlim outp outn limp limn vcc 0 limamp

.control
op
set vddv = "$&v(vdd)"

foreach code 0 1 2 3 4 5 6 7
  let bit = $code % 2
  alter vbit0 dc = bit * $vddv
  let bit = floor($code / 2) % 2
  alter vbit1 dc = bit * $vddv
  let bit = floor($code / 4)
  alter vbit2 dc = bit * $vddv

  * code pins at the rails
  op
  let railed = 0
  foreach pin 0 1 2
    let bit = floor($code / 2 ^ $pin) % 2
    let level = v(code{$pin})
    let railed = railed + (abs(level - bit * v(vcc)) lt 0.1 * v(vcc))
  end
  if railed lt 3
    echo "error: a code pin is not at its rail at code $code"
    quit 1
  end

  ac dec 40 100k 40g

  let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
  meas ac dc find gain at=1meg
  echo "tf_c{$code}_dc_db = $&dc"
  foreach freq 1 2 4 6 8 12 16
    meas ac point find gain at={$freq}g
    echo "tf_c{$code}_{$freq}g_db = $&point"
  end

  * source to pad, the termination and pad pole that the channel model must add
  if $code = 0
    let pad = db((v(padp) - v(padn)) / (v(sp) - v(sn)))
    meas ac paddc find pad at=1meg
    meas ac pad8 find pad at=8g
    let padloss = paddc - pad8
    echo "pad_loss_8g_db = $&padloss"
  end
end
.endc
.end
