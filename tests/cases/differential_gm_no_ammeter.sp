Pair without its drain ammeters, for the differential gm lines
* ----------------------------------------------------------------------------
* differential_gm_no_ammeter.sp : the lines must fail without v(ip)
* ----------------------------------------------------------------------------
vl     vl    0   1.2
vd     vd    0   pwl 0 0 20u 0 20.001u 2m 22u 2m 22.001u -2m 24u -2m 24.001u 0
rlp    vl    outp 1k
gmp    outp  0    vd 0 1m

.control
tran 5n 24u
.include ../../benches/differential_gm.control
print differential_gm_ms
.endc
.end
