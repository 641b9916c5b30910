* Bias: cascoded mirrors from the 50 uA reference, and replicas for the mixer and LO buffer
.subckt bias iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vbsink vblo vbtail vdd vss

* NMOS REFERENCE
* 5 kohm holds the cascode gate (iref) 0.25 V above the mirror gate, so every sink works down to about 0.35 V
* L 2 mirror devices for matching, cascodes at L 0.5 with the lower threshold
xrnref iref ngate vss sky130_fd_pr__res_high_po w=0.5 l=6.42
xncref ngate iref nref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnmref nref ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS MASTER
* 6 kohm on the PMOS side leaves 0.3 V across the mirror devices
* Low-threshold PMOS keep pgate high enough for the cascoded sink below it at ss and -20 C.
xnmpm npm ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncpm vpc iref npm vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrpm pgate vpc vss sky130_fd_pr__res_high_po w=0.5 l=7.92
xpcpm pgate vpc ppm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpmpm ppm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* LNA AND BALUN OUTPUTS
* 50 uA each, held from 0.4 V to VDD - 0.45 V
xpmbn pbn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpcbn vbn vpc pbn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpmcas pcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpccas vcas vpc pcas vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpmbcs pbcs pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpcbcs vbcs vpc pbcs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpmbcg pbcg pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpcbcg vbcg vpc pbcg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* TRANSCONDUCTOR REPLICA
* four transconductor fingers at 200 uA over two strings of three degeneration units, 2/15 of a side
* It sets the transconductor's gate, and with it the sinks' drain near 0.2 V. The sinks set the current.
xpmtc ptc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xpctc vbtc vpc ptc vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9
* 3 kohm drops the replica's drain to the 0.35 V that the transconductor sees, so DIBL does not skew the ratio
xrtcs vbtc tcrd vss sky130_fd_pr__res_high_po w=2 l=16.89
* two units exactly like the transconductor's, so they share its model bin
xtcr1 tcrd vbtc tcr1 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcr2 tcrd vbtc tcr1 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xrtcr1 tcr1_a tcr1_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr1a tcr1 tcr1_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr1b tcr1_b tcr2 mrcp1 m=10
xrtcr2 tcr2_a tcr2_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr2a tcr2 tcr2_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr2b tcr2_b tcr3 mrcp1 m=10
xrtcr3 tcr3_a tcr3_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr3a tcr3 tcr3_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr3b tcr3_b vss mrcp1 m=10
xrtcr4 tcr4_a tcr4_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr4a tcr1 tcr4_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr4b tcr4_b tcr5 mrcp1 m=10
xrtcr5 tcr5_a tcr5_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr5a tcr5 tcr5_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr5b tcr5_b tcr6 mrcp1 m=10
xrtcr6 tcr6_a tcr6_b sky130_fd_pr__res_generic_po w=2 l=26.28
rhtcr6a tcr6 tcr6_a mrcp1 m=10 $ head, 2 rows of 5 contacts
rhtcr6b tcr6_b vss mrcp1 m=10

* INJECTION REPLICA
* 200 uA from the NMOS reference, so the injection, like the sinks, is a mirror of iref alone
* A copy of the transconductor replica set it before the sinks, and its small devices then moved
* the injection alone, about 50 uA of quad current over the seeds.
xnminj1 ninj ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnminj2 ninj ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnminj3 ninj ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnminj4 ninj ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncinj1 vbinj iref ninj vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncinj2 vbinj iref ninj vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncinj3 vbinj iref ninj vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncinj4 vbinj iref ninj vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 12 of the injection's 58 fingers at 200 uA, so the quad keeps near 0.56 mA, the middle of its window
* Fingers 2.3% wider than the core's, trimmed so the seeds at ss_m20C_1v70 and ff_m20C_1v90 sit as far inside the window.
xpinj pinj vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44.2 l=1 nf=12 ad=6.31 as=7.89 pd=47 ps=58.7
* cascode replica at the cascode's current density
xpcinj vbinj vbinjc pinj pinj sky130_fd_pr__pfet_01v8_lvt w=24.8 l=0.35 nf=4 ad=3.6 as=5.4 pd=27.4 ps=39.6

* SINK GATE
* four transconductor units over four sink units at 100 uA each, the core's density, with the sinks'
* gate on the units' drain, so the replica sinks sit at the core's source voltage and not at their Vgs
* Four units, because this replica's mismatch moves both sides' sink current, and with it the quad current three times larger.
xpmsk psk pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=37.12 as=39.44 pd=265.2 ps=281.8
xpcsk vbsink vpc psk vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xtcs1 vbsink vbtc skd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcs2 vbsink vbtc skd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcs3 vbsink vbtc skd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcs4 vbsink vbtc skd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xskr1 skd vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xskr2 skd vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xskr3 skd vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xskr4 skd vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* INJECTION CASCODE GATE
* One injection finger at twice its density, so vbinjc sits an overdrive and a half under VDD
* and the injection keeps its margin as its threshold moves. A resistor drop here followed the
* poly corner instead and starved the injection at ff.
xpinjc vbinjc vbinjc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xnminjc ninjc ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncinjc vbinjc iref ninjc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* LO PAIR GATE
* pair replica over 6 kohm, leaving about 0.3 V on the tail
xpmlo plo pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpclo vblo vpc plo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xlor vblo vblo lor vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrlor lor vss vss sky130_fd_pr__res_high_po w=0.5 l=7.92

* LO TAIL
* tail replica at 1/50 under a pair replica on vblo, so its drain sits where the tail's does
xpmtl ptl pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpctl vbtail vpc ptl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtlp vbtail vblo tlr vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtlr tlr vbtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
