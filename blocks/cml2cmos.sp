.subckt cml2cmos inp inn out vcc vdd vss

* input followers
* one vbe down lets the gain stage swing 0.7 v with its collectors still above the bases
xqfp vcc inp fp vss npn13G2 Nx=1
xqfn vcc inn fn vss npn13G2 Nx=1
xrfp fp vss vss rppd w=0.5u l=50u b=0 ; 60 ua, only the pair's bases to drive
xrfn fn vss vss rppd w=0.5u l=50u b=0

* tail reference, 60 ua mirrored five times
xrref vcc nref vss rppd w=0.5u l=55u b=0
xqref nref nref eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=1u l=10u b=0 ; 0.15 v of degeneration, so the tail stays out of saturation at cold
xqtail tail nref etail vss npn13G2 Nx=5
xretail etail vss vss rppd w=1u l=2u b=0

* gain stage
* the common drop in rcom holds the off transistor below 1.6 v of vce when both followers sit at 2 vbe
xq1 cn fp tail vss npn13G2 Nx=1
xq2 cp fn tail vss npn13G2 Nx=1
xrcom vcc ctop vss rppd w=1u l=3u b=0 ; 0.4 v, also carries the second followers
xrcp ctop cp vss rppd w=1u l=8.5u b=0 ; 0.7 v swing, base-collector forward bias below 0.25 v at 125 c
xrcn ctop cn vss rppd w=1u l=8.5u b=0

* second followers and divider to the vdd domain
* collectors on ctop keep their vce under 1.5 v. the divider sets 0.8 of the level, enough for the nmos pair
* at cold, and the cap across the upper leg passes the edges.
xqsp ctop cp sp vss npn13G2 Nx=1
xqsn ctop cn sn vss npn13G2 Nx=1
xrsp sp tp vss rppd w=1u l=10u b=0
xrtp tp vss vss rppd w=1u l=40u b=0
xrsn sn tn vss rppd w=1u l=10u b=0
xrtn tn vss vss rppd w=1u l=40u b=0
xcsp sp tp cap_cmim w=3u l=3u
xcsn sn tn cap_cmim w=3u l=3u

* comparator at vdd, 200 ua tail
xrbias vdd nbias vss rppd w=1u l=30u b=0
xmbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u
xmtail ts nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn1 mirror tn ts vss sg13_lv_nmos w=6u l=0.13u ng=2 ; wide, so 0.4 v of input steers the whole tail
xmn2 amp tp ts vss sg13_lv_nmos w=6u l=0.13u ng=2
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmp2 amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* output buffer
* sized for the 2 ghz clock net, about 0.2 pf with eight demultiplexer inputs and the divider
xmp3 first amp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; threshold near the middle of the amp swing
xmn3 first amp vss vss sg13_lv_nmos w=1u l=0.13u
xmp4 second first vdd vdd sg13_lv_pmos w=6u l=0.13u
xmn4 second first vss vss sg13_lv_nmos w=3u l=0.13u
xmp5 out second vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmn5 out second vss vss sg13_lv_nmos w=8u l=0.13u ng=2

cw_fp fp vss 1f
cw_fn fn vss 1f
cw_cp cp vss 1f
cw_cn cn vss 1f
cw_tp tp vss 1f
cw_tn tn vss 1f
cw_amp amp vss 1f
cw_first first vss 1f
cw_second second vss 1f
.ends cml2cmos
