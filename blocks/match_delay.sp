.subckt match_delay inp inn outp outn vload isteer_m band0 band1 trim0 trim1 trim2 trim3 trim4 vcc vss

* copies of the oscillator's band reference and tail bias, on the third steering output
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
xmpt ta pb vcc vcc sg13_hv_pmos w=10u l=1u m=5 ; five times the reference
xmma ta ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmms ta isteer_m vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; takes the steering current out of the mux tails
xmmx isteer_m isteer_m vss vss sg13_hv_nmos w=5u l=0.45u ng=1

* data followers, as in the oscillator
xqfp vcc inp selp vss npn13G2 Nx=1
xqfn vcc inn seln vss npn13G2 Nx=1
xmfp selp ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmfn seln ta vss vss sg13_hv_nmos w=20u l=0.45u ng=4
cw_selp selp vss 6f
cw_seln seln vss 6f

* held ring levels for the select-path cell's multiplexer inputs
xrrh vcc rh vss rppd w=1u l=1.3u b=0 ; about 0.05 v, a ring node held high
xrrl rh rl vss rppd w=1u l=7.7u b=0 ; 0.3 v, a ring node held low
xmrl rl ta vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; a quarter of the follower current

* select-path cell, a copy of c2 with its inputs held, so the data only moves its select pair
* the ring's clock edge follows the c1 crossing through c2 and co, while the data here crosses c2's copy only,
* so the sample lands about one cell delay (d) after the data edge at the ddff
xlm1p m1p vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xlm1n m1n vload vcc vcc sg13_hv_pmos w=50u l=0.4u ng=10
xqm1a0 m1n rl m1_e0 vss npn13G2 Nx=1
xqm1b0 m1p rh m1_e0 vss npn13G2 Nx=1
xqm1a1 m1n rh m1_e1 vss npn13G2 Nx=1
xqm1b1 m1p rl m1_e1 vss npn13G2 Nx=1
xqm1s0 m1_e0 seln m1_t vss npn13G2 Nx=1
xqm1s1 m1_e1 selp m1_t vss npn13G2 Nx=1
xmm1t m1_t ta vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xqm1xa m1p m1n m1_x vss npn13G2 Nx=1
xqm1xb m1n m1p m1_x vss npn13G2 Nx=1
xmm1x m1_x isteer_m vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cw_m1p m1p vss 4f
cw_m1n m1n vss 4f

* d trim, a signed code; a positive code takes load off and samples later. bits 0 to 3 switch their
* units out and the sign bit switches its sixteen in, so code 0 carries fifteen. each unit loads the
* select-path cell, the dcc copy's input and the clkbuf copy's first stage alike, so that the binary weights
* hold at every corner although the cell's pmos loads and the copies' rppd loads move apart. a unit is
* 0.36 to 0.37 ps at slow, 0.38 to 0.41 ps at fast and 0.45 to 0.48 ps at cold. it moves little because
* the replica loop holds the cell's loads at the rppd reference, so every stage it loads has an rppd-set
* resistance. larger units reach further but narrow the isolated bits at code -16 past the model bench's
* pairing limit (see the note "match_delay trim range")
* inverted bits
xmit0p nt0 trim0 vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmit0n nt0 trim0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmit1p nt1 trim1 vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmit1n nt1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmit2p nt2 trim2 vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmit2n nt2 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmit3p nt3 trim3 vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmit3n nt3 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u

