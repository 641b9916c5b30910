* Bias outputs over their voltage range, and the voltages made for the mixer and LO buffer

vsup vdd 0 {vdd}
iiref 0 iref 50u
xbias iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vblo vbtail vdd 0 bias

* MIXER AND LO LOADS
* one side of the injection, its cascode and the LO tail hold the gate nodes at their operating level
xinj injp vbinj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140.4 l=1 nf=39 ad=20.88 as=20.88 pd=155.6 ps=155.6
xcas sp vbinjc injp injp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.5
vsp sp 0 0.6

* OUTPUT SWEEP
vsw vout 0 0.8
vsbn vbn vout 0
vscas vcas vout 0
vsbcs vbcs vout 0
vsbcg vbcg vout 0

.control
set num_threads=1

* OPERATING POINT
op
let bias_ma = -i(vsup) * 1e3 - @m.xinj.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
let vbtc_v = v(vbtc)
let vbinj_v = v(vbinj)
let vbinjc_v = v(vbinjc)
let vblo_v = v(vblo)
let vbtail_v = v(vbtail)
let vtop = v(vdd) - 0.45
set vtop_op = $&vtop
foreach fig bias_ma vbtc_v vbinj_v vbinjc_v vblo_v vbtail_v
  let value = $fig
  if abs(value) < 1e30
    echo "$fig = $&value"
  else
    echo "bias_dev: no figure for $fig"
    quit 1
  end
end

* COMPLIANCE
* every output must hold 50 uA from 0.4 V up to VDD - 0.45 V
dc vsw 0.4 $vtop_op 0.01
let out_ua_min = 1e6 * vecmin(i(vsbn))
let out_ua_max = 1e6 * vecmax(i(vsbn))
foreach src vscas vsbcs vsbcg
  let ilow = 1e6 * vecmin(i($src))
  let ihigh = 1e6 * vecmax(i($src))
  if ilow < out_ua_min
    let out_ua_min = ilow
  end
  if ihigh > out_ua_max
    let out_ua_max = ihigh
  end
end

* FIGURES
foreach fig out_ua_min out_ua_max
  let value = $fig
  if abs(value) < 1e30
    echo "$fig = $&value"
  else
    echo "bias_dev: no figure for $fig"
    quit 1
  end
end
.endc
.end
