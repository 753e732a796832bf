.subckt tspc_demux8 d clk q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss

* local clocks
* the shift register runs on the complement of clk, so it samples on the falling edge while d moves on
* the rising one
xmpck ckb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ; eight shift stages, edges sharp enough for the tspc hold
xmnck ckb clk vss vss sg13_lv_nmos w=3u l=0.13u
xmpwk wckb wclk vdd vdd sg13_lv_pmos w=4u l=0.13u ; eight word latch stages
xmnwk wckb wclk vss vss sg13_lv_nmos w=2u l=0.13u

* data input
* two stages delay d by about as much as the clock inverter and the heavier clock net
xmpda dbar d vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnda dbar d vss vss sg13_lv_nmos w=1u l=0.13u
xmpdb dbuf dbar vdd vdd sg13_lv_pmos w=4u l=0.13u
xmndb dbuf dbar vss vss sg13_lv_nmos w=2u l=0.13u

* shift register
* tspc stages after "A 1.25 to 6 Gbps Burst-Mode Clock and Data Recovery Circuit" (Hsu), Appendix B.1.
* every stage inverts, so odd taps carry d and even taps its complement. a stage feeds the next from its
* dynamic output directly, because the dip on a held one only turns the next input pmos on while it is
* clocked off
* the clock may stop for microseconds between bursts, so every dynamic node has a weak keeper that holds
* its state in either clock phase
* the first stage samples d across clock domains. it is twice the size of the others, so its keepers
* cost little setup time
xms0p1 s0p dbuf vdd vdd sg13_lv_pmos w=2u l=0.13u ; stacked pair twice the nmos, so x rises as fast as it falls
xms0p2 s0x ckb s0p vdd sg13_lv_pmos w=2u l=0.13u
xms0n1 s0x dbuf vss vss sg13_lv_nmos w=1u l=0.13u
xms0p3 s0y ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
xms0n2 s0y s0x s0n vss sg13_lv_nmos w=2u l=0.13u
xms0n3 s0n ckb vss vss sg13_lv_nmos w=2u l=0.13u
xms0p4 s0 s0y vdd vdd sg13_lv_pmos w=2u l=0.13u
xms0n5 s0 s0y s0o vss sg13_lv_nmos w=2u l=0.13u ; output pull-down no stronger than the y discharge, which keeps the dip on a held one shallow
xms0n4 s0o ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms0k9 s0p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds p at vdd with the clock high, so an input edge cannot lift it past the lv limit
xms0i5 s0xb s0x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms0i6 s0xb s0x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms0k1 s0x s0xb s0p vdd sg13_lv_pmos w=0.15u l=0.5u ; x held high
xms0k2 s0x s0xb s0n vss sg13_lv_nmos w=0.15u l=0.5u ; x held low, through n, so only with the clock high
xms0i3 s0yb s0y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms0i4 s0yb s0y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms0k3 s0y s0yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; y held by its own inverter
xms0k4 s0y s0yb s0n vss sg13_lv_nmos w=0.15u l=0.5u
xms0i1 s0b s0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms0i2 s0b s0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms0k5 s0 s0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; out held with the clock low
xms0k6 s0 s0b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms1p1 s1p s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms1p2 s1x ckb s1p vdd sg13_lv_pmos w=1u l=0.13u
xms1n1 s1x s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms1p3 s1y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms1n2 s1y s1x s1n vss sg13_lv_nmos w=1u l=0.13u
xms1n3 s1n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms1p4 s1 s1y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms1n5 s1 s1y s1o vss sg13_lv_nmos w=1u l=0.13u
xms1n4 s1o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms1k9 s1p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms1i5 s1xb s1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1i6 s1xb s1x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1k1 s1x s1xb s1p vdd sg13_lv_pmos w=0.15u l=0.5u
xms1k2 s1x s1xb s1n vss sg13_lv_nmos w=0.15u l=0.5u
xms1i3 s1yb s1y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1i4 s1yb s1y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1k3 s1y s1yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms1k4 s1y s1yb s1n vss sg13_lv_nmos w=0.15u l=0.5u
xms1i1 s1b s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1i2 s1b s1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1k5 s1 s1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms1k6 s1 s1b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms2p1 s2p s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms2p2 s2x ckb s2p vdd sg13_lv_pmos w=1u l=0.13u
xms2n1 s2x s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms2p3 s2y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms2n2 s2y s2x s2n vss sg13_lv_nmos w=1u l=0.13u
xms2n3 s2n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms2p4 s2 s2y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms2n5 s2 s2y s2o vss sg13_lv_nmos w=1u l=0.13u
xms2n4 s2o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms2k9 s2p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms2i5 s2xb s2x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2i6 s2xb s2x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2k1 s2x s2xb s2p vdd sg13_lv_pmos w=0.15u l=0.5u
xms2k2 s2x s2xb s2n vss sg13_lv_nmos w=0.15u l=0.5u
xms2i3 s2yb s2y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2i4 s2yb s2y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2k3 s2y s2yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms2k4 s2y s2yb s2n vss sg13_lv_nmos w=0.15u l=0.5u
xms2i1 s2b s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2i2 s2b s2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2k5 s2 s2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms2k6 s2 s2b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms3p1 s3p s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms3p2 s3x ckb s3p vdd sg13_lv_pmos w=1u l=0.13u
xms3n1 s3x s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms3p3 s3y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms3n2 s3y s3x s3n vss sg13_lv_nmos w=1u l=0.13u
xms3n3 s3n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms3p4 s3 s3y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms3n5 s3 s3y s3o vss sg13_lv_nmos w=1u l=0.13u
xms3n4 s3o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms3k9 s3p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms3i5 s3xb s3x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3i6 s3xb s3x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3k1 s3x s3xb s3p vdd sg13_lv_pmos w=0.15u l=0.5u
xms3k2 s3x s3xb s3n vss sg13_lv_nmos w=0.15u l=0.5u
xms3i3 s3yb s3y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3i4 s3yb s3y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3k3 s3y s3yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms3k4 s3y s3yb s3n vss sg13_lv_nmos w=0.15u l=0.5u
xms3i1 s3b s3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3i2 s3b s3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3k5 s3 s3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms3k6 s3 s3b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms4p1 s4p s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms4p2 s4x ckb s4p vdd sg13_lv_pmos w=1u l=0.13u
xms4n1 s4x s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms4p3 s4y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms4n2 s4y s4x s4n vss sg13_lv_nmos w=1u l=0.13u
xms4n3 s4n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms4p4 s4 s4y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms4n5 s4 s4y s4o vss sg13_lv_nmos w=1u l=0.13u
xms4n4 s4o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms4k9 s4p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms4i5 s4xb s4x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms4i6 s4xb s4x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4k1 s4x s4xb s4p vdd sg13_lv_pmos w=0.15u l=0.5u
xms4k2 s4x s4xb s4n vss sg13_lv_nmos w=0.15u l=0.5u
xms4i3 s4yb s4y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms4i4 s4yb s4y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4k3 s4y s4yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms4k4 s4y s4yb s4n vss sg13_lv_nmos w=0.15u l=0.5u
xms4i1 s4b s4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms4i2 s4b s4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4k5 s4 s4b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms4k6 s4 s4b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms5p1 s5p s4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms5p2 s5x ckb s5p vdd sg13_lv_pmos w=1u l=0.13u
xms5n1 s5x s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms5p3 s5y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms5n2 s5y s5x s5n vss sg13_lv_nmos w=1u l=0.13u
xms5n3 s5n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms5p4 s5 s5y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms5n5 s5 s5y s5o vss sg13_lv_nmos w=1u l=0.13u
xms5n4 s5o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms5k9 s5p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms5i5 s5xb s5x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms5i6 s5xb s5x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5k1 s5x s5xb s5p vdd sg13_lv_pmos w=0.15u l=0.5u
xms5k2 s5x s5xb s5n vss sg13_lv_nmos w=0.15u l=0.5u
xms5i3 s5yb s5y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms5i4 s5yb s5y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5k3 s5y s5yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms5k4 s5y s5yb s5n vss sg13_lv_nmos w=0.15u l=0.5u
xms5i1 s5b s5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms5i2 s5b s5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5k5 s5 s5b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms5k6 s5 s5b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms6p1 s6p s5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms6p2 s6x ckb s6p vdd sg13_lv_pmos w=1u l=0.13u
xms6n1 s6x s5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms6p3 s6y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms6n2 s6y s6x s6n vss sg13_lv_nmos w=1u l=0.13u
xms6n3 s6n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms6p4 s6 s6y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms6n5 s6 s6y s6o vss sg13_lv_nmos w=1u l=0.13u
xms6n4 s6o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms6k9 s6p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms6i5 s6xb s6x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms6i6 s6xb s6x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms6k1 s6x s6xb s6p vdd sg13_lv_pmos w=0.15u l=0.5u
xms6k2 s6x s6xb s6n vss sg13_lv_nmos w=0.15u l=0.5u
xms6i3 s6yb s6y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms6i4 s6yb s6y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms6k3 s6y s6yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms6k4 s6y s6yb s6n vss sg13_lv_nmos w=0.15u l=0.5u
xms6i1 s6b s6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms6i2 s6b s6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms6k5 s6 s6b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms6k6 s6 s6b vss vss sg13_lv_nmos w=0.15u l=0.5u

