* a drawn core as extraction writes it: fingers apart, new names, wiring capacitors, a tied dummy
.subckt mixer_core rfp rfn lop lon ifp ifn vbinj vbinjc vbsink vdd vss
X0 ifn lop sp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.18
X1 ifn lop sp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.18
X2 ifp lon sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.18
X3 ifp lop sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.18
X4 ifn lon sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.18
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18
X6 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15
X7 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15
X8 injp vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1
X9 injn vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1
X10 sp vbinjc injp injp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X11 sn vbinjc injn injn sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X12 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X13 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
R0 degp degm sky130_fd_pr__res_generic_po w=1 l=13.14
R1 degn degm sky130_fd_pr__res_generic_po w=1 l=13.14
C0 sp vss 4.5f
C1 sp lop 0.5fF
C2 sn vss 5.1f
.ends
