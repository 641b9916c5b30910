* Capsiro I channel stimulus for the chain bench (python -m capsiro.chainbench)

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
