.subckt rx_term padp padn vtt vcc vss

* termination legs, 50 ohm at typical
xrtp padp vtt vss rppd w=10u l=1.655u b=0
xrtn padn vtt vss rppd w=10u l=1.655u b=0

* vtt divider at 0.8 vcc (about vcc - 0.5 v)
* at 0.76 vcc (vcc - 0.6 v) the off side of the ctle pair reaches 1.63 v of vce at fast, and at
* 0.84 vcc the code 7 edge overshoot forward-biases its base-collector junction by 0.34 v
xrdt vcc vtt vss rppd w=1u l=7.5u b=0
xrdb vtt vss vss rppd w=1u l=31u b=0
xcvt vtt vss cap_cmim w=20u l=20u

* esd
xdpp vcc padp vss diodevdd_2kv
xdnp vcc padp vss diodevss_2kv
xdpn vcc padn vss diodevdd_2kv
xdnn vcc padn vss diodevss_2kv

* bond pads, estimate
cw_padp padp vss 200f
cw_padn padn vss 200f
cw_vtt vtt vss 5f
.ends rx_term
