* rudbias working state at tt, 3.3 V, by hand: the nodes that hold the core, the start-up block and the
* gate lines out of their zero state (start-up transient at tt). Seeds of benches/seeds.sp only.
.nodeset v(xdut.nb)=1.10 v(xdut.nbf)=1.10 v(xdut.pb)=2.05 v(xdut.pbf)=2.05 v(xdut.kick)=2.03
.nodeset v(xdut.sense)=3.23 v(xdut.msn)=0.06 v(xdut.msp)=3.24 v(xdut.settle)=0 v(xdut.settle_b)=3.3
.nodeset v(xdut.xstart.h)=3.3 v(xdut.xstart.h2)=3.3
.nodeset v(xdut.xcore.o1)=2.66 v(xdut.xcore.pcb)=1.41 v(xdut.xcore.ncb)=1.44 v(xdut.xcore.ng)=1.0
