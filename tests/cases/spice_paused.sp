paused batch deck
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
stop when time > 1n
tran 10p 3n
alter v1 dc = 1
delete all
stop when time > 2n
resume
alter v1 dc = 2
delete all
resume
let n = length(time)
let vb = v(b)
let last = vb[n - 1]
echo "final = $&last"
.endc
.end
