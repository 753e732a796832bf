.subckt tspc_div clk div8 div16 vdd vss

* clock inverter
* the whole divider runs on the falling edge of clk. wclk then lags a falling edge by the retiming stage
* and the buffers, 0.2 to 0.4 ns, which puts the word latch capture between two shift register updates
xmpck clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnck clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* ripple divide-by-two stages
* tspc stages after "A 1.25 to 6 Gbps Burst-Mode Clock and Data Recovery Circuit" (Hsu), Appendix B.1.
* each stage feeds its output back to its input and toggles on every edge, so no state can hold it and the
* chain starts from any power-up state
xmap1 ap half vdd vdd sg13_lv_pmos w=1u l=0.13u ; stacked pair twice the nmos, so x rises as fast as it falls
xmap2 ax clkb ap vdd sg13_lv_pmos w=1u l=0.13u
xman1 ax half vss vss sg13_lv_nmos w=0.5u l=0.13u
xmap3 ay clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xman2 ay ax an vss sg13_lv_nmos w=1u l=0.13u
xman3 an clkb vss vss sg13_lv_nmos w=1u l=0.13u
xmap4 half ay vdd vdd sg13_lv_pmos w=1u l=0.13u
xman5 half ay ao vss sg13_lv_nmos w=1u l=0.13u ; output pull-down no stronger than the y discharge, which keeps the dip on a held one shallow
xman4 ao clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpca chalf half vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnca chalf half vss vss sg13_lv_nmos w=0.5u l=0.13u

xmbp1 bp quarter vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbp2 bx chalf bp vdd sg13_lv_pmos w=1u l=0.13u
xmbn1 bx quarter vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbp3 by chalf vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbn2 by bx bn vss sg13_lv_nmos w=1u l=0.13u
xmbn3 bn chalf vss vss sg13_lv_nmos w=1u l=0.13u
xmbp4 quarter by vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbn5 quarter by bo vss sg13_lv_nmos w=1u l=0.13u
xmbn4 bo chalf vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcb cquarter quarter vdd vdd sg13_lv_pmos w=1u l=0.13u
xmncb cquarter quarter vss vss sg13_lv_nmos w=0.5u l=0.13u

xmcp1 cp eighth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcp2 cx cquarter cp vdd sg13_lv_pmos w=1u l=0.13u
xmcn1 cx eighth vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcp3 cy cquarter vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcn2 cy cx cn vss sg13_lv_nmos w=1u l=0.13u
xmcn3 cn cquarter vss vss sg13_lv_nmos w=1u l=0.13u
xmcp4 eighth cy vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcn5 eighth cy co vss sg13_lv_nmos w=1u l=0.13u
xmcn4 co cquarter vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcc ceighth eighth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmncc ceighth eighth vss vss sg13_lv_nmos w=0.5u l=0.13u

xmdp1 dp sixteenth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdp2 dx ceighth dp vdd sg13_lv_pmos w=1u l=0.13u
xmdn1 dx sixteenth vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdp3 dy ceighth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdn2 dy dx dn vss sg13_lv_nmos w=1u l=0.13u
xmdn3 dn ceighth vss vss sg13_lv_nmos w=1u l=0.13u
xmdp4 sixteenth dy vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdn5 sixteenth dy do vss sg13_lv_nmos w=1u l=0.13u
xmdn4 do ceighth vss vss sg13_lv_nmos w=0.5u l=0.13u

* retiming
* the ripple eighth settles up to three stage delays after an edge, well inside one clock period, and a
* stage on clkb gives wclk a delay from clk that does not depend on the ripple
xmrp1 rp eighth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrp2 rx clkb rp vdd sg13_lv_pmos w=1u l=0.13u
xmrn1 rx eighth vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrp3 ry clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrn2 ry rx rn vss sg13_lv_nmos w=1u l=0.13u
xmrn3 rn clkb vss vss sg13_lv_nmos w=1u l=0.13u
xmrp4 word ry vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrn5 word ry ro vss sg13_lv_nmos w=1u l=0.13u
xmrn4 ro clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffers
xmpo8 word1 word vdd vdd sg13_lv_pmos w=2u l=0.13u
xmno8 word1 word vss vss sg13_lv_nmos w=1u l=0.13u
xmpd8 div8 word1 vdd vdd sg13_lv_pmos w=8u l=0.13u ; eight wclk inputs and their wire
xmnd8 div8 word1 vss vss sg13_lv_nmos w=4u l=0.13u
xmpo16 sixteenth1 sixteenth vdd vdd sg13_lv_pmos w=1u l=0.13u
xmno16 sixteenth1 sixteenth vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpd16 div16 sixteenth1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnd16 div16 sixteenth1 vss vss sg13_lv_nmos w=1u l=0.13u

cw_clkb clkb vss 1f
cw_half half vss 1f
cw_quarter quarter vss 1f
cw_eighth eighth vss 1f
cw_sixteenth sixteenth vss 1f
cw_word word vss 1f
cw_word1 word1 vss 1f
cw_sixteenth1 sixteenth1 vss 1f
.ends tspc_div
