.subckt gvco_pair datp datn clkp clkn rclkp rclkn vload isteer isteer_r band0 band1 vcc vss

* isteer and isteer_r are currents from idac, each into a diode-connected sg13_hv_nmos w=5u l=0.45u. every
* cross-coupled tail mirrors it two to one, and a copy is drawn from ta, so each cell's total current holds.

* band reference, (vcc - vbe) over rppd
xrr0 vcc ra vss rppd w=1u l=68.3u b=0 ; about 90 ua in band 0, which sets the cells' current and swing
xrr1 vcc rb1 vss rppd w=1u l=387u b=0 ; band0 adds 18 percent
xmrb1 rb1 band0 ra vss sg13_hv_nmos w=1u l=0.45u ng=1
xrr2 vcc rb2 vss rppd w=1u l=137u b=0 ; band1 adds 50 percent
xmrb2 rb2 band1 ra vss sg13_hv_nmos w=1u l=0.45u ng=1
* the branch that needs both bits evens out the step from band 2 to band 3
xrr3 vcc rb3 vss rppd w=1u l=3387u b=0 ; 2 percent more
xmrb3 rb3 band0 rb4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xmrb4 rb4 band1 ra vss sg13_hv_nmos w=1u l=0.45u ng=1
xqra ra ra re vss npn13G2 Nx=1
xrre re vss vss rppd w=1u l=3.3u b=0 ; about 0.1 v of degeneration
xqrb pb ra rf vss npn13G2 Nx=1
xrrf rf vss vss rppd w=1u l=3.3u b=0
xmpb pb pb vcc vcc sg13_hv_pmos w=10u l=1u m=1 ; keeps the mirror's vce near 1 v at fast

* main ring bias
xmpt ta pb vcc vcc sg13_hv_pmos w=10u l=1u m=5 ; five times the reference
xmma ta ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmms ta isteer vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; takes the steering current out of the mux tails
xmmx isteer isteer vss vss sg13_hv_nmos w=5u l=0.45u ng=1

* data followers
xqfp vcc datp selp vss npn13G2 Nx=1
xqfn vcc datn seln vss npn13G2 Nx=1
xmfp selp ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmfn seln ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
cw_selp selp vss 6f
cw_seln seln vss 6f

* select tied high
* the follower's base goes through an rppd rather than straight to vcc, which the operating point needs to converge
xrthb vcc hb vss rppd w=1u l=4u b=0
xqth vcc hb hp vss npn13G2 Nx=1
xrth hp hn vss rppd w=2u l=6u b=0 ; 0.3 to 0.45 v over the bands, enough to steer the select pair fully
xmth hn ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* c1, c4 true with the data low and inverted with it high
xlc1p c1p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10 ; about 300 ohm in triode, wide enough for the high band at the slow corner
xlc1n c1n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqc1a0 c1n c4p c1_e0 vss npn13G2 Nx=1 ; about 1 ma a cell, near peak ft at nx=1
xqc1b0 c1p c4n c1_e0 vss npn13G2 Nx=1
xqc1a1 c1n c4n c1_e1 vss npn13G2 Nx=1
xqc1b1 c1p c4p c1_e1 vss npn13G2 Nx=1
xqc1s0 c1_e0 seln c1_t vss npn13G2 Nx=1
xqc1s1 c1_e1 selp c1_t vss npn13G2 Nx=1
xmc1t c1_t ta vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; twice ta, sg13_hv because the select stack leaves it 0.5 v at cold
xqc1xa c1p c1n c1_x vss npn13G2 Nx=1
xqc1xb c1n c1p c1_x vss npn13G2 Nx=1
xmc1x c1_x isteer vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; twice the steering current
cw_c1p c1p vss 4f
cw_c1n c1n vss 4f

* c2, c1 inverted with the data low and true with it high
xlc2p c2p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlc2n c2n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqc2a0 c2n c1n c2_e0 vss npn13G2 Nx=1
xqc2b0 c2p c1p c2_e0 vss npn13G2 Nx=1
xqc2a1 c2n c1p c2_e1 vss npn13G2 Nx=1
xqc2b1 c2p c1n c2_e1 vss npn13G2 Nx=1
xqc2s0 c2_e0 seln c2_t vss npn13G2 Nx=1
xqc2s1 c2_e1 selp c2_t vss npn13G2 Nx=1
xmc2t c2_t ta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqc2xa c2p c2n c2_x vss npn13G2 Nx=1
xqc2xb c2n c2p c2_x vss npn13G2 Nx=1
xmc2x c2_x isteer vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_c2p c2p vss 4f
cw_c2n c2n vss 4f

