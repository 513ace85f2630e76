model operating point: both halves idle, the start of the element and word sweeps
.include $ROOT/benches/model_circuit.inc
velement element 0 0
.include elements.inc

.control
* From rest the loops of high gain need a transient start.
optran 0 0 0 100n 20u 0
op
print all > operating_point.txt
.endc
.end
