leakage that the solver's shunt conductance adds to a plate

* rshunt in the configuration ties every node to ground; a plate at vdd is the worst case,
* and the source's current is that leakage alone, as the plate's capacitor carries none at dc
vplate plate 0 {vdd}
xc plate 0 cap_cmim w=59.9u l=59.9u

.control
op
let leak = abs(i(vplate))
* one phase is half of the 8.33 us period
let leak_fc_per_phase = leak * 4.1667e-6 * 1e15
print leak_fc_per_phase
.endc
.end
