scoria buffer THD at 10 MHz

.include ../circuits/scoria_buffer.spice
.include environment.inc

* nominal trim code
.param code=8

* 400 mVpp at 0.25 V common mode
vsrc src 0 dc 0.25 sin(0.25 0.2 10meg)
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(samp) v(out) v(in)

* settle 3 periods, then record 8 periods at 256 points a period
.control
set num_threads=1
tran 0.390625n 1.1u 0.3u 0.390625n
linearize v(samp) v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(samp) v(out) v(in)
.endc

.end
