.subckt idac d0 d1 d2 d3 d4 d5 band0 band1 mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 vload isteer isteer_r isteer_m vcc vss

* isteer, isteer_r and isteer_m each source (code + 4)/108 of the band reference into a diode-connected
* sg13_hv_nmos w=5u l=0.45u at the far end, about 55 ua at code 63 in band 0 at typical. isteer also carries
* the main trim, (mtrim - 32)/5 of a unit, so it equals isteer_r at mtrim 32.

* band reference. each branch has a shunt from ra to vss at 1/0.75 of its own resistance, so the current follows
* vcc - 1.75 vbe rather than vcc - vbe. the loads that the replica sets then speed the rings up with temperature,
* which moves the slow corner up against the fast one; the cells' own reference in gvco_pair keeps vcc - vbe, so
* the steering share also grows with temperature and narrows the bands at -40 c
xrr0 vcc ra vss rppd w=1u l=41.75u b=0 ; about 87 ua in band 0 at typical, the replica sets the ring frequency from it
xrn0 ra vss vss rppd w=1u l=55.7u b=0
xrr1 vcc rb1 vss rppd w=1u l=148.7u b=0
xmrb1 rb1 band0 ra vss sg13_hv_nmos w=10u l=0.45u ng=2
xrn1 ra nb1 vss rppd w=1u l=198.3u b=0
xmnb1 nb1 band0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xrr2 vcc rb2 vss rppd w=1u l=63.5u b=0
xmrb2 rb2 band1 ra vss sg13_hv_nmos w=10u l=0.45u ng=2
xrn2 ra nb2 vss rppd w=1u l=84.7u b=0
xmnb2 nb2 band1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xrr3 vcc rb3 vss rppd w=1u l=374.4u b=0
xmrb3 rb3 band0 rb4 vss sg13_hv_nmos w=10u l=0.45u ng=2
xmrb4 rb4 band1 ra vss sg13_hv_nmos w=10u l=0.45u ng=2
xrn3 ra nb3 vss rppd w=1u l=499.2u b=0
xmnb3 nb3 band0 nb4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb4 nb4 band1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xqra ra ra re vss npn13G2 Nx=1
xrre re vss vss rppd w=1u l=3.3u b=0

* bias
xqrb pb ra rf vss npn13G2 Nx=1
xrrf rf vss vss rppd w=1u l=3.3u b=0
xmpb pb pb vcc vcc sg13_hv_pmos w=10u l=1u ng=2
xmpn na pb vcc vcc sg13_hv_pmos w=10u l=1u ng=2
xmna na na vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* pd drives the 600 um2 of the three steering banks alone and gets eight times the reference, so it settles in
* about 20 ns after the ramp. 1 um devices rather than wider ones keep the narrow-width offset that the bands are
* tuned with
xmdn pd na vss vss sg13_hv_nmos w=1u l=0.45u m=32
xmpd pd pd vcc vcc sg13_hv_pmos w=1u l=3u m=864 ; 864 units, so one unit is 1/108 of the reference

* trim gate
* the trim's long units sit on their own gate pt, a copy of pd at the same current density, because their 950 um2
* would otherwise slow pd down by a third
xmtn pt na vss vss sg13_hv_nmos w=1u l=0.45u m=16 ; half of xmdn
xmtp pt pt vcc vcc sg13_hv_pmos w=1u l=3u m=432 ; half of xmpd, so pt sits at pd

* bit inverters
xmi0n d0b d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi0p d0b d0 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmi1n d1b d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi1p d1b d1 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmi2n d2b d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi2p d2b d2 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmi3n d3b d3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi3p d3b d3 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmi4n d4b d4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi4p d4b d4 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmi5n d5b d5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi5p d5b d5 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1

