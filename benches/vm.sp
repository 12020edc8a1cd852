* ----------------------------------------------------------------------
* vm.sp  Switching threshold of the inverter, as a share of VDD
* ----------------------------------------------------------------------

* Output tied to input: the operating point is the input voltage at which
* the output equals it, with no sweep step to interpolate across.
Xinv   threshold threshold vdd 0 idsel_inv_1

Vvdd   vdd 0 {vdd}

.control
set num_threads=1
op
let vm_ratio = v(threshold) / v(vdd)
* print, not echo: a vector that a failed operating point never made
* prints nothing under its name, where echo would print the name alone.
print vm_ratio
.endc

.end