* bit 0, 1 unit
xca0p m1p a0p cap_cmim w=1u l=1u m=1
xca0n m1n a0n cap_cmim w=1u l=1u m=1
xsa0p a0p nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
xsa0n a0n nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
xcb0p d_mp b0p cap_cmim w=1.2u l=1.2u m=1
xcb0n d_mn b0n cap_cmim w=1.2u l=1.2u m=1
xsb0p b0p nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
xsb0n b0n nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
xcc0p k_ap c0p cap_cmim w=1.2u l=1.2u m=1
xcc0n k_an c0n cap_cmim w=1.2u l=1.2u m=1
xsc0p c0p nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
xsc0n c0n nt0 vss vss sg13_hv_nmos w=0.7u l=0.45u m=1
* bit 1, 2 units
xca1p m1p a1p cap_cmim w=1u l=1u m=2
xca1n m1n a1n cap_cmim w=1u l=1u m=2
xsa1p a1p nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
xsa1n a1n nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
xcb1p d_mp b1p cap_cmim w=1.2u l=1.2u m=2
xcb1n d_mn b1n cap_cmim w=1.2u l=1.2u m=2
xsb1p b1p nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
xsb1n b1n nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
xcc1p k_ap c1p cap_cmim w=1.2u l=1.2u m=2
xcc1n k_an c1n cap_cmim w=1.2u l=1.2u m=2
xsc1p c1p nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
xsc1n c1n nt1 vss vss sg13_hv_nmos w=0.7u l=0.45u m=2
* bit 2, 4 units
xca2p m1p a2p cap_cmim w=1u l=1u m=4
xca2n m1n a2n cap_cmim w=1u l=1u m=4
xsa2p a2p nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
xsa2n a2n nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
xcb2p d_mp b2p cap_cmim w=1.2u l=1.2u m=4
xcb2n d_mn b2n cap_cmim w=1.2u l=1.2u m=4
xsb2p b2p nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
xsb2n b2n nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
xcc2p k_ap c2p cap_cmim w=1.2u l=1.2u m=4
xcc2n k_an c2n cap_cmim w=1.2u l=1.2u m=4
xsc2p c2p nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
xsc2n c2n nt2 vss vss sg13_hv_nmos w=0.7u l=0.45u m=4
* bit 3, 8 units
xca3p m1p a3p cap_cmim w=1u l=1u m=8
xca3n m1n a3n cap_cmim w=1u l=1u m=8
xsa3p a3p nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
xsa3n a3n nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
xcb3p d_mp b3p cap_cmim w=1.2u l=1.2u m=8
xcb3n d_mn b3n cap_cmim w=1.2u l=1.2u m=8
xsb3p b3p nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
xsb3n b3n nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
xcc3p k_ap c3p cap_cmim w=1.2u l=1.2u m=8
xcc3n k_an c3n cap_cmim w=1.2u l=1.2u m=8
xsc3p c3p nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
xsc3n c3n nt3 vss vss sg13_hv_nmos w=0.7u l=0.45u m=8
* bit 4, 16 units
xca4p m1p a4p cap_cmim w=1u l=1u m=16
xca4n m1n a4n cap_cmim w=1u l=1u m=16
xsa4p a4p trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16
xsa4n a4n trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16
xcb4p d_mp b4p cap_cmim w=1.2u l=1.2u m=16
xcb4n d_mn b4n cap_cmim w=1.2u l=1.2u m=16
xsb4p b4p trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16
xsb4n b4n trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16
xcc4p k_ap c4p cap_cmim w=1.2u l=1.2u m=16
xcc4n k_an c4n cap_cmim w=1.2u l=1.2u m=16
xsc4p c4p trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16
xsc4n c4n trim4 vss vss sg13_hv_nmos w=0.7u l=0.45u m=16

