* generic poly resistors with a missing head, a part row and a head over 5% of its body
.subckt heads a b c d e f vss
xr1 a1 b sky130_fd_pr__res_generic_po w=2 l=26.28
rh1a a a1 mrcp1 m=10
xr2 c1 d1 sky130_fd_pr__res_generic_po w=2 l=26.28
rh2a c c1 mrcp1 m=3
rh2b d1 d mrcp1 m=10
xr3 e1 f1 sky130_fd_pr__res_generic_po w=2 l=2
rh3a e e1 mrcp1 m=5
rh3b f1 f mrcp1 m=5
.ends
