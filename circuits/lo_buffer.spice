* LO buffer: a pre-amplifier and a limiting pair whose edges are set by the tail current into the gate node
.subckt lo_buffer lo lop lon vblo vbtail vdd vss

* INPUT NETWORK
* 50 ohm AC termination at the pin, 10 pF so the MIM adds under 8 ohm of reactance
xrterm term_a term_b sky130_fd_pr__res_generic_po w=10 l=9.79 $ 50 ohm with its heads
rhterma lo term_a mrcp1 m=87 $ head, 3 rows of 29 contacts
rhtermb term_b term mrcp1 m=87
xcterm term vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 35 kohm gate bias, so a pin held through 50 ohm barely moves vblo
xrbias lo vblo vss sky130_fd_pr__res_high_po w=0.5 l=40
* reference gate held at AC ground
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrref ref vblo vss sky130_fd_pr__res_high_po w=0.5 l=3.4

* PRE-AMPLIFIER
* 0.25 mA a side at gm/ID near 14, gain near 3 into the limiter's gates, and it limits from about -4 dBm,
* so the limiter's drive moves by about a tenth over -5 to +5 dBm at the pin
xa1p d1n lo t1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xa1n d1p ref t1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 1.2 kohm: 0.3 V drop sets the limiter's gates, which keeps its tail 0.4 V above ground at ss and -20 C
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2 l=6
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2 l=6
* 0.5 mA at a fifth of the tail's width, same fingers
xt1 t1 vbtail vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=0.5 nf=4 ad=2.494 as=3.741 pd=18.36 ps=27.54

* LIMITER
* 1 mA a side, twice the first pair's width per side so it switches fully on the pre-amplifier's swing
xinp lon d1p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xinn lop d1n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 280 ohm: 1 mA leaves the quad gates where the mixer needs them, and 0.56 V of full swing
* keeps the edge a ramp of the tail current into the gate node rather than a settled RC step
xrlp vdd lop vss sky130_fd_pr__res_high_po w=6 l=3.78
xrln vdd lon vss sky130_fd_pr__res_high_po w=6 l=3.78
* 2 mA at 40 times the bias replica, four fifths of the old single tail
xtail tail vbtail vss vss sky130_fd_pr__nfet_01v8 w=68.8 l=0.5 nf=16 ad=9.976 as=11.223 pd=73.44 ps=82.62

* EDGE CAPACITORS
* about 0.45 pF from each quad gate to ground: the tail current over the gate node sets the crossing slope
* near the mixer's design at every drive, and ground caps, unlike one across the gates, also hold the
* common mode that the limiter's tail pulls at each crossing
xcgp lop vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcgn lon vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* WIRE LOADS
cwlop lop vss 20f
cwlon lon vss 20f
.ends lo_buffer