xms7p1 s7p s6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xms7p2 s7x ckb s7p vdd sg13_lv_pmos w=1u l=0.13u
xms7n1 s7x s6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms7p3 s7y ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xms7n2 s7y s7x s7n vss sg13_lv_nmos w=1u l=0.13u
xms7n3 s7n ckb vss vss sg13_lv_nmos w=1u l=0.13u
xms7p4 s7 s7y vdd vdd sg13_lv_pmos w=1u l=0.13u
xms7n5 s7 s7y s7o vss sg13_lv_nmos w=1u l=0.13u
xms7n4 s7o ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xms7k9 s7p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms7i5 s7xb s7x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms7i6 s7xb s7x vss vss sg13_lv_nmos w=0.15u l=0.13u
xms7k1 s7x s7xb s7p vdd sg13_lv_pmos w=0.15u l=0.5u
xms7k2 s7x s7xb s7n vss sg13_lv_nmos w=0.15u l=0.5u
xms7i3 s7yb s7y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms7i4 s7yb s7y vss vss sg13_lv_nmos w=0.15u l=0.13u
xms7k3 s7y s7yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms7k4 s7y s7yb s7n vss sg13_lv_nmos w=0.15u l=0.5u
xms7i1 s7b s7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms7i2 s7b s7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms7k5 s7 s7b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xms7k6 s7 s7b vss vss sg13_lv_nmos w=0.15u l=0.5u

