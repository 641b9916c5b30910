* rawfile reader known answers
.subckt stage in out vdd
r1 in out 1k
c1 out 0 1p
vsense vdd mid 0
r2 mid 0 10k
.ends

vin in 0 dc 0 pulse(0 1 1n 10p 10p 10n 20n) ac 1
vdd vdd 0 1.8
xdut in out vdd stage

.control
set num_threads=1
op
tran 10p 6n 0 10p
ac dec 1 1e7 1e9
noise v(out) vin dec 1 1e3 1e5

* binary holds all plots, appended one by one
set filetype=binary
setplot op1
write deck_binary.raw all
set appendwrite
setplot tran1
write deck_binary.raw all
setplot ac1
write deck_binary.raw all
setplot noise1
write deck_binary.raw all
unset appendwrite

set filetype=ascii
setplot tran1
write deck_ascii.raw all
set appendwrite
setplot ac1
write deck_ascii.raw all
.endc
.end
