Gondola-Bias replica gm and gain, full-rate, low-power, then quarter-rate
* ----------------------------------------------------------------------------
* gm.sp : replica gm, range ratios and gain from powered transients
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

* gain_rel divides the full-rate gain by its typical value, gain_full_rate of
* the tt run on the 0.55 um unit with all five cells extracted (1.4790)

* supply and pins
* every source ramps in 1 us, and en and range come through 1 kOhm
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} 1u {full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} 1u {quarter*vdd}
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

* live reference, from a held start
.include live_hold.spice

.save v(ip) v(in) v(outp) v(outn) v(vd) i(vtail)
+ @n.xload.xpair.xm1a.nsg13_lv_nmos[gm] @n.xload.xpair.xm1b.nsg13_lv_nmos[gm] @n.xload.xpair.xm1c.nsg13_lv_nmos[gm]
+ @n.xload.xpair.xm2a.nsg13_lv_nmos[gm] @n.xload.xpair.xm2b.nsg13_lv_nmos[gm] @n.xload.xpair.xm2c.nsg13_lv_nmos[gm]

.control

* ============================================================================
* full-rate
* ============================================================================

* powered transient through the loads
* Steps grow to 50 ns, a twentieth of the shortest averaging window, where
* the circuit has settled; the 1 ns input edges set their own breakpoints.
* The starts from the ramp keep 10 ns steps, because at 50 ns they stopped
* with 'timestep too small' in five of some 160 runs, always within 1.3 us.
tran 5n 24u 0 10n
.include differential_gm.control
.include pair_gm.control
meas tran outp_bal find v(outp) at=19.9u
meas tran outn_bal find v(outn) at=19.9u
meas tran tail_run avg i(vtail) from=19u to=19.9u
meas tran op_pos avg v(outp) from=21u to=22u
meas tran on_pos avg v(outn) from=21u to=22u
meas tran op_neg avg v(outp) from=23u to=24u
meas tran on_neg avg v(outn) from=23u to=24u
let stage_gm_ms    = differential_gm_ms
let gain_full_rate = -((op_pos-on_pos)-(op_neg-on_neg))/(vd_pos-vd_neg)

* held start, drains held at balance
alterparam powered = 1
alterparam held    = 1
alterparam hold_p  = $&outp_bal
alterparam hold_n  = $&outn_bal
reset
tran 5n 24u 0 50n
.include differential_gm.control
meas tran tail_live avg i(vtail) from=19u to=19.9u
let device_gm_ms   = tran1.device_gm_ms
let stage_gm_ms    = tran1.stage_gm_ms
let live_error_pct = 100*abs(tran1.tail_run - tail_live)/abs(tail_live)
let held_error_pct = 100*abs(differential_gm_ms - device_gm_ms)/device_gm_ms
print device_gm_ms differential_gm_ms stage_gm_ms live_error_pct held_error_pct
if live_error_pct > 5
  echo "Error: the tail current at full-rate is not at its live operating point"
else
  if held_error_pct > 0.5
    echo "Error: the held-drain difference and the operating-point gm disagree at full-rate"
  else
    let gm_full_rate_ms        = device_gm_ms
    let stage_gm_full_rate_ms  = stage_gm_ms
    let gain_typ               = 1.4790
    let gain_rel               = tran1.gain_full_rate/gain_typ
    print gm_full_rate_ms stage_gm_full_rate_ms gain_rel
  end
end

* ============================================================================
* low-power
* ============================================================================

alterparam full_rate = 0
alterparam powered   = 0
alterparam held      = 0
reset
tran 5n 24u 0 10n
.include differential_gm.control
.include pair_gm.control
meas tran outp_bal find v(outp) at=19.9u
meas tran outn_bal find v(outn) at=19.9u
meas tran tail_run avg i(vtail) from=19u to=19.9u
let stage_gm_ms  = differential_gm_ms

alterparam powered = 1
alterparam held    = 1
alterparam hold_p  = $&outp_bal
alterparam hold_n  = $&outn_bal
reset
tran 5n 24u 0 50n
.include differential_gm.control
meas tran tail_live avg i(vtail) from=19u to=19.9u
let device_gm_ms   = tran3.device_gm_ms
let stage_gm_ms    = tran3.stage_gm_ms
let live_error_pct = 100*abs(tran3.tail_run - tail_live)/abs(tail_live)
let held_error_pct = 100*abs(differential_gm_ms - device_gm_ms)/device_gm_ms
print device_gm_ms differential_gm_ms stage_gm_ms live_error_pct held_error_pct
if live_error_pct > 5
  echo "Error: the tail current in low-power is not at its live operating point"
else
  if held_error_pct > 0.5
    echo "Error: the held-drain difference and the operating-point gm disagree in low-power"
  else
    let gm_low_power_ms       = device_gm_ms
    let stage_gm_low_power_ms = stage_gm_ms
    let gm_ratio              = tran2.gm_full_rate_ms/gm_low_power_ms
    print gm_low_power_ms stage_gm_low_power_ms gm_ratio
  end
end

* ============================================================================
* quarter-rate
* ============================================================================

alterparam quarter   = 1
alterparam powered   = 0
alterparam held      = 0
reset
tran 5n 24u 0 10n
.include differential_gm.control
.include pair_gm.control
meas tran outp_bal find v(outp) at=19.9u
meas tran outn_bal find v(outn) at=19.9u
meas tran tail_run avg i(vtail) from=19u to=19.9u
let stage_gm_ms  = differential_gm_ms

alterparam powered = 1
alterparam held    = 1
alterparam hold_p  = $&outp_bal
alterparam hold_n  = $&outn_bal
reset
tran 5n 24u 0 50n
.include differential_gm.control
meas tran tail_live avg i(vtail) from=19u to=19.9u
let device_gm_ms   = tran5.device_gm_ms
let stage_gm_ms    = tran5.stage_gm_ms
let live_error_pct = 100*abs(tran5.tail_run - tail_live)/abs(tail_live)
let held_error_pct = 100*abs(differential_gm_ms - device_gm_ms)/device_gm_ms
print device_gm_ms differential_gm_ms stage_gm_ms live_error_pct held_error_pct
if live_error_pct > 5
  echo "Error: the tail current in quarter-rate is not at its live operating point"
else
  if held_error_pct > 0.5
    echo "Error: the held-drain difference and the operating-point gm disagree in quarter-rate"
  else
    let gm_quarter_rate_ms       = device_gm_ms
    let stage_gm_quarter_rate_ms = stage_gm_ms
    let gm_ratio_quarter         = tran2.gm_full_rate_ms/gm_quarter_rate_ms
    print gm_quarter_rate_ms stage_gm_quarter_rate_ms gm_ratio_quarter
  end
end
.endc
.end
