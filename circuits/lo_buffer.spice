* LO buffer: resistively loaded NMOS pair, one gate AC-grounded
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

* PAIR
* 1.25 mA a side, mostly steered by the 0.32 V peak at the pin, gm/ID 6.5 (make sizing: 21 um)
xinp lon lo tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xinn lop ref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 170 ohm: near 0.35 V peak differential
xrlp ldd lop vdd sky130_fd_pr__res_high_po w=6 l=1.85
xrln ldd lon vdd sky130_fd_pr__res_high_po w=6 l=1.85
* 28 ohm with its heads, shared by both loads, lowers the quad-gate common mode by 70 mV without touching the swing
* It was 40 ohm before the sinks, which need 30 mV more of the source node.
* The low-threshold quad sits 0.1 V higher on its gates than a standard one, and the injection cascode needs that back.
xrcm cm_a cm_b sky130_fd_pr__res_generic_po w=20 l=10.91
rhcma vdd cm_a mrcp1 m=174 $ head, 3 rows of 58 contacts
rhcmb cm_b ldd mrcp1 m=174

* TAIL
* 2.5 mA at 50 times the bias replica, W trimmed to 86 because the replica sits in a narrower model bin
* gm/ID 5.3 (make sizing: 86 um)
xtail tail vbtail vss vss sky130_fd_pr__nfet_01v8 w=86 l=0.5 nf=20 ad=12.47 as=13.72 pd=92.62 ps=103.1

* EDGE CAPACITOR
* about 0.1 pF across the quad gates slows the LO edges, so the drawn core's larger source node still follows them
xcedge lop lon sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* WIRE LOADS
cwlop lop vss 20f
cwlon lon vss 20f
.ends lo_buffer