* isteer steering
xmsaf isteer pd vcc vcc sg13_hv_pmos w=1u l=3u m=4 ; four units always on keep the cross-coupled pairs conducting at code 0
xmsa0 sa0 pd vcc vcc sg13_hv_pmos w=1u l=3u m=1
xmoa0 isteer d0b sa0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda0 vss d0 sa0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsa1 sa1 pd vcc vcc sg13_hv_pmos w=1u l=3u m=2
xmoa1 isteer d1b sa1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda1 vss d1 sa1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsa2 sa2 pd vcc vcc sg13_hv_pmos w=1u l=3u m=4
xmoa2 isteer d2b sa2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda2 vss d2 sa2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsa3 sa3 pd vcc vcc sg13_hv_pmos w=1u l=3u m=8
xmoa3 isteer d3b sa3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda3 vss d3 sa3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsa4 sa4 pd vcc vcc sg13_hv_pmos w=1u l=3u m=16
xmoa4 isteer d4b sa4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda4 vss d4 sa4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsa5 sa5 pd vcc vcc sg13_hv_pmos w=1u l=3u m=32
xmoa5 isteer d5b sa5 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmda5 vss d5 sa5 vcc sg13_hv_pmos w=2u l=0.4u ng=1

* main trim
* each trim unit is five dac units long, a fifth of a dac unit from a gate at pd's voltage. bits 0 to 4 switch
* binary groups into isteer. a fixed sink of 32 trim units is switched onto isteer while mtrim5 is low, so code
* 32 and above leave isteer with no trim current of its own and code 32 gives isteer_r exactly. below code 32 the
* sink eats into the always-on units: at dac 0 to 2 with codes under about 12 it takes all of isteer and the main
* ring's cross-coupled pairs stop
xmti0n mt0b mtrim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti0p mt0b mtrim0 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmti1n mt1b mtrim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti1p mt1b mtrim1 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmti2n mt2b mtrim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti2p mt2b mtrim2 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmti3n mt3b mtrim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti3p mt3b mtrim3 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmti4n mt4b mtrim4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti4p mt4b mtrim4 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmti5n mt5b mtrim5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmti5p mt5b mtrim5 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmst0 st0 pt vcc vcc sg13_hv_pmos w=1u l=15u m=1
xmot0 isteer mt0b st0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdt0 vss mtrim0 st0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmst1 st1 pt vcc vcc sg13_hv_pmos w=1u l=15u m=2
xmot1 isteer mt1b st1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdt1 vss mtrim1 st1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmst2 st2 pt vcc vcc sg13_hv_pmos w=1u l=15u m=4
xmot2 isteer mt2b st2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdt2 vss mtrim2 st2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmst3 st3 pt vcc vcc sg13_hv_pmos w=1u l=15u m=8
xmot3 isteer mt3b st3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdt3 vss mtrim3 st3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmst4 st4 pt vcc vcc sg13_hv_pmos w=1u l=15u m=16
xmot4 isteer mt4b st4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdt4 vss mtrim4 st4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsks sks pt vcc vcc sg13_hv_pmos w=1u l=15u m=32
* the on switch's drop, so the sink reference sees a trim group's drain voltage
xmsko nsk vss sks vcc sg13_hv_pmos w=2u l=0.4u ng=1
* long sink devices keep the mirror's error small as isteer moves with the dac
xmskd nsk nsk vss vss sg13_hv_nmos w=2u l=4u ng=1
xmsk skd nsk vss vss sg13_hv_nmos w=2u l=4u ng=1
* the sink's reference stays on and only its output is switched, so a code crossing 32 settles as fast as any
* other. with mtrim5 high the output is fed from vcc
xmsn isteer mt5b skd vss sg13_hv_nmos w=2u l=0.45u ng=1
xmsv vcc mtrim5 skd vss sg13_hv_nmos w=2u l=0.45u ng=1

* drain clamps
* as pt falls at power-up, the long units draw their channel charge from their drains, which sink to several volts
* below vss and then take tens of nanoseconds to recover through the units' own current. each clamp feeds that
* charge from vcc while its drain is below about na - vth and is off once the drain has settled
xmct0 vcc na st0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmct1 vcc na st1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmct2 vcc na st2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmct3 vcc na st3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmct4 vcc na st4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmcks vcc na sks vss sg13_hv_nmos w=1u l=0.45u ng=1

