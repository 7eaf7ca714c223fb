Bench transmitter into 100 ohm
.include tx_p.inc
.include tx_n.inc
rsp tx_p_src line_p 50
rsn tx_n_src line_n 50
rterm line_p line_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 3.2n
wrdata line.txt v(line_p) v(line_n)
.endc
.end
