Capsiro S-parameters with the gain pin at 0 V: S11 at the RF pin, K and delta from the pin to the transconductor gates
* Written by python -m capsiro.sparam --low-gain-deck from benches/sparam.sp; edit that deck, not this one.
* The gain pin is held at 0 V, the low-gain state.
.include ../circuits/capsiro_i.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF PORT
* An AC amplitude of 1 gives S11 = 2 v(rf) - 1.
vrf rfsrc 0 dc 0 ac 1
rs rfsrc rf 50

* LO AT ITS DC LEVEL
* The bench DC block lets the pin settle at the buffer's own bias.
vlo losrc 0 dc 0
rlo losrc lox 50
clo lox lo 100p

* DEVICE
xdut rf lo iref 0 ifp ifn vdd 0 capsiro_i
cifp ifp 0 1p
cifn ifn 0 1p

* INJECTION PORTS
* Port 2 is the differential voltage across the transconductor gates, driven by a balanced current.
iport1 0 rf dc 0 ac 0
iport2p 0 xdut.rfp dc 0 ac 0
iport2n xdut.rfn 0 dc 0 ac 0

.control
set num_threads=1
save v(rf) v(xdut.rfp) v(xdut.rfn)

* S11 IN BAND
ac lin 121 2.11e9 2.17e9
let s11 = 2*v(rf) - 1
let balun_p = 1*v(xdut.rfp)
let balun_n = 1*v(xdut.rfn)
write sparam.raw s11 balun_p balun_n
set appendwrite

* S11 FROM 1.5 TO 3 GHZ
* A plot of its own, so that s11_db is still read from the in-band sweep alone.
ac lin 301 1.5e9 3e9
let s11_wide = 2*v(rf) - 1
write sparam.raw s11_wide

* Z PARAMETERS
* The 50 ohm source is lifted to leave port 1 open, while the pin keeps a DC path.
alter @vrf[acmag] = 0
alter @rs[resistance] = 1e12
alter @iport1[acmag] = 1
ac dec 200 0.1e9 10e9
* A bare copy of a node voltage is written under its node name, so each copy is scaled by 1.
let z11 = 1*v(rf)
let z21 = v(xdut.rfp) - v(xdut.rfn)
write sparam.raw z11 z21

alter @iport1[acmag] = 0
alter @iport2p[acmag] = 1
alter @iport2n[acmag] = 1
ac dec 200 0.1e9 10e9
let z12 = 1*v(rf)
let z22 = v(xdut.rfp) - v(xdut.rfn)
write sparam.raw z12 z22
rusage time
.endc
.end
