.subckt cml_demux dp dn ckp ckn q0p q0n q1p q1n vcc vss

* clock followers
xqfp vcc ckp cfp vss npn13G2 Nx=1 ; drives five clock bases
xqfn vcc ckn cfn vss npn13G2 Nx=1
xrfp cfp vss vss rppd w=1u l=12u b=0 ; about 0.5 ma
xrfn cfn vss vss rppd w=1u l=12u b=0
cw_cfp cfp vss 6f
cw_cfn cfn vss 6f

* side 0 master, transparent while ck is low
xra1p vcc a1p vss rppd w=1u l=1.53u b=0
xra1n vcc a1n vss rppd w=1u l=1.53u b=0 ; 430 ohm, 0.28 v swing at 0.65 ma
xqa1 a1n dp a1t vss npn13G2 Nx=1 ; about 0.65 ma
xqa2 a1p dn a1t vss npn13G2 Nx=1
xqa3 a1n a1p a1h vss npn13G2 Nx=1
xqa4 a1p a1n a1h vss npn13G2 Nx=1
xqa5 a1t cfn a1e vss npn13G2 Nx=1
xqa6 a1h cfp a1e vss npn13G2 Nx=1
xma1 a1e bias a1s vss sg13_lv_nmos w=36u l=0.5u ng=6 ; 3 x reference
xrsa1 a1s vss vss rppd w=1u l=1.25u b=0 ; 0.2 v degeneration, same ratio as the reference
cw_a1p a1p vss 3f
cw_a1n a1n vss 3f

* side 0 slave, transparent while ck is high
xrq0p vcc q0p vss rppd w=1u l=1.53u b=0
xrq0n vcc q0n vss rppd w=1u l=1.53u b=0
xqb1 q0n a1p a2t vss npn13G2 Nx=1
xqb2 q0p a1n a2t vss npn13G2 Nx=1
xqb3 q0n q0p a2h vss npn13G2 Nx=1
xqb4 q0p q0n a2h vss npn13G2 Nx=1
xqb5 a2t cfp a2e vss npn13G2 Nx=1
xqb6 a2h cfn a2e vss npn13G2 Nx=1
xma2 a2e bias a2s vss sg13_lv_nmos w=36u l=0.5u ng=6
xrsa2 a2s vss vss rppd w=1u l=1.25u b=0
cw_q0p q0p vss 3f
cw_q0n q0n vss 3f

* side 1 master, transparent while ck is high
xrb1p vcc b1p vss rppd w=1u l=1.53u b=0
xrb1n vcc b1n vss rppd w=1u l=1.53u b=0
xqc1 b1n dp b1t vss npn13G2 Nx=1
xqc2 b1p dn b1t vss npn13G2 Nx=1
xqc3 b1n b1p b1h vss npn13G2 Nx=1
xqc4 b1p b1n b1h vss npn13G2 Nx=1
xqc5 b1t cfp b1e vss npn13G2 Nx=1
xqc6 b1h cfn b1e vss npn13G2 Nx=1
xmb1 b1e bias b1s vss sg13_lv_nmos w=36u l=0.5u ng=6
xrsb1 b1s vss vss rppd w=1u l=1.25u b=0
cw_b1p b1p vss 3f
cw_b1n b1n vss 3f

* side 1 slave, transparent while ck is low
xrb2p vcc b2p vss rppd w=1u l=1.53u b=0
xrb2n vcc b2n vss rppd w=1u l=1.53u b=0
xqd1 b2n b1p b2t vss npn13G2 Nx=1
xqd2 b2p b1n b2t vss npn13G2 Nx=1
xqd3 b2n b2p b2h vss npn13G2 Nx=1
xqd4 b2p b2n b2h vss npn13G2 Nx=1
xqd5 b2t cfn b2e vss npn13G2 Nx=1
xqd6 b2h cfp b2e vss npn13G2 Nx=1
xmb2 b2e bias b2s vss sg13_lv_nmos w=36u l=0.5u ng=6
xrsb2 b2s vss vss rppd w=1u l=1.25u b=0
cw_b2p b2p vss 3f
cw_b2n b2n vss 3f

* side 1 retiming latch, transparent while ck is high
xrq1p vcc q1p vss rppd w=1u l=1.53u b=0
xrq1n vcc q1n vss rppd w=1u l=1.53u b=0
xqe1 q1n b2p b3t vss npn13G2 Nx=1
xqe2 q1p b2n b3t vss npn13G2 Nx=1
xqe3 q1n q1p b3h vss npn13G2 Nx=1
xqe4 q1p q1n b3h vss npn13G2 Nx=1
xqe5 b3t cfp b3e vss npn13G2 Nx=1
xqe6 b3h cfn b3e vss npn13G2 Nx=1
xmb3 b3e bias b3s vss sg13_lv_nmos w=36u l=0.5u ng=6
xrsb3 b3s vss vss rppd w=1u l=1.25u b=0
cw_q1p q1p vss 3f
cw_q1n q1n vss 3f

* tail reference
* the tails are nmos because an npn13G2 tail under the follower-fed clock pairs saturates at the cold corner
xrref vcc bias vss rppd w=1u l=27.5u b=0 ; 0.22 ma
xmref bias bias rs vss sg13_lv_nmos w=12u l=0.5u ng=2 ; about 0.2 v overdrive
xrsr rs vss vss rppd w=1u l=4u b=0 ; 0.2 v, trims the ss to ff spread of the mirror

.ends cml_demux
