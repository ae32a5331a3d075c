* scoria-buffer linear floor of the THD method

* source and its impedance
vsrc src 0 dc 0.25 sin(0.25 0.2 10e6)
rsrc src in 2k
csrc in 0 100f

* linear load in place of the buffer and switch
rload in samp 50
cload samp 0 1p

* same options as the THD runs
.options method=gear reltol=1e-4
.save v(samp) v(in)

.control
set num_threads=1

* 256 points a period, 3 periods to settle, 8 recorded
tran 390.625p 1.1u 300n 390.625p
linearize v(samp) v(in)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(samp) v(in)
quit
.endc

.end
