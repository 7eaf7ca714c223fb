Deck that leaves the thread count to ngspice
v1 a 0 1
r1 a 0 1k

.control
op
.endc
.end
