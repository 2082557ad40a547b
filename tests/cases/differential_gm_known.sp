Known pair into its loads, for the differential gm lines
* ----------------------------------------------------------------------------
* differential_gm_known.sp : linear pair of known gm and gds
* ----------------------------------------------------------------------------
* Each side sinks i0 + gm*vgs + gds*vds, so the drain-held reading must be gm
* and the loaded reading gm/(1 + gds*RL).
.param gm      = 2m
.param gds     = 0.1m
.param rl      = 1k
.param i0      = 100u
.param delta   = 2m
.param held    = 0
.param hold_p  = 0
.param hold_n  = 0

vl     vl    0   1.2
vd     vd    0   pwl 0 0 20u 0 20.001u {delta} 22u {delta} 22.001u {-delta} 24u {-delta} 24.001u 0
ep     gp    0   vd 0 0.5
en     gn    0   vd 0 -0.5

* loads and drain ammeters
rlp    vl    outp {rl}
rln    vl    outn {rl}
vip    outp  dp   0
vin    outn  dn   0
hip    ip    0    vip 1
hin    in    0    vin 1

* pair sides
iop    dp    0    {i0}
ion    dn    0    {i0}
gmp    dp    0    gp 0 {gm}
gmn    dn    0    gn 0 {gm}
rdsp   dp    0    {1/gds}
rdsn   dn    0    {1/gds}

* drain hold
vholdp hp    0    {hold_p}
vholdn hn    0    {hold_n}
rholdp hp    outp {1m + (1-held)*1T}
rholdn hn    outn {1m + (1-held)*1T}

.control
tran 5n 24u
.include ../../benches/differential_gm.control
meas tran outp_bal find v(outp) at=19.9u
meas tran outn_bal find v(outn) at=19.9u
let loaded_gm_ms = differential_gm_ms
print loaded_gm_ms

alterparam held   = 1
alterparam hold_p = $&outp_bal
alterparam hold_n = $&outn_bal
reset
tran 5n 24u
.include ../../benches/differential_gm.control
let held_gm_ms = differential_gm_ms
print held_gm_ms
.endc
.end
