* Capsiro I channel: conversion gain, power and mixer operating figures
.include ../circuits/capsiro_i.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 50u
vgain gain 0 {vdd}

* RF, -45 dBm available at 2150 MHz from 50 ohm
vrf rfsrc 0 dc 0 sin(0 3.557m 2150meg)
rrf rfsrc rf 50

* LO, 0 dBm available at 2140 MHz from 50 ohm through a bench DC block
vlo losrc 0 dc 0 sin(0 0.6325 2140meg)
rlo losrc lob 50
clo lob lo 10p

* BASEBAND INPUT
cifp ifp 0 1p
cifn ifn 0 1p

xdut rf lo iref gain ifp ifn vdd 0 capsiro_i

.options interp
.save v(ifp) v(ifn) v(xdut.rfp) v(xdut.rfn) v(xdut.lop) v(xdut.lon) v(vdd)
.save v(xdut.xmix.sp) v(xdut.xmix.sn) v(xdut.xmix.degp) v(xdut.xmix.degn)
.save i(vdd) i(vref)
.save @m.xdut.xmix.xtcp1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmix.xtcn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmix.xinjn.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xmix.xq3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmix.xq4.msky130_fd_pr__nfet_01v8_lvt[id]
.save v(xdut.xmix.injp)

.control
set num_threads=1

* SOURCE NODE CAPACITANCE
* Drain junctions of the 15 transconductor units and the cascode, source junction and
* gate-source capacitance of both quad devices, and the 10 fF wire estimate.
op
let c_tc = 15 * @m.xdut.xmix.xtcp1.msky130_fd_pr__nfet_01v8[capbd]
let c_cas = @m.xdut.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c_q1 = @m.xdut.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[capbs] + abs(@m.xdut.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let c_q2 = @m.xdut.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[capbs] + abs(@m.xdut.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[cgs])
let c_node = c_tc + c_cas + c_q1 + c_q2 + 10f
set c_node_op = $&c_node

* TRANSIENT
* 200 ns to settle, then 200 ns for the FFT (2 IF and 428 LO periods)
tran 10p 400n 199n 10p
if length(time) < 20090
  echo "chain: transient window too short"
  quit 1
end
write chain.raw v(ifp) v(ifn) v(xdut.rfp) v(xdut.rfn) v(xdut.lop) v(xdut.lon)

* POWER
let power_mw = -1000 * mean(v(vdd) * (i(vdd) + i(vref)))

* QUAD CURRENT AND SOURCE NODE
let inj_ma = mean(@m.xdut.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmix.xinjn.msky130_fd_pr__pfet_01v8_lvt[id]) / 2 * 1e3
* Each quad side's current is read from its own two devices, because one transconductor unit
* times fifteen would carry that unit's own mismatch into the figure.
let quad_p_ma = mean(@m.xdut.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmix.xq2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e3
let quad_n_ma = mean(@m.xdut.xmix.xq3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmix.xq4.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e3
let quad_ma = (quad_p_ma + quad_n_ma) / 2
let quad_low_ma = quad_p_ma
let quad_high_ma = quad_n_ma
if quad_n_ma < quad_p_ma
  let quad_low_ma = quad_n_ma
  let quad_high_ma = quad_p_ma
end
let tc_ma = quad_ma + inj_ma
let slope_p = vecmax(-deriv(v(xdut.lop)))
let slope_n = vecmax(-deriv(v(xdut.lon)))
let gate_slope = slope_p
if slope_n > slope_p
  let gate_slope = slope_n
end
let follow_margin = quad_low_ma * 1e-3 / ($c_node_op * gate_slope)
let sat_p = vecmin(v(xdut.xmix.sp) - v(xdut.xmix.degp) - @m.xdut.xmix.xtcp1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_n = vecmin(v(xdut.xmix.sn) - v(xdut.xmix.degn) - @m.xdut.xmix.xtcn1.msky130_fd_pr__nfet_01v8[vdsat])
let tc_sat_margin_v = sat_p
if sat_n < sat_p
  let tc_sat_margin_v = sat_n
end
let inj_sat_margin_v = vecmin(v(vdd) - v(xdut.xmix.injp) - abs(@m.xdut.xmix.xinjp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_sat_margin_v = vecmin(v(xdut.xmix.injp) - v(xdut.xmix.sp) - abs(@m.xdut.xmix.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_1 = vecmin(v(ifn) - v(xdut.xmix.sp))
let vds_2 = vecmin(v(ifp) - v(xdut.xmix.sp))
let vds_3 = vecmin(v(ifp) - v(xdut.xmix.sn))
let vds_4 = vecmin(v(ifn) - v(xdut.xmix.sn))
let quad_vds_min_v = vds_1
if vds_2 < quad_vds_min_v
  let quad_vds_min_v = vds_2
end
if vds_3 < quad_vds_min_v
  let quad_vds_min_v = vds_3
end
if vds_4 < quad_vds_min_v
  let quad_vds_min_v = vds_4
end
echo "quad drain-source minima $&vds_1 $&vds_2 $&vds_3 $&vds_4"
let lo_swing_v = (vecmax(v(xdut.lop) - v(xdut.lon)) - vecmin(v(xdut.lop) - v(xdut.lon))) / 2
let out_cm_v = mean(v(ifp) + v(ifn)) / 2

* FIGURES
foreach figure power_mw quad_ma quad_low_ma quad_high_ma follow_margin tc_sat_margin_v inj_sat_margin_v cas_sat_margin_v quad_vds_min_v tc_ma inj_ma lo_swing_v out_cm_v
  let value = $figure
  if abs(value) < 1e30
    echo "$figure = $&value"
  else
    echo "chain: no value for $figure"
    quit 1
  end
end
.endc
.end
