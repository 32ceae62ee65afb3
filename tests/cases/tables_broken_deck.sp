* Deck with a device of an unknown subcircuit, for the ngspice failure test
Vs s 0 1
X1 s 0 nokit_device
.control
set num_threads=1
op
.endc
.end