* isteer_r steering
xmsrf isteer_r pd vcc vcc sg13_hv_pmos w=1u l=3u m=4
xmsr0 sr0 pd vcc vcc sg13_hv_pmos w=1u l=3u m=1
xmor0 isteer_r d0b sr0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr0 vss d0 sr0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsr1 sr1 pd vcc vcc sg13_hv_pmos w=1u l=3u m=2
xmor1 isteer_r d1b sr1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr1 vss d1 sr1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsr2 sr2 pd vcc vcc sg13_hv_pmos w=1u l=3u m=4
xmor2 isteer_r d2b sr2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr2 vss d2 sr2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsr3 sr3 pd vcc vcc sg13_hv_pmos w=1u l=3u m=8
xmor3 isteer_r d3b sr3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr3 vss d3 sr3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsr4 sr4 pd vcc vcc sg13_hv_pmos w=1u l=3u m=16
xmor4 isteer_r d4b sr4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr4 vss d4 sr4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsr5 sr5 pd vcc vcc sg13_hv_pmos w=1u l=3u m=32
xmor5 isteer_r d5b sr5 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdr5 vss d5 sr5 vcc sg13_hv_pmos w=2u l=0.4u ng=1

* isteer_m steering
xmsmf isteer_m pd vcc vcc sg13_hv_pmos w=1u l=3u m=4
xmsm0 sm0 pd vcc vcc sg13_hv_pmos w=1u l=3u m=1
xmom0 isteer_m d0b sm0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm0 vss d0 sm0 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsm1 sm1 pd vcc vcc sg13_hv_pmos w=1u l=3u m=2
xmom1 isteer_m d1b sm1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm1 vss d1 sm1 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsm2 sm2 pd vcc vcc sg13_hv_pmos w=1u l=3u m=4
xmom2 isteer_m d2b sm2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm2 vss d2 sm2 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsm3 sm3 pd vcc vcc sg13_hv_pmos w=1u l=3u m=8
xmom3 isteer_m d3b sm3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm3 vss d3 sm3 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsm4 sm4 pd vcc vcc sg13_hv_pmos w=1u l=3u m=16
xmom4 isteer_m d4b sm4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm4 vss d4 sm4 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmsm5 sm5 pd vcc vcc sg13_hv_pmos w=1u l=3u m=32
xmom5 isteer_m d5b sm5 vcc sg13_hv_pmos w=2u l=0.4u ng=1
xmdm5 vss d5 sm5 vcc sg13_hv_pmos w=2u l=0.4u ng=1

* replica load and swing reference
xmrl rep vload vcc vcc sg13_hv_pmos w=12.5u l=0.4u ng=2 ; a quarter of a cell load
xmrs rep na vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; 2.5 times the reference, a quarter of a cell's current
* the swing follows vcc, 0.36 v at 2.5 v, and the ring nodes swing about 0.2 v of it at 8 ghz
xrsa vcc sref vss rppd w=1u l=14u b=0
xrsb sref vss vss rppd w=1u l=83u b=0

* replica bias amplifier
xma1 o1d sref at vss sg13_hv_nmos w=10u l=0.45u ng=2
xma2 o1 rep at vss sg13_hv_nmos w=10u l=0.45u ng=2
xmat at na vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ; three quarters of the reference
xmp1 o1d o1d vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1
xmp2 o1 o1d vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1
xmo vload o1 vcc vcc sg13_hv_pmos w=48u l=0.4u ng=8 ; eight times xmp2, so o1 sits near o1d

* output sink, about 0.4 ma
* its gate comes from a wide diode so that it stays saturated with vload at 0.45 v (slow, band 3)
xmsb nsb pb vcc vcc sg13_hv_pmos w=5u l=1u ng=1
xmsd nsb nsb vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmos vload nsb vss vss sg13_hv_nmos w=128u l=0.45u ng=16

* miller compensation with a nulling resistor
* vload has no capacitor of its own, because the ring loads' 2 to 2.5 pf of gate is already the second pole.
* the replica's gain at slow is a quarter of typical's, so the loop is slowest there, near 20 mhz. the pair is
* sized so that vload at slow ends its start-up slew within a few mv of its final value. fast keeps about 45
* degrees of phase margin, and a smaller capacitor or a larger resistor would leave it less
xrz vload vz vss rppd w=1u l=15u b=0 ; 3.75 kohm
xcc vz o1 cap_cmim w=20u l=20u ; 0.6 pf

.ends idac
