* Active balun: cascoded common-source and common-gate halves from one input
.subckt balun in outp outn vbcs vbcg vbtc vdd vss

* COMMON SOURCE
xccs in gcs sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF into a gate of about 0.1 pF
xrgcs vbcs gcs vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm
xmcs dcsin gcs vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ 1 mA, 20 times the vbcs replica
xmcscas dcs vbcg dcsin vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ copies the CG device, so both halves see the same drain voltages
xrlcs vdd dcs sky130_fd_pr__res_generic_po w=4 l=16 $ 193 ohm, the CS half lacks the CG body gain and the input divider

* COMMON GATE
* The coupling capacitor works into about 90 ohm, so it must be large to keep the CG phase lead small.
xccg in scg sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF
xmcg dcg vbcg scg vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ 1 mA, its 1/gm loads the LNA output
xmsink scg gsink vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ copies the CS device
xrgsink vbcs gsink vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm
xcgsink gsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, sink gate held quiet
xrlcg vdd dcg sky130_fd_pr__res_generic_po w=4 l=12 $ 145 ohm load
xctrim dcg vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, lags the CG output to match the CS cascode node and its larger load
xccgg vbcg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF, gates at AC ground

* REPLICAS
xrepcs repmid vbcs vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the CS device and the sink
xrepcscas vbcs vbcg repmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the cascode
xrepcg vbcg vbcg cgdrop vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the CG device
xrcg cgdrop vss vss sky130_fd_pr__res_high_po w=0.69 l=8 $ about 4.6 kohm, leaves the sink near 0.25 V

* OUTPUT COUPLING
xcoutp dcg outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF into the transconductor gate
xcoutn dcs outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as outp
xrbp vbtc outp vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm bias feed
xrbn vbtc outn vss sky130_fd_pr__res_high_po w=0.69 l=20 $ as outp
.ends balun
