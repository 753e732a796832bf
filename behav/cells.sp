.subckt bmux in1p in1n in2p in2n selp seln outp outn vcc
+ params: tau=20p vlin=0.15 vsel=0.052 latch=0 vlatch=0.1 swing=0.3 drop=0.02

* steering and input pairs
bsel s 0 v = 0.5*(1+tanh(v(selp,seln)/{vsel}))
bmux m 0 v = v(s)*tanh(v(in2p,in2n)/{vlin}) + (1-v(s))*tanh(v(in1p,in1n)/{vlin})
* numparam pastes {1-latch} in unbracketed, so the difference is bracketed outside the braces
bf f 0 v = (1-{latch})*v(m) + {latch}*tanh(v(outp,outn)/{vlatch})

* loads, one pole a side
bp outp 0 i = {drop/1k} + {swing/1k}*0.5*(1-v(f))
bn outn 0 i = {drop/1k} + {swing/1k}*0.5*(1+v(f))
rp vcc outp 1k
rn vcc outn 1k
cp vcc outp {tau/1k}
cn vcc outn {tau/1k}
.ends bmux
