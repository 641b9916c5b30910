* Active balun: cascoded common-source and common-gate halves from one input
.subckt balun in outp outn vbcs vbcg vbtc vdd vss

* COMMON SOURCE
xccs in gcs sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF, keeps the divider into the gate near 1 over the MIM corners
xrgcs vbcs gcs vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm
xmcs dcsin gcs vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54 $ 1.25 mA, 25 times the vbcs replica, most of the current for a low input noise, gm/ID 12.5 (make sizing: 79 um)
xmcscas dcs vbcg dcsin vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54 $ same density as the CG device, so both halves see the same drain voltages
xrlcs lcs_a lcs_b sky130_fd_pr__res_generic_po w=6 l=15.44 $ about 135 ohm, balances the CS half against the CG half
rhlcsa vdd lcs_a mrcp1 m=34 $ head, 2 rows of 17 contacts
rhlcsb lcs_b dcs mrcp1 m=34

* COMMON GATE
* The coupling capacitor works into about 80 ohm, so it must be large to keep the CG phase lead small.
xccg in scg sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF
xmcg dcg vbcg scg vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ 0.75 mA, 15 times the vbcg replica, its 1/gm sets most of the LNA load, gm/ID 12.5 (make sizing: 47 um)
* A poly sink makes about a third of the drain noise of an NMOS sink at the same drop. Its
* current is the replica's 50 uA times the unit ratio of 15, so it tracks the CG device.
xrsink1 scg vss vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ sink unit
xrsink2 scg vss vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ sink unit
xrsink3 scg vss vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ sink unit
xrlcg lcg_a lcg_b sky130_fd_pr__res_generic_po w=6 l=19.94 $ about 170 ohm load
rhlcga vdd lcg_a mrcp1 m=34 $ head, 2 rows of 17 contacts
rhlcgb lcg_b dcg mrcp1 m=34
xctrim dcg vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 0.08 pF, lags the CG output to match the CS cascode node
xccgg vbcg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF, gates at AC ground

* REPLICAS
xrepcs repmid vbcs vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the CS device
xrepcscas vbcs vbcg repmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the cascode
xrepcg vbcg vbcg cgdrop vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the CG device
* five sink units in series put the CG source near 0.29 V
xrcg1 cgdrop cg1 vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ same unit as the sink
xrcg2 cg1 cg2 vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ same unit as the sink
xrcg3 cg2 cg3 vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ same unit as the sink
xrcg4 cg3 cg4 vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ same unit as the sink
xrcg5 cg4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ same unit as the sink

* OUTPUT COUPLING
xcoutp dcg outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF into the transconductor gate
xcoutn dcs outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as outp
xrbp vbtc outp vss sky130_fd_pr__res_high_po w=1.41 l=11 $ about 2.5 kohm, a 65 MHz high-pass with the 1 pF, so the balun's IF products stay off the gates
xrbn vbtc outn vss sky130_fd_pr__res_high_po w=1.41 l=11 $ as outp

* WIRE LOADS
* estimated routing before layout, the outputs run to the mixer core
cwdcs dcs vss 10f
cwdcg dcg vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends balun
