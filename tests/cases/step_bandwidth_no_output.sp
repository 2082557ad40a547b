Known differential RC without outn, for the step bandwidth lines
* ----------------------------------------------------------------------------
* step_bandwidth_no_output.sp : the lines must fail without v(outn)
* ----------------------------------------------------------------------------
* Each side sinks i0 + gm*vg into rl parallel with cl, so the differential
* gain is gm*rl and the pole 1/(2*pi*rl*cl). The input is driven as the bench
* drives it: vd steps 2 mV at 20 us with a 5 ps edge, each half through 50 Ohm,
* with the bench's time-step grid after the step.
.param gm      = 1.5m
.param rl      = 1k
.param cl      = 159.1549f
.param i0      = 100u
.param delta   = 2m
.param t_grid  = 10p

vl     vl    0   1.2
vd     vd    0   pwl 0 0 20u 0 20.000005u {delta}
vgrid  grid  0   pulse(0 1 20u {t_grid} {t_grid} {t_grid} {4*t_grid} {nint(2n/(4*t_grid))})
ep     sp    0   vd 0 0.5
en     sn    0   vd 0 -0.5
rsp    sp    gp  50
rsn    sn    gn  50

* loads
rlp    vl    outp {rl}
rln    vl    outm {rl}
clp    vl    outp {cl}
cln    vl    outm {cl}

* pair sides
iop    outp  0    {i0}
ion    outm  0    {i0}
gmp    outp  0    gp 0 {gm}
gmn    outm  0    gn 0 {gm}

.control
tran 5n 20.05u 0 20n
.include ../../benches/step_bandwidth.control
if step_ok
  print stage_gain stage_bw_ghz stage_gbw_ghz
end
.endc
.end
