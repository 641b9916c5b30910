kind = "models"
kit = "sky130"

[[spec]]
name = "conv_gain"
figure = "chain.gain_db"
min = 18
unit = "dB"
about = "voltage conversion gain at a 10 MHz IF (transistors)"

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -10
unit = "dB"
about = "worst S11 in band (schematic)"

[[spec]]
name = "nf_dsb"
figure = "noise.nf_dsb_db"
max = 7
unit = "dB"
about = "DSB noise figure at a 1 MHz IF (estimate)"

[[spec]]
name = "iip3"
figure = "model_iip3.iip3_dbm"
min = -22
unit = "dBm"
about = "input IP3 (model)"

[[spec]]
name = "p1db"
figure = "model_p1db.p1db_dbm"
min = -32
unit = "dBm"
stretch = true
about = "input 1 dB compression point (model)"
