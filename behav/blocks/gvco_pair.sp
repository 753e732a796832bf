.subckt gvco_pair_mux in1p in1n in2p in2n selp seln outp outn vcc vss params: tau=14.79p r=1k cload=0 swing=0.3

* steering and input pairs
bsel s vss v = 0.5*(1+tanh(v(selp,seln)/0.052))
bmux m vss v = v(s)*tanh(v(in2p,in2n)/0.15) + (1-v(s))*tanh(v(in1p,in1n)/0.15)
bf f vss v = 0.8*v(m) + 0.2*tanh(v(outp,outn)/0.1)

* loads, one pole a side
bp outp vss i = {0.02/r} + {swing/r}*0.5*(1-v(f))
bn outn vss i = {0.02/r} + {swing/r}*0.5*(1+v(f))
rp vcc outp {r}
rn vcc outn {r}
cp vcc outp {tau/r - cload}
cn vcc outn {tau/r - cload}
.ends gvco_pair_mux

.subckt gvco_pair_ring selp seln outp outn vcc vss params: tau=14.79p
xc1 c4p c4n c4n c4p selp seln c1p c1n vcc vss gvco_pair_mux tau={tau}
xc2 c1n c1p c1p c1n selp seln c2p c2n vcc vss gvco_pair_mux tau={tau}
xc3 c2p c2n c2p c2n hp hn c3p c3n vcc vss gvco_pair_mux tau={tau}
xc4 c3p c3n c3p c3n hp hn c4p c4n vcc vss gvco_pair_mux tau={tau}
* co drives the dcc, so it has half the load resistance and leaves 10 fF a side of its pole to that input
* its full swing is 0.32 V because the ring cells reach only about 80 % of theirs at 8 GHz
* co buffers c3, one cell after c2, as the transistor pair does
xco c3p c3n c3p c3n hp hn outp outn vcc vss gvco_pair_mux tau={tau} r=500 cload=10f swing=0.32
bhp hp vss v = v(vcc)-0.02
bhn hn vss v = v(vcc)-0.32

* the operating point is balanced, so c1 is held off balance for the first 20 ps to start the ring
bkick vss c1p i = time < 20p ? 0.2m : 0
.ends gvco_pair_ring

.subckt gvco_pair datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc vss params: ferr=0

* main and replica
xmain datp datn clkp clkn vcc vss gvco_pair_ring tau={14.79p/(1+ferr)}
xreplica hp hn rclkp rclkn vcc vss gvco_pair_ring tau={14.79p/(1+ferr)}
bhp hp vss v = v(vcc)-0.02
bhn hn vss v = v(vcc)-0.32

* select pairs of c1 and c2
cdp datp vss 10f
cdn datn vss 10f

* controls are ignored, terminated so that no node floats
rload vload vss 1g
rsteer isteer vss 2k
rsteer_r isteer_r vss 2k
rband0 band0 vss 1g
rband1 band1 vss 1g
.ends gvco_pair
