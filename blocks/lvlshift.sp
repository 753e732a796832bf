.subckt lvlshift in out vdd vcc vss

* input inverter at vdd
xmpi inb in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs, hv, sized to win against the pmos latch at 1.14 v of gate drive
xmna na in vss vss sg13_hv_nmos w=3u l=0.45u
xmnb nb inb vss vss sg13_hv_nmos w=3u l=0.45u

* cross-coupled pmos latch at vcc, kept weak
xmpa na nb vcc vcc sg13_hv_pmos w=0.5u l=0.8u
xmpb nb na vcc vcc sg13_hv_pmos w=0.5u l=0.8u

* output buffer at vcc
xmpo out na vcc vcc sg13_hv_pmos w=1u l=0.45u
xmno out na vss vss sg13_hv_nmos w=0.5u l=0.45u

cw_na na vss 1f
cw_nb nb vss 1f
cw_out out vss 2f
.ends lvlshift