* c3
xlc3p c3p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlc3n c3n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqc3a0 c3n c2p c3_e0 vss npn13G2 Nx=1
xqc3b0 c3p c2n c3_e0 vss npn13G2 Nx=1
xqc3a1 c3n c2p c3_e1 vss npn13G2 Nx=1
xqc3b1 c3p c2n c3_e1 vss npn13G2 Nx=1
xqc3s0 c3_e0 hn c3_t vss npn13G2 Nx=1
xqc3s1 c3_e1 hp c3_t vss npn13G2 Nx=1
xmc3t c3_t ta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqc3xa c3p c3n c3_x vss npn13G2 Nx=1
xqc3xb c3n c3p c3_x vss npn13G2 Nx=1
xmc3x c3_x isteer vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_c3p c3p vss 4f
cw_c3n c3n vss 4f

* c4
xlc4p c4p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlc4n c4n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqc4a0 c4n c3p c4_e0 vss npn13G2 Nx=1
xqc4b0 c4p c3n c4_e0 vss npn13G2 Nx=1
xqc4a1 c4n c3p c4_e1 vss npn13G2 Nx=1
xqc4b1 c4p c3n c4_e1 vss npn13G2 Nx=1
xqc4s0 c4_e0 hn c4_t vss npn13G2 Nx=1
xqc4s1 c4_e1 hp c4_t vss npn13G2 Nx=1
xmc4t c4_t ta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqc4xa c4p c4n c4_x vss npn13G2 Nx=1
xqc4xb c4n c4p c4_x vss npn13G2 Nx=1
xmc4x c4_x isteer vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_c4p c4p vss 4f
cw_c4n c4n vss 4f

* co, clock output
* taken from c3 rather than c2, one cell later, so the sample sits in the middle of the sampler's window
xlcop clkp vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlcon clkn vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqcoa0 clkn c3p co_e0 vss npn13G2 Nx=1
xqcob0 clkp c3n co_e0 vss npn13G2 Nx=1
xqcoa1 clkn c3p co_e1 vss npn13G2 Nx=1
xqcob1 clkp c3n co_e1 vss npn13G2 Nx=1
xqcos0 co_e0 hn co_t vss npn13G2 Nx=1
xqcos1 co_e1 hp co_t vss npn13G2 Nx=1
xmcot co_t ta vss vss sg13_hv_nmos w=50u l=0.45u ng=10 ; 1.25 times a ring cell, for the standard cml swing into the dcc
xqcoxa clkp clkn co_x vss npn13G2 Nx=1
xqcoxb clkn clkp co_x vss npn13G2 Nx=1
xmcox co_x isteer vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_clkp clkp vss 4f
cw_clkn clkn vss 4f

* replica ring bias
xmrpt rta pb vcc vcc sg13_hv_pmos w=10u l=1u m=5
xmrma rta rta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmrms rta isteer_r vss vss sg13_hv_nmos w=5u l=0.45u ng=1
xmrmx isteer_r isteer_r vss vss sg13_hv_nmos w=5u l=0.45u ng=1

* select tied high for the replica
xrrthb vcc rhb vss rppd w=1u l=4u b=0
xqrth vcc rhb rhp vss npn13G2 Nx=1
xrrth rhp rhn vss rppd w=2u l=6u b=0
xmrth rhn rta vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* rc1
xlrc1p rc1p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlrc1n rc1n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqrc1a0 rc1n rc4p rc1_e0 vss npn13G2 Nx=1
xqrc1b0 rc1p rc4n rc1_e0 vss npn13G2 Nx=1
xqrc1a1 rc1n rc4n rc1_e1 vss npn13G2 Nx=1
xqrc1b1 rc1p rc4p rc1_e1 vss npn13G2 Nx=1
xqrc1s0 rc1_e0 rhn rc1_t vss npn13G2 Nx=1
xqrc1s1 rc1_e1 rhp rc1_t vss npn13G2 Nx=1
xmrc1t rc1_t rta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqrc1xa rc1p rc1n rc1_x vss npn13G2 Nx=1
xqrc1xb rc1n rc1p rc1_x vss npn13G2 Nx=1
xmrc1x rc1_x isteer_r vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_rc1p rc1p vss 4f
cw_rc1n rc1n vss 4f