* word latch
* q0 takes the oldest bit. it captures on the falling edge of wclk and the logic on the rising one
* the output inverters hold the latch outputs through their keepers
xmw0p1 w0p s7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw0p2 w0x wckb w0p vdd sg13_lv_pmos w=1u l=0.13u
xmw0n1 w0x s7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw0p3 w0y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw0n2 w0y w0x w0n vss sg13_lv_nmos w=1u l=0.13u
xmw0n3 w0n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw0p4 w0 w0y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw0n5 w0 w0y w0o vss sg13_lv_nmos w=1u l=0.13u
xmw0n4 w0o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw0k9 w0p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw0i5 w0xb w0x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw0i6 w0xb w0x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw0k1 w0x w0xb w0p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw0k2 w0x w0xb w0n vss sg13_lv_nmos w=0.15u l=0.5u
xmw0i3 w0yb w0y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw0i4 w0yb w0y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw0k3 w0y w0yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw0k4 w0y w0yb w0n vss sg13_lv_nmos w=0.15u l=0.5u
xmw0k5 w0 q0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw0k6 w0 q0 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw1p1 w1p s6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw1p2 w1x wckb w1p vdd sg13_lv_pmos w=1u l=0.13u
xmw1n1 w1x s6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw1p3 w1y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw1n2 w1y w1x w1n vss sg13_lv_nmos w=1u l=0.13u
xmw1n3 w1n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw1p4 w1 w1y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw1n5 w1 w1y w1o vss sg13_lv_nmos w=1u l=0.13u
xmw1n4 w1o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw1k9 w1p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw1i5 w1xb w1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw1i6 w1xb w1x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw1k1 w1x w1xb w1p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw1k2 w1x w1xb w1n vss sg13_lv_nmos w=0.15u l=0.5u
xmw1i3 w1yb w1y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw1i4 w1yb w1y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw1k3 w1y w1yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw1k4 w1y w1yb w1n vss sg13_lv_nmos w=0.15u l=0.5u
xmw1k5 w1 b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw1k6 w1 b1 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw2p1 w2p s5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw2p2 w2x wckb w2p vdd sg13_lv_pmos w=1u l=0.13u
xmw2n1 w2x s5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw2p3 w2y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw2n2 w2y w2x w2n vss sg13_lv_nmos w=1u l=0.13u
xmw2n3 w2n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw2p4 w2 w2y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw2n5 w2 w2y w2o vss sg13_lv_nmos w=1u l=0.13u
xmw2n4 w2o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw2k9 w2p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw2i5 w2xb w2x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw2i6 w2xb w2x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw2k1 w2x w2xb w2p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw2k2 w2x w2xb w2n vss sg13_lv_nmos w=0.15u l=0.5u
xmw2i3 w2yb w2y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw2i4 w2yb w2y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw2k3 w2y w2yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw2k4 w2y w2yb w2n vss sg13_lv_nmos w=0.15u l=0.5u
xmw2k5 w2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw2k6 w2 q2 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw3p1 w3p s4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw3p2 w3x wckb w3p vdd sg13_lv_pmos w=1u l=0.13u
xmw3n1 w3x s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw3p3 w3y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw3n2 w3y w3x w3n vss sg13_lv_nmos w=1u l=0.13u
xmw3n3 w3n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw3p4 w3 w3y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw3n5 w3 w3y w3o vss sg13_lv_nmos w=1u l=0.13u
xmw3n4 w3o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw3k9 w3p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw3i5 w3xb w3x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw3i6 w3xb w3x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw3k1 w3x w3xb w3p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw3k2 w3x w3xb w3n vss sg13_lv_nmos w=0.15u l=0.5u
xmw3i3 w3yb w3y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw3i4 w3yb w3y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw3k3 w3y w3yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw3k4 w3y w3yb w3n vss sg13_lv_nmos w=0.15u l=0.5u
xmw3k5 w3 b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw3k6 w3 b3 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw4p1 w4p s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw4p2 w4x wckb w4p vdd sg13_lv_pmos w=1u l=0.13u
xmw4n1 w4x s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw4p3 w4y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw4n2 w4y w4x w4n vss sg13_lv_nmos w=1u l=0.13u
xmw4n3 w4n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw4p4 w4 w4y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw4n5 w4 w4y w4o vss sg13_lv_nmos w=1u l=0.13u
xmw4n4 w4o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw4k9 w4p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw4i5 w4xb w4x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw4i6 w4xb w4x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw4k1 w4x w4xb w4p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw4k2 w4x w4xb w4n vss sg13_lv_nmos w=0.15u l=0.5u
xmw4i3 w4yb w4y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw4i4 w4yb w4y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw4k3 w4y w4yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw4k4 w4y w4yb w4n vss sg13_lv_nmos w=0.15u l=0.5u
xmw4k5 w4 q4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw4k6 w4 q4 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw5p1 w5p s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw5p2 w5x wckb w5p vdd sg13_lv_pmos w=1u l=0.13u
xmw5n1 w5x s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw5p3 w5y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw5n2 w5y w5x w5n vss sg13_lv_nmos w=1u l=0.13u
xmw5n3 w5n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw5p4 w5 w5y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw5n5 w5 w5y w5o vss sg13_lv_nmos w=1u l=0.13u
xmw5n4 w5o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw5k9 w5p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw5i5 w5xb w5x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw5i6 w5xb w5x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw5k1 w5x w5xb w5p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw5k2 w5x w5xb w5n vss sg13_lv_nmos w=0.15u l=0.5u
xmw5i3 w5yb w5y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw5i4 w5yb w5y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw5k3 w5y w5yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw5k4 w5y w5yb w5n vss sg13_lv_nmos w=0.15u l=0.5u
xmw5k5 w5 b5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw5k6 w5 b5 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw6p1 w6p s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw6p2 w6x wckb w6p vdd sg13_lv_pmos w=1u l=0.13u
xmw6n1 w6x s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw6p3 w6y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw6n2 w6y w6x w6n vss sg13_lv_nmos w=1u l=0.13u
xmw6n3 w6n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw6p4 w6 w6y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw6n5 w6 w6y w6o vss sg13_lv_nmos w=1u l=0.13u
xmw6n4 w6o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw6k9 w6p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw6i5 w6xb w6x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw6i6 w6xb w6x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw6k1 w6x w6xb w6p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw6k2 w6x w6xb w6n vss sg13_lv_nmos w=0.15u l=0.5u
xmw6i3 w6yb w6y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw6i4 w6yb w6y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw6k3 w6y w6yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw6k4 w6y w6yb w6n vss sg13_lv_nmos w=0.15u l=0.5u
xmw6k5 w6 q6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw6k6 w6 q6 vss vss sg13_lv_nmos w=0.15u l=0.5u

