* ============================================================================
* power_up.sp   Supply ramp with reset held
* ============================================================================
* Every run starts from the all-zero operating point and powers up with the
* integrators in reset, because the default solver finds no operating point
* of the whole filter at some corners. The deck bases its input on node mid,
* which follows the ramp, and starts its tones at {ramp}.

.param ramp = 2u
.param reset_cycles = {ramp/period + 5}

vdd  vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