* dcc copy at its middle code (trim3 set), inverters and slow-edge capacitor left out, the latter because the
* trim bank's fifteen units at code 0 load its input nodes instead
xdrref vcc d_nbias vss rppd w=1u l=16.8u b=0
xdqref d_nbias d_bref d_eref vss npn13G2 Nx=1
xdrer d_eref vss vss rppd w=1u l=3.45u b=0
xdrx d_nbias d_bref vss rppd w=0.5u l=19u b=0
xdrshift vcc d_top1 vss rppd w=12u l=1.12u b=0
xdr1p d_top1 d_mp vss rppd w=3u l=1.23u b=0
xdr1n d_top1 d_mn vss rppd w=3u l=1.23u b=0
xdq1p d_mn m1p d_e1 vss npn13G2 Nx=2
xdq1n d_mp m1n d_e1 vss npn13G2 Nx=2
xdqt1 d_e1 d_nbias d_t1 vss npn13G2 Nx=4
xdret1 d_t1 vss vss rppd w=2u l=1.6u b=0
xdqtr0 d_c0 d_nbias d_tr0 vss npn13G2 Nx=1
xdrtr0 d_tr0 vss vss rppd w=0.5u l=20.6u b=0
xdmsp0 d_mp vcc d_c0 vss sg13_hv_nmos w=1u l=0.45u
xdmsn0 d_mn vss d_c0 vss sg13_hv_nmos w=1u l=0.45u
xdqtr1 d_c1 d_nbias d_tr1 vss npn13G2 Nx=1
xdrtr1 d_tr1 vss vss rppd w=0.5u l=9.64u b=0
xdmsp1 d_mp vcc d_c1 vss sg13_hv_nmos w=2u l=0.45u
xdmsn1 d_mn vss d_c1 vss sg13_hv_nmos w=2u l=0.45u
xdqtr2 d_c2 d_nbias d_tr2 vss npn13G2 Nx=1
xdrtr2 d_tr2 vss vss rppd w=0.5u l=4.42u b=0
xdmsp2 d_mp vcc d_c2 vss sg13_hv_nmos w=4u l=0.45u
xdmsn2 d_mn vss d_c2 vss sg13_hv_nmos w=4u l=0.45u
xdqtr3 d_c3 d_nbias d_tr3 vss npn13G2 Nx=1
xdrtr3 d_tr3 vss vss rppd w=1u l=4.15u b=0
xdmsp3 d_mp vss d_c3 vss sg13_hv_nmos w=8u l=0.45u ng=2
xdmsn3 d_mn vcc d_c3 vss sg13_hv_nmos w=8u l=0.45u ng=2
xdr2p vcc d_outp vss rppd w=6u l=2.04u b=0
xdr2n vcc d_outn vss rppd w=6u l=2.04u b=0
xdq2p d_outn d_mp d_e2 vss npn13G2 Nx=3
xdq2n d_outp d_mn d_e2 vss npn13G2 Nx=3
xdqt2 d_e2 d_nbias d_t2 vss npn13G2 Nx=10
xdret2 d_t2 vss vss rppd w=6u l=2.08u b=0
cw_d_mp d_mp vss 4f
cw_d_mn d_mn vss 4f
cw_d_outp d_outp vss 6f
cw_d_outn d_outn vss 6f
cw_d_nbias d_nbias vss 3f

* clkbuf copy
xkrref vcc k_nref vss rppd w=0.5u l=32u b=0
xkqref k_nref k_nref k_eref vss npn13G2 Nx=1
xkreref k_eref vss vss rppd w=1u l=2.5u b=0
xkqmir k_pgate k_nref k_emir vss npn13G2 Nx=1
xkremir k_emir vss vss rppd w=1u l=2.5u b=0
xkrvbe vcc k_nvbe vss rppd w=0.5u l=55u b=0
xkqvbe k_nvbe k_nsense vss vss npn13G2 Nx=1
xkmvbe k_pgate k_nvbe k_nsense vss sg13_lv_nmos w=4u l=0.5u ng=2
xkrsense k_nsense vss vss rppd w=0.5u l=35u b=0
xkmpd k_pgate k_pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4
xkmps k_ngate k_pgate vcc vcc sg13_hv_pmos w=40u l=1u ng=8
xkmref k_ngate k_ngate vss vss sg13_lv_nmos w=3u l=0.5u ng=1
xkrap vcc k_ap vss rppd w=8u l=2.55u b=0
xkran vcc k_an vss rppd w=8u l=2.55u b=0
xkqap k_an d_outp k_atail vss npn13G2 Nx=2
xkqan k_ap d_outn k_atail vss npn13G2 Nx=2
xkrat k_atail k_adrain vss rppd w=4u l=2.8u b=0
xkmat k_adrain k_ngate vss vss sg13_lv_nmos w=30u l=0.5u ng=10
xkrbp vcc outp vss rppd w=20u l=2.15u b=0
xkrbn vcc outn vss rppd w=20u l=2.15u b=0
xkqbp outn k_ap k_btail vss npn13G2 Nx=6
xkqbn outp k_an k_btail vss npn13G2 Nx=6
xkrbt k_btail k_bdrain vss rppd w=12u l=2.8u b=0
xkmbt k_bdrain k_ngate vss vss sg13_lv_nmos w=90u l=0.5u ng=30
cw_k_ap k_ap vss 3f
cw_k_an k_an vss 3f
cw_k_outp outp vss 10f
cw_k_outn outn vss 10f

.ends match_delay
