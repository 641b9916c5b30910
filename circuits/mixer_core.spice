* Current-injection Gilbert core
.subckt mixer_core rfp rfn lop lon ifp ifn vbinj vbinjc vbsink vdd vss

* TRANSCONDUCTOR
* 1.5 mA a side in 15 units of two 1.4 um fingers, 1/30 of a side per finger as in the bias replica,
* gm/ID 9 (make sizing: 43 um a side)
* Units are kept under 3 um each because the models bin on total width, so the replica finger shares their bin.
xtcp1 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp2 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp3 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp4 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp5 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp6 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp7 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp8 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp9 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp10 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp11 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp12 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp13 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp14 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcp15 sp rfp degp vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn1 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn2 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn3 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn4 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn5 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn6 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn7 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn8 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn9 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn10 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn11 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn12 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn13 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn14 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xtcn15 sn rfn degn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76

* SINKS
* 1.5 mA a side in 15 units, 100 uA a unit as in the bias replica
* The sinks fix the sum of each side's current, so the transconductor's second-order common mode
* sees the sinks' output resistance instead of the degeneration.
* L 0.5 and five 5 um fingers a unit for a saturation voltage near 0.13 V at the 0.2 V that the source sits at
xskp1 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp2 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp3 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp4 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp5 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp6 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp7 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp8 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp9 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp10 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp11 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp12 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp13 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp14 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskp15 degp vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn1 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn2 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn3 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn4 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn5 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn6 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn7 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn8 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn9 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn10 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn11 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn12 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn13 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn14 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45
xskn15 degn vbsink vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=3.625 pd=31.74 ps=26.45

* DEGENERATION
* five 600 ohm units a side from each source to a floating middle, 240 ohm between the sources,
* which carry no DC, so their heads and mismatch no longer move the quad current
xrdp1 degp degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdp2 degp degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdp3 degp degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdp4 degp degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdp5 degp degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdn1 degn degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdn2 degn degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdn3 degn degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdn4 degn degm sky130_fd_pr__res_generic_po w=2 l=26.28
xrdn5 degn degm sky130_fd_pr__res_generic_po w=2 l=26.28

* INJECTION
* 1 mA a side in 58 fingers against 12 in the replica, L 1 and 0.4 V overdrive for a gm near 5 mS,
* gm/ID 5 (make sizing: 206 um)
* The overdrive is 0.1 V under the first choice to leave the cascode in saturation when fast and hot at 1.7 V.
xinjp injp vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208.8 l=1 nf=58 ad=31.0 as=31.0 pd=231.4 ps=231.4
xinjn injn vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208.8 l=1 nf=58 ad=31.0 as=31.0 pd=231.4 ps=231.4
* low-threshold cascode in its own well, so its gate bias stays above ground at ss and only its drain reaches the source node
xcasp sp vbinjc injp injp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.5
xcasn sn vbinjc injn injn sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.5

* QUAD
* 0.5 mA a side at an overdrive near 0.1 V, sources on the inner diffusions to keep the source node small,
* gm/ID 14.5 at the crossing (make sizing: 23 um)
* Low-threshold devices: the kit gives them about 20 dB less gate-referred flicker at 1 MHz than
* nfet_01v8 at the same size and current, and the quad's flicker sets the noise rows.
xq1 ifn lop sp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=8 ad=5.22 as=3.48 pd=39.48 ps=26.32
xq2 ifp lon sp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=8 ad=5.22 as=3.48 pd=39.48 ps=26.32
xq3 ifp lop sn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=8 ad=5.22 as=3.48 pd=39.48 ps=26.32
xq4 ifn lon sn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=8 ad=5.22 as=3.48 pd=39.48 ps=26.32

* No wire loads here: the drawn core's extraction gives them.
.ends mixer_core
