* ----------------------------------------------------------------------------
* live_hold.spice : held start toward the live point of the IP
* ----------------------------------------------------------------------------
* With powered = 1 the main nodes are held near the live point for the
* initial solution, and the circuit then settles by itself. At zero supply
* the held values are zero, as that solution is anyway.
.include live_point.spice
.ic v(xdut.pg)={powered*(vdd-live_pg_drop)} v(xdut.vcascp)={powered*(vdd-live_vcascp_drop)}
+ v(xdut.ng)={powered*live_ng} v(vtail)={powered*live_vtail} v(vcascn)={powered*live_vcascn}
