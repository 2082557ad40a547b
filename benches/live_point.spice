* ----------------------------------------------------------------------------
* live_point.spice : main node voltages near the live point
* ----------------------------------------------------------------------------
* Held only for the initial solution of a transient, so rough values serve at
* every corner. pg and vcascp are given as drops below vdd.
.param live_pg_drop     = 0.51
.param live_vcascp_drop = 0.66
.param live_ng          = 0.38
.param live_vtail       = 0.27
.param live_vcascn      = 0.58
