Gondola-Bias replica gm and gain, full-rate, low-power and quarter-rate
* ----------------------------------------------------------------------------
* gm.sp : replica gm, range ratios and gain at the live point
* ----------------------------------------------------------------------------
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0
.param delta     = 2m
.param powered   = 0
.param held      = 0
.param hold_p    = 0
.param hold_n    = 0
.param ranging   = 0
.param t_low     = {8u + (1-ranging)*100u}
.param t_quarter = {16u + (1-ranging)*100u}

* gain_rel divides the full-rate gain by its typical value, gain_full_rate of
* the tt run on the 0.55 um unit with all five cells extracted (1.4790)

* supply and pins
* Every source ramps in 1 us, and en and range come through 1 kOhm. With
* ranging = 1 range falls at 8 us and quarter rises at 16 us, 1 ns edges, so
* one start visits full-rate, low-power and quarter-rate in turn.
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} 1u {full_rate*vdd}
+                    {t_low} {full_rate*vdd} {t_low+1n} {(1-ranging)*full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} 1u {quarter*vdd}
+                    {t_quarter} {quarter*vdd} {t_quarter+1n} {max(quarter, ranging)*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k

* differential input steps
* +delta then -delta around zero, 1 ns edges
vd     vd    0   pwl 0 0 20u 0 20.001u {delta} 22u {delta} 22.001u {-delta} 24u {-delta} 24.001u 0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* drain hold
* held = 1 ties each pair drain to its balance voltage through 1 mOhm
vholdp hp    0   {hold_p}
vholdn hn    0   {hold_n}
rholdp hp    outp {1m + (1-held)*1T}
rholdn hn    outn {1m + (1-held)*1T}

* time-step grid of the ramp start
.include ramp_grid.spice

* live reference, from a held start
.include live_hold.spice

.save v(ip) v(in) v(outp) v(outn) v(vd) i(vtail)
+ @n.xload.xpair.xm1a.nsg13_lv_nmos[gm] @n.xload.xpair.xm1b.nsg13_lv_nmos[gm] @n.xload.xpair.xm1c.nsg13_lv_nmos[gm]
+ @n.xload.xpair.xm2a.nsg13_lv_nmos[gm] @n.xload.xpair.xm2b.nsg13_lv_nmos[gm] @n.xload.xpair.xm2c.nsg13_lv_nmos[gm]

.control

* ============================================================================
* Every range from a held start
* ============================================================================
* Index 0 is full-rate, 1 low-power and 2 quarter-rate. Steps grow to 50 ns,
* a twentieth of the shortest averaging window, where the circuit has
* settled.

* no analysis has run yet, so these vectors are made in the const plot,
* which every later plot can reach
let device_gm  = vector(3)
let free_gm    = vector(3)
let gain       = vector(3)
let tail_live  = vector(3)
let live_error = vector(3)
let held_error = 0
let outp_bal   = 0
let outn_bal   = 0
let index      = 0
while const.index < 3
  let pin_full_rate = const.index eq 0
  let pin_quarter   = const.index eq 2
  alterparam full_rate = $&pin_full_rate
  alterparam quarter   = $&pin_quarter
  alterparam powered   = 1
  reset
  tran 5n 24u 0 50n
  .include differential_gm.control
  .include pair_gm.control
  meas tran op_pos avg v(outp) from=21u to=22u
  meas tran on_pos avg v(outn) from=21u to=22u
  meas tran op_neg avg v(outp) from=23u to=24u
  meas tran on_neg avg v(outn) from=23u to=24u
  meas tran outp_at find v(outp) at=19.9u
  meas tran outn_at find v(outn) at=19.9u
  meas tran tail_at avg i(vtail) from=19u to=19.9u
  let const.device_gm[const.index] = device_gm_ms
  let const.free_gm[const.index]   = differential_gm_ms
  let const.gain[const.index]      = -((op_pos-on_pos)-(op_neg-on_neg))/(vd_pos-vd_neg)
  let const.tail_live[const.index] = tail_at
  if const.index eq 0
    let const.outp_bal = outp_at
    let const.outn_bal = outn_at
  end
  let const.index = const.index + 1
end

* ============================================================================
* Checks
* ============================================================================

* drains held at balance, full-rate
* The held-drain difference checks the operating-point gm of the pair
* devices against a measured one. It checks the bench's reading rather than
* the circuit, so it runs in one range.
alterparam full_rate = 1
alterparam quarter   = 0
alterparam held      = 1
alterparam hold_p    = $&const.outp_bal
alterparam hold_n    = $&const.outn_bal
reset
tran 5n 24u 0 50n
.include differential_gm.control
let const.held_error = 100*abs(differential_gm_ms - const.device_gm[0])/const.device_gm[0]

* start from the supply ramp through the three ranges
* The circuit must reach each range's held-start point by itself, from the
* ramp in full-rate and then by the pins, 8 us a range. The input steps
* from 20 us fall in the quarter-rate part, and a balanced 2 mV step moves
* the tail current only through the pair's second-order response.
alterparam held    = 0
alterparam powered = 0
alterparam ranging = 1
reset
tran 5n 24u 0 50n
meas tran run_full_rate    avg i(vtail) from=7u  to=8u
meas tran run_low_power    avg i(vtail) from=15u to=16u
meas tran run_quarter_rate avg i(vtail) from=23u to=24u
let const.live_error[0] = 100*abs(run_full_rate - const.tail_live[0])/abs(const.tail_live[0])
let const.live_error[1] = 100*abs(run_low_power - const.tail_live[1])/abs(const.tail_live[1])
let const.live_error[2] = 100*abs(run_quarter_rate - const.tail_live[2])/abs(const.tail_live[2])
let held_error_pct         = const.held_error
let live_full_rate_pct    = const.live_error[0]
let live_low_power_pct    = const.live_error[1]
let live_quarter_rate_pct = const.live_error[2]
print held_error_pct live_full_rate_pct live_low_power_pct live_quarter_rate_pct

* ============================================================================
* Figures
* ============================================================================
* a range's figures stand only where its live check and the held check pass
let range_ok = (const.live_error le 5) * (const.held_error le 0.5)
if range_ok[0] eq 0
  echo "Error: full-rate is not at its live operating point, or the held-drain gm disagrees"
else
  let gm_full_rate_ms       = const.device_gm[0]
  let stage_gm_full_rate_ms = const.free_gm[0]
  let gain_full_rate        = const.gain[0]
  let gain_typ              = 1.4790
  let gain_rel              = gain_full_rate/gain_typ
  print gm_full_rate_ms stage_gm_full_rate_ms gain_full_rate gain_rel
end
if range_ok[1] eq 0
  echo "Error: low-power is not at its live operating point, or the held-drain gm disagrees"
else
  let gm_low_power_ms       = const.device_gm[1]
  let stage_gm_low_power_ms = const.free_gm[1]
  let gain_low_power        = const.gain[1]
  print gm_low_power_ms stage_gm_low_power_ms gain_low_power
  if range_ok[0] eq 1
    let gm_ratio = const.device_gm[0]/const.device_gm[1]
    print gm_ratio
  end
end
if range_ok[2] eq 0
  echo "Error: quarter-rate is not at its live operating point, or the held-drain gm disagrees"
else
  let gm_quarter_rate_ms       = const.device_gm[2]
  let stage_gm_quarter_rate_ms = const.free_gm[2]
  let gain_quarter_rate        = const.gain[2]
  print gm_quarter_rate_ms stage_gm_quarter_rate_ms gain_quarter_rate
  if range_ok[0] eq 1
    let gm_ratio_quarter = const.device_gm[0]/const.device_gm[2]
    print gm_ratio_quarter
  end
end
.endc
.end
