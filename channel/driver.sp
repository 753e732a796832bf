.subckt channel_driver padp padn gnd file="driver.pwl"

* pwl stimulus, open-circuit p and n
* filesource puts no breakpoints at the corners of its file, so the deck must cap the transient step (1 ps)
asource [%vd(srcp gnd) %vd(srcn gnd)] pwl_file
.model pwl_file filesource (file={file} amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* source impedance
rsrcp srcp padp 50
rsrcn srcn padn 50

* bond pads
cpadp padp gnd 200f
cpadn padn gnd 200f

.ends channel_driver
