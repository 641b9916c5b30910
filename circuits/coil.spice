* Lumped on-chip coil
.subckt coil a b vss ind=1n
.param f0=2.14e9 q=8
.param rseries={6.283185*f0*ind/q}
.param cend={ind*1e-5}

lcoil a mid {ind}
rcoil mid b {rseries}

* 10 fF per nH at each end
ca a vss {cend}
cb b vss {cend}
.ends coil
