.subckt bias iref vbias vcc vss

* feed for the vbe cell, about 40 ua, so the core has no zero-current state to start from
xrf vcc a vss rppd w=0.5u l=60u b=0

* vbe over rppd, about 70 ua in xr1
* xrc1 keeps the vce of xq1, two vbe at cold, under 1.6 v
xq1 c1 vbias vss vss npn13G2 Nx=1
xrc1 a c1 vss rppd w=0.5u l=10u b=0
xq2 c2 a vbias vss npn13G2 Nx=1
xr1 vbias vss vss rppd w=0.5u l=15.5u b=0
* drops about 0.5 v so that xq2 stays under 1.6 v of vce when hot at high supply
xrc2 vcc c2 vss rppd w=0.5u l=12u b=0

* reference sink, the same vbe over the same rppd
xq3 iref a e3 vss npn13G2 Nx=1
xr3 e3 vss vss rppd w=0.5u l=15.5u b=0

cw_a a vss 2f
.ends bias
