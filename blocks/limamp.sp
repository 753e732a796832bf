.subckt limamp inp inn outp outn vcc vss

* tail reference, 1 ma at typical
* the reference runs at the tails' current density, so the mirror ratio holds over temperature
xrref vcc nbias vss rppd w=2u l=10u b=0
xqref nbias bref eref vss npn13G2 Nx=1
xrer eref vss vss rppd w=2u l=2u b=0
* about 3 kohm in the reference's base lead. its base current drop raises the tail bias as beta
* falls, which makes up for the tails' own base current at the slow corner.
xrx nbias bref vss rppd w=1u l=11.27u b=0

* input stage
* about 11 ohm, 60 mv of shift under both loads keeps the second stage out of forward base-collector bias
xrshift vcc top1 vss rppd w=26u l=0.82u b=0
* about 36 ohm, 0.2 v of swing, the most the input pair takes with a 600 mvppd input at fast
xr1p top1 midp vss rppd w=11u l=1.27u b=0
xr1n top1 midn vss rppd w=11u l=1.27u b=0
* nx=8 at 0.7 ma per nx for low emitter resistance, the gain is short at 125 c
xq1p midn inp e1 vss npn13G2 Nx=8
xq1n midp inn e1 vss npn13G2 Nx=8
* 5.5 ma
xqt1 e1 nbias t1 vss npn13G2 Nx=6
xret1 t1 vss vss rppd w=11u l=1.96u b=0

* output stage
* about 39 ohm, 0.3 v single-ended swing
xr2p vcc outp vss rppd w=15u l=2u b=0
xr2n vcc outn vss rppd w=15u l=2u b=0
xq2p outn midp e2 vss npn13G2 Nx=8
xq2n outp midn e2 vss npn13G2 Nx=8
* 7.5 ma
xqt2 e2 nbias t2 vss npn13G2 Nx=8
xret2 t2 vss vss rppd w=15u l=1.96u b=0

* wire loads
cw_midp midp vss 5f
cw_midn midn vss 5f
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_nbias nbias vss 3f
.ends limamp
