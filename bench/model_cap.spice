capacitance of each cap_cmim size in the netlists, from the current of a 1 V/us ramp

* the instances and their measures are placed above this body, one ammeter each, from ramp to vss

vramp ramp 0 pwl(0 0 1u 1)

.tran 2n 1u
.end
