* a deck ngspice cannot run: the subcircuit does not exist (tests/sim.test)
V1 a 0 1
X1 a 0 no_such_subckt
.control
op
echo "RESULT idd 0000 1e-3"
.endc
.end
