* ----------------------------------------------------------------------------
* live_hold.spice : held start toward the live point of the IP
* ----------------------------------------------------------------------------
* With powered = 1 the main nodes are held near the live point for the
* initial solution, and the circuit then settles by itself. At zero supply
* the held values are zero, as that solution is anyway.
.ic v(xdut.pg)={powered*(vdd-0.55)} v(xdut.vcascp)={powered*(vdd-0.8)} v(xdut.ng)={powered*0.3}
+ v(vtail)={powered*0.27} v(vcascn)={powered*0.55}
