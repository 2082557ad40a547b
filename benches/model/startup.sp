* ----------------------------------------------------------------------------
* startup.sp : live supply and release time of the whole circuit
* ----------------------------------------------------------------------------
* A slow ramp finds the supply at which the tail first comes within 5% of
* its final value. A 1 us ramp then gives the time the start-up takes from
* there to a tail within 5%.
.param ramp = 100u
.param quarter   = 0
vdd    vdd   0   pwl 0 0 {ramp} {vdd}
vload  vl    0   pwl 0 0 {ramp} {vdd}
ven    ens   0   pwl 0 0 {ramp} {vdd}
vrange rgs   0   pwl 0 0 {ramp} {vdd}
vquarter qgs   0   pwl 0 0 {ramp} {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.save i(vtail) v(vdd)

.control

* slow ramp
* the step grows to 100 ns where the supply moves slowly
tran 20n 120u 0 100n
let tail_wave = -i(vtail)
meas tran tail_final avg tail_wave from=110u to=120u
let tail_low = 0.95*tail_final
meas tran live_time when tail_wave=tail_low cross=1
meas tran live_supply find v(vdd) at=live_time

* 1 us ramp
* settled against the slow ramp's final tail, at the same supply
alterparam ramp = 1u
reset
tran 5n 10u
let tail_wave = -i(vtail)
let deviation = abs(tail_wave - tran1.tail_final)/tran1.tail_final
meas tran settle_time when deviation=0.05 cross=last
let live_supply = tran1.live_supply
print live_supply settle_time
.endc
