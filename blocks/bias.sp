.subckt bias iref vbias vcc vss

* vbe over rppd core, 100 ua
xq1 a vbias vss vss npn13G2 Nx=1
xq2 p a vbias vss npn13G2 Nx=1
xr1 vbias vss vss rppd w=0.5u l=15.5u b=0

* pmos mirror, long channel for output resistance
xm1 p p vcc vcc sg13_hv_pmos w=4u l=1u
xm2 a p vcc vcc sg13_hv_pmos w=4u l=1u
xm3 iref p vcc vcc sg13_hv_pmos w=4u l=1u

* start-up trickle, about 2 ua, so the zero-current state cannot hold
xrs vcc a vss rppd w=0.5u l=300u b=0

cw_a a vss 2f
cw_p p vss 2f
.ends bias
