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
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   dc 0 ac 1

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* tail current as a voltage, 1 V per A
htail  nout  0   vtail 1
rtail  nout  0   1meg

.control
op
let tail_ua = -1e6*i(vtail)
print tail_ua
noise v(nout) vd lin 1 1meg 1meg
setplot noise1
let tail_noise_pa = 1e12*onoise_spectrum
print tail_noise_pa
.endc
.end