xmw7p1 w7p s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw7p2 w7x wckb w7p vdd sg13_lv_pmos w=1u l=0.13u
xmw7n1 w7x s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw7p3 w7y wckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw7n2 w7y w7x w7n vss sg13_lv_nmos w=1u l=0.13u
xmw7n3 w7n wckb vss vss sg13_lv_nmos w=1u l=0.13u
xmw7p4 w7 w7y vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw7n5 w7 w7y w7o vss sg13_lv_nmos w=1u l=0.13u
xmw7n4 w7o wckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw7k9 w7p wclk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmw7i5 w7xb w7x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw7i6 w7xb w7x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw7k1 w7x w7xb w7p vdd sg13_lv_pmos w=0.15u l=0.5u
xmw7k2 w7x w7xb w7n vss sg13_lv_nmos w=0.15u l=0.5u
xmw7i3 w7yb w7y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmw7i4 w7yb w7y vss vss sg13_lv_nmos w=0.15u l=0.13u
xmw7k3 w7y w7yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw7k4 w7y w7yb w7n vss sg13_lv_nmos w=0.15u l=0.5u
xmw7k5 w7 b7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmw7k6 w7 b7 vss vss sg13_lv_nmos w=0.15u l=0.5u

* outputs
* even outputs arrive inverted and get one stage, odd ones two
xmpq0 q0 w0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq0 q0 w0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpb1 b1 w1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnb1 b1 w1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq1 q1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq1 q1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq2 q2 w2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq2 q2 w2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpb3 b3 w3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnb3 b3 w3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq3 q3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq3 q3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq4 q4 w4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq4 q4 w4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpb5 b5 w5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnb5 b5 w5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq5 q5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq5 q5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq6 q6 w6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq6 q6 w6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpb7 b7 w7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnb7 b7 w7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpq7 q7 b7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnq7 q7 b7 vss vss sg13_lv_nmos w=0.5u l=0.13u

cw_ckb ckb vss 6f
cw_wckb wckb vss 6f
cw_dbuf dbuf vss 1f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_s5 s5 vss 1f
cw_s6 s6 vss 1f
cw_s7 s7 vss 1f
cw_w0 w0 vss 1f
cw_w1 w1 vss 1f
cw_w2 w2 vss 1f
cw_w3 w3 vss 1f
cw_w4 w4 vss 1f
cw_w5 w5 vss 1f
cw_w6 w6 vss 1f
cw_w7 w7 vss 1f

* start the operating point from one stable state, away from the balance point of the keepers
.nodeset v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(s6)=0 v(s7)=0
.nodeset v(w0)=0 v(w1)=0 v(w2)=0 v(w3)=0 v(w4)=0 v(w5)=0 v(w6)=0 v(w7)=0
.ends tspc_demux8
