.subckt tspc_div clk div8 div16 vdd vss

* clock inverter
* the whole divider runs on the falling edge of clk. wclk then lags a falling edge by the retiming stage
* and the buffers, 0.2 to 0.4 ns, which puts the word latch capture between two shift register updates
xmpck clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnck clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* ripple divide-by-two stages
* tspc stages after "A 1.25 to 6 Gbps Burst-Mode Clock and Data Recovery Circuit" (Hsu), Appendix B.1.
* each stage feeds its output back to its input and toggles on every edge, so no state can hold it and the
* chain starts from any power-up state. weak keepers hold every dynamic node while the clock is stopped,
* and the inverter after each stage holds its output
xmap1 ap half vdd vdd sg13_lv_pmos w=1u l=0.13u ; stacked pair twice the nmos, so x rises as fast as it falls
xmap2 ax clkb ap vdd sg13_lv_pmos w=1u l=0.13u
xman1 ax half vss vss sg13_lv_nmos w=0.5u l=0.13u
xmap3 ay clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xman2 ay ax an vss sg13_lv_nmos w=1u l=0.13u
xman3 an clkb vss vss sg13_lv_nmos w=1u l=0.13u
xmap4 half ay vdd vdd sg13_lv_pmos w=1u l=0.13u
xman5 half ay ao vss sg13_lv_nmos w=1u l=0.13u ; output pull-down no stronger than the y discharge, which keeps the dip on a held one shallow
xman4 ao clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmak9 ap clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds p at vdd with the clock high, so an input edge cannot lift it past the lv limit
xmai5 axb ax vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmai6 axb ax vss vss sg13_lv_nmos w=0.15u l=0.13u
xmak1 ax axb ap vdd sg13_lv_pmos w=0.15u l=0.5u ; x held high
xmak2 ax axb an vss sg13_lv_nmos w=0.15u l=0.5u ; x held low, through n, so only with the clock high
xmai3 ayb ay vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmai4 ayb ay vss vss sg13_lv_nmos w=0.15u l=0.13u
xmak3 ay ayb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; y held by its own inverter
xmak4 ay ayb an vss sg13_lv_nmos w=0.15u l=0.5u
xmak5 half chalf vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; out held with the clock low
xmak6 half chalf vss vss sg13_lv_nmos w=0.15u l=0.5u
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
xmbk9 bp half vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmbi5 bxb bx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbi6 bxb bx vss vss sg13_lv_nmos w=0.15u l=0.13u
xmbk1 bx bxb bp vdd sg13_lv_pmos w=0.15u l=0.5u
xmbk2 bx bxb bn vss sg13_lv_nmos w=0.15u l=0.5u
xmbi3 byb by vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbi4 byb by vss vss sg13_lv_nmos w=0.15u l=0.13u
xmbk3 by byb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmbk4 by byb bn vss sg13_lv_nmos w=0.15u l=0.5u
xmbk5 quarter cquarter vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmbk6 quarter cquarter vss vss sg13_lv_nmos w=0.15u l=0.5u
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
xmck9 cp quarter vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmci5 cxb cx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmci6 cxb cx vss vss sg13_lv_nmos w=0.15u l=0.13u
xmck1 cx cxb cp vdd sg13_lv_pmos w=0.15u l=0.5u
xmck2 cx cxb cn vss sg13_lv_nmos w=0.15u l=0.5u
xmci3 cyb cy vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmci4 cyb cy vss vss sg13_lv_nmos w=0.15u l=0.13u
xmck3 cy cyb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmck4 cy cyb cn vss sg13_lv_nmos w=0.15u l=0.5u
xmck5 eighth ceighth vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmck6 eighth ceighth vss vss sg13_lv_nmos w=0.15u l=0.5u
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
xmdk9 dp eighth vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdi5 dxb dx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdi6 dxb dx vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdk1 dx dxb dp vdd sg13_lv_pmos w=0.15u l=0.5u
xmdk2 dx dxb dn vss sg13_lv_nmos w=0.15u l=0.5u
xmdi3 dyb dy vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdi4 dyb dy vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdk3 dy dyb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmdk4 dy dyb dn vss sg13_lv_nmos w=0.15u l=0.5u
xmdk5 sixteenth sixteenth1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmdk6 sixteenth sixteenth1 vss vss sg13_lv_nmos w=0.15u l=0.5u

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
xmrk9 rp clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmri5 rxb rx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmri6 rxb rx vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrk1 rx rxb rp vdd sg13_lv_pmos w=0.15u l=0.5u
xmrk2 rx rxb rn vss sg13_lv_nmos w=0.15u l=0.5u
xmri3 ryb ry vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmri4 ryb ry vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrk3 ry ryb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmrk4 ry ryb rn vss sg13_lv_nmos w=0.15u l=0.5u
xmrk5 word word1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmrk6 word word1 vss vss sg13_lv_nmos w=0.15u l=0.5u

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

* start the operating point from one stable state, away from the balance point of the keepers
.nodeset v(half)=0 v(quarter)=0 v(eighth)=0 v(sixteenth)=0 v(word)=0
.ends tspc_div
