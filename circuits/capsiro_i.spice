* Capsiro I channel: pad, LNA, balun, current-injection mixer, LO buffer and bias
.subckt capsiro_i rf lo iref gain ifp ifn vdd vss

* RF PATH
xpad rf die vss rf_pad
xlna die lnaout gain vbn vcas vdd vss lna
xbalun lnaout rfp rfn vbcs vbcg vbtc vdd vss balun

* MIXER
xmix rfp rfn lop lon ifp ifn vbinj vbinjc vbsink vdd vss mixer_core
xload ifp ifn vdd mixer_load

* LO AND BIAS
xlo lo lop lon vblo vbtail vdd vss lo_buffer
xbias iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vbsink vblo vbtail vdd vss bias

* WIRE LOADS
* estimate for the strap from the drawn core's outputs to the loads, about 60 um of metal 2 a side
cwifp ifp vss 10f
cwifn ifn vss 10f
.ends capsiro_i
