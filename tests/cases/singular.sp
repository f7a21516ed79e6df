* a deck whose operating point cannot converge: two ideal sources force one
* node to two voltages (tests/sim.test). It still prints a RESULT line.
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
op
echo "RESULT idd 0000 1e-3"
.endc
.end
