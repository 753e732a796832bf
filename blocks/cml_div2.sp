.subckt cml_div2 ckp ckn outp outn vcc vss

* clock followers
xqfp vcc ckp cfp vss npn13G2 Nx=1 ; drives four clock bases
xqfn vcc ckn cfn vss npn13G2 Nx=1
xrfp cfp vss vss rppd w=1u l=12u b=0 ; about 0.5 ma, sharp falling edge into the clock pairs
xrfn cfn vss vss rppd w=1u l=12u b=0
cw_cfp cfp vss 4f
cw_cfn cfn vss 4f

* master, transparent while ck is low
* xrmp is 2 % short of xrmn so that the loop leaves its balanced state without relying on noise
xrmp vcc mp vss rppd w=2u l=1.65u b=0
xrmn vcc mn vss rppd w=2u l=1.68u b=0 ; 230 ohm, 0.28 v swing at 1.25 ma
xq1 mn outn mt vss npn13G2 Nx=1 ; 1.25 ma, near peak ft
xq2 mp outp mt vss npn13G2 Nx=1
xq3 mn mp mh vss npn13G2 Nx=1
xq4 mp mn mh vss npn13G2 Nx=1
xq5 mt cfn me vss npn13G2 Nx=1
xq6 mh cfp me vss npn13G2 Nx=1
xmm me bias ms vss sg13_lv_nmos w=66u l=0.5u ng=6 ; 5.5 x reference
xrsm ms vss vss rppd w=1.5u l=1u b=0 ; 0.2 v degeneration, same ratio as the reference
cw_mp mp vss 3f
cw_mn mn vss 3f

* slave, transparent while ck is high
xrsp vcc outp vss rppd w=2u l=1.68u b=0 ; 230 ohm, 0.28 v swing at 1.25 ma
xrsn vcc outn vss rppd w=2u l=1.68u b=0
xq7 outn mp st vss npn13G2 Nx=1
xq8 outp mn st vss npn13G2 Nx=1
xq9 outn outp sh vss npn13G2 Nx=1
xq10 outp outn sh vss npn13G2 Nx=1
xq11 st cfp se vss npn13G2 Nx=1
xq12 sh cfn se vss npn13G2 Nx=1
xms se bias ss vss sg13_lv_nmos w=66u l=0.5u ng=6
xrss ss vss vss rppd w=1.5u l=1u b=0
cw_outp outp vss 3f
cw_outn outn vss 3f

* tail reference
* the tails are nmos because an npn13G2 tail under the follower-fed clock pair sees 0.4 v of
* base-collector forward bias at the cold corner
xrref vcc bias vss rppd w=1u l=27.5u b=0 ; 0.22 ma
xmref bias bias rs vss sg13_lv_nmos w=12u l=0.5u ng=2 ; about 0.2 v overdrive
xrsr rs vss vss rppd w=1u l=4u b=0 ; 0.2 v, trims the ss to ff spread of the mirror

.ends cml_div2
