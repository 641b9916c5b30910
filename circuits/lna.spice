* Inductively degenerated cascode LNA with a steered low-gain cascode
.subckt lna in out gain vbn vcas vdd vss

* INPUT NETWORK
xcblock in gin sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF, large against the gate so it barely shifts the resonance
xlg gin gate vss coil ind=9n $ with the 1.5 nH bondwire, resonates the smaller gate capacitance in band
xrgate vbn gate vss sky130_fd_pr__res_high_po w=0.69 l=80 $ about 40 kohm, so its noise at the gate stays under 1% of the source
xcgs gate src sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF beside the 0.2 pF of M1, kept small because the noise of M1 grows with the square of Cgs over gm
xls src vss vss coil ind=0.7n $ 50 ohm real part with the coil losses at the higher gm over Cgs

* GAIN STAGE
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=270 l=0.15 nf=60 ad=39.15 as=40.45 pd=287.4 ps=297 $ 3 mA in 4.5 um fingers at gm/ID near 14 (make sizing: 277 um)
xm2 out vcas mid vss sky130_fd_pr__nfet_01v8 w=270 l=0.15 nf=60 ad=39.15 as=40.45 pd=287.4 ps=297 $ matches M1 so one replica width serves both
xld vdd out vss coil ind=10n $ resonates with the balun input near the band, where the CG input loads it to a Q near 1
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, cascode gate held at AC ground

* LOW GAIN
xm3 vdd steer mid vss sky130_fd_pr__nfet_01v8 w=1620 l=0.15 nf=360 ad=234.9 as=236.2 pd=1724.4 ps=1734.0 $ six times M2, so M2 keeps a seventh of the current in low gain
xcsteer steer vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72 m=2 $ 21 pF, over ten times the Cgs of M3, so its gate holds against mid at RF
* The inverter runs from vcas, so the steering gate swings between 0 and the cascode bias.
xinvn steer gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static logic
xinvp steer gain vcas vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, in its own well on vcas

* REPLICAS
* The M1 copy sits under its own cascode, so its drain voltage and current follow M1 over corners.
xrepn repmid vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one finger of M1, 1/60 of its current
xrepncas vbn vcas repmid vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one finger of M2
xrepcas vcas vcas casdrop vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one finger of M2
xrcas casdrop vss vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.5 kohm, sets M1 drain near 0.3 V

* WIRE LOADS
* estimated routing before layout
cwgate gate vss 10f
cwout out vss 20f
.ends lna
