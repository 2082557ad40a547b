* ----------------------------------------------------------------------------
* ramp_grid.spice : 10 ns time points over a ramp start
* ----------------------------------------------------------------------------
* A breakpoint every 10 ns over the first 2 us stands in for a 10 ns step cap
* there. At a plain 50 ns cap some ramp starts stopped with 'timestep too
* small' inside the first 1.3 us, where the inner nodes of the kick pull-up
* chain dip below ground as the supply rises. A held start (powered = 1)
* moves the grid past its end.
vgrid  grid  0   pulse(0 1 {powered*1} 10n 10n 10n 40n 50)
