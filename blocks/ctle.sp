.subckt ctle inp inn outp outn code0 code1 code2 vcc vss

* loads
* about 71 ohm, 0.37 v of full-steer swing at typical and 0.33 v at slow
xrlp vcc outp vss rppd w=5u l=1.1u b=0
xrln vcc outn vss rppd w=5u l=1.1u b=0

* input pair
* nx=8 runs below peak ft on purpose, because its lower emitter resistance raises the boost ceiling at slow
xq1 outn inp ep vss npn13G2 Nx=8
xq2 outp inn en vss npn13G2 Nx=8
* about 105 ohm, dc gain near 0 db
xrdeg ep en vss rppd w=3u l=0.95u b=0

* degeneration cap bank, binary, 170 ff floating per lsb
* the switch nodes are held at vss through 10k so the switches see the full vcc of gate drive
xc0p ep x0 cap_cmim w=15u l=15u
xc0n en y0 cap_cmim w=15u l=15u
xs0 x0 code0 y0 vss sg13_hv_nmos w=60u l=0.45u ng=4
xrx0 x0 vss vss rppd w=0.5u l=20u b=0
xry0 y0 vss vss rppd w=0.5u l=20u b=0

xc1p ep x1 cap_cmim w=15u l=30u
xc1n en y1 cap_cmim w=15u l=30u
xs1 x1 code1 y1 vss sg13_hv_nmos w=120u l=0.45u ng=8
xrx1 x1 vss vss rppd w=0.5u l=20u b=0
xry1 y1 vss vss rppd w=0.5u l=20u b=0

xc2p ep x2 cap_cmim w=30u l=30u
xc2n en y2 cap_cmim w=30u l=30u
xs2 x2 code2 y2 vss sg13_hv_nmos w=240u l=0.45u ng=16
xrx2 x2 vss vss rppd w=0.5u l=20u b=0
xry2 y2 vss vss rppd w=0.5u l=20u b=0

* tails, 2.6 ma each at typical
xq3 ep vbias e3 vss npn13G2 Nx=3
xq4 en vbias e4 vss npn13G2 Nx=3
xre3 e3 vss vss rppd w=5u l=0.7u b=0
xre4 e4 vss vss rppd w=5u l=0.7u b=0

* tail reference, 0.43 ma at typical
* the reference runs at half the tail current density, which holds the mirror ratio within 4 % over corners
xrref vcc vbias vss rppd w=1u l=12.9u b=0
xqref vbias vbias eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=1u l=1.18u b=0

* wire loads
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_ep ep vss 3f
cw_en en vss 3f
cw_vbias vbias vss 2f
.ends ctle
