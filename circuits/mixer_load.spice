* Mixer load resistors
.subckt mixer_load ifp ifn vdd
* 900 ohm: 0.5 V drop at 0.55 mA, pole near 170 MHz with the 1 pF load
xrlp vdd ifp vdd sky130_fd_pr__res_high_po w=2 l=4.3
xrln vdd ifn vdd sky130_fd_pr__res_high_po w=2 l=4.3
.ends mixer_load
