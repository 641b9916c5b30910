* Mixer core, load, LO buffer and bias at 2140 MHz LO, 10 MHz IF

* SUPPLIES
vsup vdd 0 {vdd}
vmix vdd vdd_mix 0
vlo vdd vdd_lo 0
vbias vdd vdd_bias 0
iiref 0 iref 50u

* BLOCKS
xmix rfp rfn lop lon ifp ifn vbinj vbinjc vdd_mix 0 mixer_core
xload ifp ifn vdd_mix mixer_load
xlo lo lop lon vblo vbtail vdd_lo 0 lo_buffer
xbias iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vblo vbtail vdd_bias 0 bias

* LNA AND BALUN BIAS LOADS
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcas vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbcs vbcs vbcs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbcg vbcg vbcg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF DRIVE
* 5 mV a side at 2150 MHz, gates biased from vbtc through 2 kohm as in the balun
vrfp rfsp 0 sin(0 5m 2150meg)
vrfn rfsn 0 sin(0 -5m 2150meg)
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 10p
crfn rfbn rfn 10p
xrgp vbtc rfp 0 sky130_fd_pr__res_high_po w=1 l=4.98
xrgn vbtc rfn 0 sky130_fd_pr__res_high_po w=1 l=4.98

* LO DRIVE
* 0 dBm available from 50 ohm through a 10 pF block
vlos los 0 sin(0 0.6325 2140meg)
rlos los lob 50
clob lob lo 10p

* IF LOADS
cifp ifp 0 1p
cifn ifn 0 1p

.options interp
.save v(rfp) v(rfn) v(ifp) v(ifn) v(lop) v(lon) v(xmix.sp) v(xmix.sn) v(xmix.degp) v(xmix.degn)
.save v(vdd) v(xmix.injp) v(xmix.injn)
.save @m.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save i(vsup) i(vmix) i(vlo) i(vbias)
.save @m.xmix.xtcp1.msky130_fd_pr__nfet_01v8[id] @m.xmix.xtcn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xmix.xtcp1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmix.xtcn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xmix.xinjn.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

* OPERATING POINT
* C is the source node's load: drain junction of the transconductor units and the cascode,
* source junction and gate-source capacitance of both quad devices, and the 10 fF wire.
op
let c_tc = 15 * @m.xmix.xtcp1.msky130_fd_pr__nfet_01v8[capbd]
let c_cas = @m.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c_q1 = @m.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[capbs] + abs(@m.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let c_q2 = @m.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[capbs] + abs(@m.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[cgs])
let c_node = c_tc + c_cas + c_q1 + c_q2 + 10f
set c_node_op = $&c_node

* TRANSIENT
* 100 ns to settle, then one 10 MHz IF period (214 LO and 215 RF periods)
tran 10p 200n 100n 10p
let npoints = length(time)
if npoints < 9990
  echo "mixer_dev: transient window too short"
  quit 1
end

* GAIN
let w_if = 2 * pi * 10e6
let w_rf = 2 * pi * 2150e6
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let if_i = 2 * mean(vif * cos(w_if * time))
let if_q = 2 * mean(vif * sin(w_if * time))
let rf_i = 2 * mean(vrf * cos(w_rf * time))
let rf_q = 2 * mean(vrf * sin(w_rf * time))
let if_amp = sqrt(if_i^2 + if_q^2)
let rf_amp = sqrt(rf_i^2 + rf_q^2)
let mixer_gain_db = 20 * log10(if_amp / rf_amp)

* CURRENTS
let tc_ma = 15 * mean(@m.xmix.xtcp1.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xtcn1.msky130_fd_pr__nfet_01v8[id]) / 2 * 1e3
let inj_ma = mean(@m.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmix.xinjn.msky130_fd_pr__pfet_01v8_lvt[id]) / 2 * 1e3
let quad_ma = tc_ma - inj_ma
let lo_ma = mean(i(vlo)) * 1e3
let bias_ma = mean(i(vbias)) * 1e3
let supply_ma = -mean(i(vsup)) * 1e3

* LO AND SOURCE NODE
let vlod = v(lop) - v(lon)
let lo_swing_v = (vecmax(vlod) - vecmin(vlod)) / 2
let lo_cm_v = mean(v(lop) + v(lon)) / 2
let slope_p = vecmax(-deriv(v(lop)))
let slope_n = vecmax(-deriv(v(lon)))
let gate_slope = slope_p
if slope_n > slope_p
  let gate_slope = slope_n
end
let follow_margin = quad_ma * 1e-3 / ($c_node_op * gate_slope)
let c_node_ff = $c_node_op * 1e15
let sat_p = vecmin(v(xmix.sp) - v(xmix.degp) - @m.xmix.xtcp1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_n = vecmin(v(xmix.sn) - v(xmix.degn) - @m.xmix.xtcn1.msky130_fd_pr__nfet_01v8[vdsat])
let tc_sat_margin_v = sat_p
if sat_n < sat_p
  let tc_sat_margin_v = sat_n
end
let inj_sat_margin_v = vecmin(v(vdd) - v(xmix.injp) - @m.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cas_sat_margin_v = vecmin(v(xmix.injp) - v(xmix.sp) - @m.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let quad_vds_min_v = vecmin(v(ifn) - v(xmix.sp))
let out_cm_v = mean(v(ifp) + v(ifn)) / 2

* FIGURES
foreach fig mixer_gain_db quad_ma follow_margin tc_sat_margin_v tc_ma inj_ma lo_ma lo_swing_v lo_cm_v out_cm_v bias_ma supply_ma c_node_ff inj_sat_margin_v cas_sat_margin_v quad_vds_min_v
  let value = $fig
  if abs(value) < 1e30
    echo "$fig = $&value"
  else
    echo "mixer_dev: no figure for $fig"
    quit 1
  end
end
.endc
.end
