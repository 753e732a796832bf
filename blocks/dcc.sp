.subckt dcc inp inn outp outn trim0 trim1 trim2 trim3 vcc vss

* tail reference, 0.3 ma at typical
xrref vcc nbias vss rppd w=1u l=16.8u b=0
xqref nbias bref eref vss npn13G2 Nx=1
xrer eref vss vss rppd w=1u l=3.45u b=0
* about 10 kohm in the base lead raises the bias as beta falls at 125 c
xrx nbias bref vss rppd w=0.5u l=19u b=0

* input stage
* about 30 ohm of shift for the output stage's base-collector margin
xrshift vcc top1 vss rppd w=12u l=1.12u b=0
* about 130 ohm, 0.16 v of swing
xr1p top1 mp vss rppd w=3u l=1.23u b=0
xr1n top1 mn vss rppd w=3u l=1.23u b=0
* about 20 ff across the loads slows the edges that the trim offset acts on
xcslow mp mn cap_cmim w=3.7u l=3.7u
xq1p mn inp e1 vss npn13G2 Nx=2
xq1n mp inn e1 vss npn13G2 Nx=2
* 1.2 ma
xqt1 e1 nbias t1 vss npn13G2 Nx=4
xret1 t1 vss vss rppd w=2u l=1.6u b=0

* trim
* each bit steers its own tail current into one of the input stage loads. the offset moves both
* clock crossings of the output stage in opposite directions, and a higher code lengthens outp high.
* bit currents 32, 64, 128 and 256 ua, each emitter resistor sized for its own vbe
xqtr0 c0 nbias tr0 vss npn13G2 Nx=1
xrtr0 tr0 vss vss rppd w=0.5u l=20.6u b=0
xmsp0 mp trimb0 c0 vss sg13_hv_nmos w=1u l=0.45u
xmsn0 mn trim0 c0 vss sg13_hv_nmos w=1u l=0.45u
xqtr1 c1 nbias tr1 vss npn13G2 Nx=1
xrtr1 tr1 vss vss rppd w=0.5u l=9.64u b=0
xmsp1 mp trimb1 c1 vss sg13_hv_nmos w=2u l=0.45u
xmsn1 mn trim1 c1 vss sg13_hv_nmos w=2u l=0.45u
xqtr2 c2 nbias tr2 vss npn13G2 Nx=1
xrtr2 tr2 vss vss rppd w=0.5u l=4.42u b=0
xmsp2 mp trimb2 c2 vss sg13_hv_nmos w=4u l=0.45u
xmsn2 mn trim2 c2 vss sg13_hv_nmos w=4u l=0.45u
xqtr3 c3 nbias tr3 vss npn13G2 Nx=1
xrtr3 tr3 vss vss rppd w=1u l=4.15u b=0
xmsp3 mp trimb3 c3 vss sg13_hv_nmos w=8u l=0.45u ng=2
xmsn3 mn trim3 c3 vss sg13_hv_nmos w=8u l=0.45u ng=2

* trim inverters
xmip0 trimb0 trim0 vcc vcc sg13_hv_pmos w=1u l=0.45u
xmin0 trimb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmip1 trimb1 trim1 vcc vcc sg13_hv_pmos w=1u l=0.45u
xmin1 trimb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmip2 trimb2 trim2 vcc vcc sg13_hv_pmos w=1u l=0.45u
xmin2 trimb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmip3 trimb3 trim3 vcc vcc sg13_hv_pmos w=1u l=0.45u
xmin3 trimb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u

* output stage
* about 100 ohm, 0.3 v single-ended swing
xr2p vcc outp vss rppd w=6u l=2.04u b=0
xr2n vcc outn vss rppd w=6u l=2.04u b=0
xq2p outn mp e2 vss npn13G2 Nx=3
xq2n outp mn e2 vss npn13G2 Nx=3
* 3 ma, nx=10 to match the reference's current density
xqt2 e2 nbias t2 vss npn13G2 Nx=10
xret2 t2 vss vss rppd w=6u l=2.08u b=0

* wire loads
cw_mp mp vss 4f
cw_mn mn vss 4f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_nbias nbias vss 3f
.ends dcc
