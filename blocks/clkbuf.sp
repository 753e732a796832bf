.subckt clkbuf inp inn outp outn vcc vss

* tail reference
* the reference adds (vcc - vbe)/r and vbe/r, so the tail current follows vcc and hardly temperature
xrref vcc nref vss rppd w=0.5u l=32u b=0 ; about 70 ua of (vcc - vbe)/r
xqref nref nref eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=1u l=2.5u b=0 ; 60 mv of degeneration for matching
xqmir pgate nref emir vss npn13G2 Nx=1
xremir emir vss vss rppd w=1u l=2.5u b=0
xrvbe vcc nvbe vss rppd w=0.5u l=55u b=0 ; 40 ua keeps xqvbe on
xqvbe nvbe nsense vss vss npn13G2 Nx=1
xmvbe pgate nvbe nsense vss sg13_lv_nmos w=4u l=0.5u ng=2 ; follower, low vgs keeps xqvbe vce below 1.6 v
xrsense nsense vss vss rppd w=0.5u l=35u b=0 ; about 50 ua of vbe/r
xmpd pgate pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ; hv, more than 1.5 v across at 2.625 v
xmps ngate pgate vcc vcc sg13_hv_pmos w=40u l=1u ng=8 ; twice the reference, so the tail gates charge within a nanosecond of power-up
xmref ngate ngate vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ; 1/10 of the input tail, short for a small gate load on ngate

* input stage
* the tail rppd drops about 0.6 v, which keeps the lv nmos below 1.5 v at 125 c and 2.625 v
xrap vcc ap vss rppd w=8u l=2.55u b=0 ; 93 ohm for 280 mv at 3 ma
xran vcc an vss rppd w=8u l=2.55u b=0
xqap an inp atail vss npn13G2 Nx=2 ; small, so the dcc sees a light load
xqan ap inn atail vss npn13G2 Nx=2
xrat atail adrain vss rppd w=4u l=2.8u b=0 ; 200 ohm
xmat adrain ngate vss vss sg13_lv_nmos w=30u l=0.5u ng=10 ; 3 ma

* output stage
xrbp vcc outp vss rppd w=20u l=2.15u b=0 ; 31 ohm for 280 mv at 9 ma
xrbn vcc outn vss rppd w=20u l=2.15u b=0
xqbp outn ap btail vss npn13G2 Nx=6 ; 1.5 ma per emitter, near peak ft
xqbn outp an btail vss npn13G2 Nx=6
xrbt btail bdrain vss rppd w=12u l=2.8u b=0 ; 67 ohm
xmbt bdrain ngate vss vss sg13_lv_nmos w=90u l=0.5u ng=30 ; 9 ma

* wire estimates
cw_ap ap vss 3f
cw_an an vss 3f
cw_outp outp vss 10f
cw_outn outn vss 10f

.ends clkbuf
