Loop broken at a gate, transconductance model
* gm of 1 mS into 10 kohm and 1 pF, back to a gate of 100 kohm and 0.2 pF
.subckt amplifier out
vinj out loop_gate dc 0 ac 0
iinj 0 loop_gate dc 0 ac 0
gstage out 0 loop_gate 0 1m
rout out 0 10k
cout out 0 1p
rin loop_gate 0 100k
cin loop_gate 0 0.2p
.ends amplifier
xloop ret amplifier
.control
set filetype=ascii
alter @v.xloop.vinj[acmag]=1
ac dec 10 1k 10g
write middlebrook_voltage.raw v(ret) v(xloop.loop_gate) i(v.xloop.vinj)
alter @v.xloop.vinj[acmag]=0
alter @i.xloop.iinj[acmag]=1
ac dec 10 1k 10g
write middlebrook_current.raw v(ret) v(xloop.loop_gate) i(v.xloop.vinj)
quit
.endc
.end
