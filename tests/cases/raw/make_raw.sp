rc divider for the raw file reader tests
* run from this directory: ngspice -b make_raw.sp
v1 in 0 dc 1 pulse(0 1 0 10p 10p 1n 2n) ac 1
r1 in y 1k
r2 y 0 3k
c1 y 0 1p

.control
set num_threads=1
set filetype=binary

op
write op.raw

tran 50p 1n
write tran.raw
set wr_vecnames
set wr_singlescale
option numdgt=15
wrdata tran_wrdata.txt v(in) i(v1) v(y)

ac dec 5 1e6 1e10
write ac.raw

write two.raw tran1.all ac1.all
.endc
.end
