Capsiro front end: pad, LNA and balun into the transconductor gates
.include ../circuits/coil.spice
.include ../circuits/rf_pad.spice
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_load.spice

* SUPPLIES
vddlna vddl 0 {vdd}
vddbal vddb 0 {vdd}
vddmix vddm 0 {vdd}

* BIAS STAND-INS
ibn vddl vbn 50u
ibcas vddl vcas 50u
ibcs vddb vbcs 50u
ibcg vddb vbcg 50u
vbtc vbtc 0 0.95

* MIXER BIAS STAND-INS
* Diode copies of the injection pair and its cascode, LO gates held at the buffer's common mode
iinj vbinj 0 25u
xrinj vbinj vbinj vddm vddm sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
iinjc vbinjc 0 12.5u
xrinjc vbinjc vbinjc vddm vddm sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
vlop lop 0 {vdd-0.35}
vlon lon 0 {vdd-0.35}

* SOURCE
* An AC amplitude of 2 makes the available voltage 1 V.
vrf src 0 dc 0 ac 2
rs src rf 50

* CHAIN
xpad rf die 0 rf_pad
xlna die lnaout vddl vbn vcas vddl 0 lna
xbalun lnaout rfp rfn vbcs vbcg vbtc vddb 0 balun
xmix rfp rfn lop lon ifp ifn vbinj vbinjc vddm 0 mixer_core
xload ifp ifn vddm mixer_load

.control
set num_threads=1
save v(vddl) v(vddb) v(rf) v(src) v(rfp) v(rfn) v(lnaout) v(vbn) v(vcas) v(vbcs) v(vbcg) v(xlna.mid) v(xbalun.scg) i(vddlna) i(vddbal)

* OPERATING POINT
* The 50 uA stand-ins feed the replicas from the same supply, so they are taken off.
op
let lna_ma = -i(vddlna)*1000 - 0.1
let balun_ma = -i(vddbal)*1000 - 0.1
let vcas_room = v(vddl) - v(vcas)
let vbcg_room = v(vddb) - v(vbcg)
print lna_ma balun_ma vcas_room vbcg_room
print v(vbn) v(vbcs) v(xlna.mid) v(xbalun.scg)

* MATCH IN BAND
ac lin 121 2.11e9 2.17e9
let s11 = db(v(rf) - 1)
meas ac s11_db max s11

* GAIN AND BALANCE
ac lin 41 2.0e9 2.3e9
let gain = db(v(rfp) - v(rfn))
let imbalance = db(v(rfp)/v(rfn))
let skew = 180/pi*ph(-v(rfp)/v(rfn))
let lnagain = db(v(lnaout))
meas ac gain_db find gain at=2.15e9
meas ac lna_gain_db find lnagain at=2.15e9
meas ac amp_error_db find imbalance at=2.15e9
meas ac phase_error_deg find skew at=2.15e9
meas ac amp_error_low find imbalance at=2.11e9
meas ac amp_error_high find imbalance at=2.17e9
meas ac phase_error_low find skew at=2.11e9
meas ac phase_error_high find skew at=2.17e9

* NOISE
* The source resistor sits at the corner temperature here, so nf_db is referred to it and not to 290 K.
delete all
noise v(rfp,rfn) vrf lin 1 2.14e9 2.14e9 1
let nf_db = db(onoise_spectrum/onoise_rs)
print nf_db
.endc
.end
