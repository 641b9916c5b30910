* Bondwire and RF pad
.subckt rf_pad pin die vss

* BONDWIRE
* 1.5 nH at Q = 8, 2.52 ohm
lbond pin wire 1.5n
rbond wire die 2.52

* PAD
* 150 fF at Q = 8, 62 ohm in series
cpad die padr 150f
rpad padr vss 62
.ends rf_pad