* rc2
xlrc2p rc2p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlrc2n rc2n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqrc2a0 rc2n rc1n rc2_e0 vss npn13G2 Nx=1
xqrc2b0 rc2p rc1p rc2_e0 vss npn13G2 Nx=1
xqrc2a1 rc2n rc1p rc2_e1 vss npn13G2 Nx=1
xqrc2b1 rc2p rc1n rc2_e1 vss npn13G2 Nx=1
xqrc2s0 rc2_e0 rhn rc2_t vss npn13G2 Nx=1
xqrc2s1 rc2_e1 rhp rc2_t vss npn13G2 Nx=1
xmrc2t rc2_t rta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqrc2xa rc2p rc2n rc2_x vss npn13G2 Nx=1
xqrc2xb rc2n rc2p rc2_x vss npn13G2 Nx=1
xmrc2x rc2_x isteer_r vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_rc2p rc2p vss 4f
cw_rc2n rc2n vss 4f

* rc3
xlrc3p rc3p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlrc3n rc3n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqrc3a0 rc3n rc2p rc3_e0 vss npn13G2 Nx=1
xqrc3b0 rc3p rc2n rc3_e0 vss npn13G2 Nx=1
xqrc3a1 rc3n rc2p rc3_e1 vss npn13G2 Nx=1
xqrc3b1 rc3p rc2n rc3_e1 vss npn13G2 Nx=1
xqrc3s0 rc3_e0 rhn rc3_t vss npn13G2 Nx=1
xqrc3s1 rc3_e1 rhp rc3_t vss npn13G2 Nx=1
xmrc3t rc3_t rta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqrc3xa rc3p rc3n rc3_x vss npn13G2 Nx=1
xqrc3xb rc3n rc3p rc3_x vss npn13G2 Nx=1
xmrc3x rc3_x isteer_r vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_rc3p rc3p vss 4f
cw_rc3n rc3n vss 4f

* rc4
xlrc4p rc4p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlrc4n rc4n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqrc4a0 rc4n rc3p rc4_e0 vss npn13G2 Nx=1
xqrc4b0 rc4p rc3n rc4_e0 vss npn13G2 Nx=1
xqrc4a1 rc4n rc3p rc4_e1 vss npn13G2 Nx=1
xqrc4b1 rc4p rc3n rc4_e1 vss npn13G2 Nx=1
xqrc4s0 rc4_e0 rhn rc4_t vss npn13G2 Nx=1
xqrc4s1 rc4_e1 rhp rc4_t vss npn13G2 Nx=1
xmrc4t rc4_t rta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqrc4xa rc4p rc4n rc4_x vss npn13G2 Nx=1
xqrc4xb rc4n rc4p rc4_x vss npn13G2 Nx=1
xmrc4x rc4_x isteer_r vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_rc4p rc4p vss 4f
cw_rc4n rc4n vss 4f

* rco, replica clock output, tapped as the main one
xlrcop rclkp vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlrcon rclkn vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqrcoa0 rclkn rc3p rco_e0 vss npn13G2 Nx=1
xqrcob0 rclkp rc3n rco_e0 vss npn13G2 Nx=1
xqrcoa1 rclkn rc3p rco_e1 vss npn13G2 Nx=1
xqrcob1 rclkp rc3n rco_e1 vss npn13G2 Nx=1
xqrcos0 rco_e0 rhn rco_t vss npn13G2 Nx=1
xqrcos1 rco_e1 rhp rco_t vss npn13G2 Nx=1
xmrcot rco_t rta vss vss sg13_hv_nmos w=50u l=0.45u ng=10 ; 1.25 times a ring cell, for the standard cml swing into the dcc
xqrcoxa rclkp rclkn rco_x vss npn13G2 Nx=1
xqrcoxb rclkn rclkp rco_x vss npn13G2 Nx=1
xmrcox rco_x isteer_r vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_rclkp rclkp vss 4f
cw_rclkn rclkn vss 4f

.ends gvco_pair
