.subckt ddff dp dn ckp ckn q0p q0n q1p q1n vcc vss

* tail reference
* the reference adds (vcc - vbe)/r and vbe/r, so the tail current follows vcc and hardly temperature.
* this holds the latch swing close to 250 to 300 mv at every corner.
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
xmref ngate ngate vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ; a quarter of a tail

* clock followers
* one vbe of shift puts the clock pairs level with the data pair emitters. the tails are nmos
* because the clock pair emitters sit at 0.47 v at cold, where an npn13G2 tail would saturate.
xqfp vcc ckp ckfp vss npn13G2 Nx=1 ; drives five clock pairs
xqfn vcc ckn ckfn vss npn13G2 Nx=1
xrfp ckfp vss vss rppd w=1u l=4.4u b=0 ; about 1.2 ma
xrfn ckfn vss vss rppd w=1u l=4.4u b=0

* rising-edge master, open while ck is low
xrm0p vcc m0p vss rppd w=4u l=3.5u b=0 ; 240 ohm, long enough that the heads barely upset tracking with xrref
xrm0n vcc m0n vss rppd w=4u l=3.5u b=0
xqm0dp m0n dp m0track vss npn13G2 Nx=1 ; 1.2 ma, near peak ft
xqm0dn m0p dn m0track vss npn13G2 Nx=1
xqm0hp m0n m0p m0hold vss npn13G2 Nx=1
xqm0hn m0p m0n m0hold vss npn13G2 Nx=1
xqm0ct m0track ckfn m0tail vss npn13G2 Nx=1
xqm0ch m0hold ckfp m0tail vss npn13G2 Nx=1
xmm0 m0tail ngate vss vss sg13_lv_nmos w=12u l=0.5u ng=4 ; 4 x xmref, short for a small gate load on ngate

* rising-edge slave, drives q0
xrs0p vcc q0p vss rppd w=4u l=3.5u b=0
xrs0n vcc q0n vss rppd w=4u l=3.5u b=0
xqs0dp q0n m0p s0track vss npn13G2 Nx=1
xqs0dn q0p m0n s0track vss npn13G2 Nx=1
xqs0hp q0n q0p s0hold vss npn13G2 Nx=1
xqs0hn q0p q0n s0hold vss npn13G2 Nx=1
xqs0ct s0track ckfp s0tail vss npn13G2 Nx=1
xqs0ch s0hold ckfn s0tail vss npn13G2 Nx=1
xms0 s0tail ngate vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* falling-edge master, open while ck is high
xrm1p vcc m1p vss rppd w=4u l=3.5u b=0
xrm1n vcc m1n vss rppd w=4u l=3.5u b=0
xqm1dp m1n dp m1track vss npn13G2 Nx=1
xqm1dn m1p dn m1track vss npn13G2 Nx=1
xqm1hp m1n m1p m1hold vss npn13G2 Nx=1
xqm1hn m1p m1n m1hold vss npn13G2 Nx=1
xqm1ct m1track ckfp m1tail vss npn13G2 Nx=1
xqm1ch m1hold ckfn m1tail vss npn13G2 Nx=1
xmm1 m1tail ngate vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* falling-edge slave
xrs1p vcc s1p vss rppd w=4u l=3.5u b=0
xrs1n vcc s1n vss rppd w=4u l=3.5u b=0
xqs1dp s1n m1p s1track vss npn13G2 Nx=1
xqs1dn s1p m1n s1track vss npn13G2 Nx=1
xqs1hp s1n s1p s1hold vss npn13G2 Nx=1
xqs1hn s1p s1n s1hold vss npn13G2 Nx=1
xqs1ct s1track ckfn s1tail vss npn13G2 Nx=1
xqs1ch s1hold ckfp s1tail vss npn13G2 Nx=1
xms1 s1tail ngate vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* align latch, moves q1 to the rising edge
xra1p vcc q1p vss rppd w=4u l=3.5u b=0
xra1n vcc q1n vss rppd w=4u l=3.5u b=0
xqa1dp q1n s1p a1track vss npn13G2 Nx=1
xqa1dn q1p s1n a1track vss npn13G2 Nx=1
xqa1hp q1n q1p a1hold vss npn13G2 Nx=1
xqa1hn q1p q1n a1hold vss npn13G2 Nx=1
xqa1ct a1track ckfp a1tail vss npn13G2 Nx=1
xqa1ch a1hold ckfn a1tail vss npn13G2 Nx=1
xma1 a1tail ngate vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* wire estimates
cw_ckfp ckfp vss 6f
cw_ckfn ckfn vss 6f
cw_m0p m0p vss 2f
cw_m0n m0n vss 2f
cw_m1p m1p vss 2f
cw_m1n m1n vss 2f
cw_s1p s1p vss 2f
cw_s1n s1n vss 2f
cw_q0p q0p vss 3f
cw_q0n q0n vss 3f
cw_q1p q1p vss 3f
cw_q1n q1n vss 3f

.ends ddff
