Gondola-Bias tail current noise, full-rate
* ----------------------------------------------------------------------------
* noise.sp : tail current noise density at 1 MHz from .noise
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

* supply and pins, DC for the operating point
vdd    vdd   0   {vdd}
vload  vl    0   {vdd}
ven    ens   0   {vdd}
vrange rgs   0   {vdd}
vquarter qgs   0   {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   dc 0 ac 1

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* live reference, from a held start at the same DC supply
.param powered = 1
.param quarter   = 0
.include live_hold.spice

* tail current as a voltage, 1 V per A
htail  nout  0   vtail 1
rtail  nout  0   1meg

.control
tran 10n 20u
meas tran tail_live avg i(vtail) from=15u to=20u
op
let tail_ua      = -1e6*i(vtail)
let live_err_pct = 100*abs(i(vtail) - tran1.tail_live)/abs(tran1.tail_live)
print tail_ua live_err_pct
if live_err_pct > 5
  echo "Error: the operating point of the noise run is not the live one"
else
  noise v(nout) vd lin 1 1meg 1meg
  setplot noise1
  let tail_noise_pa = 1e12*onoise_spectrum
  print tail_noise_pa
end
.endc
.end
