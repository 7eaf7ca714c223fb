Instance of a subcircuit that is never defined
x1 a 0 missing_cell
r1 a 0 1k

.control
set num_threads=1
tran 10p 1n
.endc
.end
