scoria buffer wake-up from power-down

.include ../circuits/scoria_buffer.spice
.include signal_path.inc

* The first run starts from the en-high operating point with the reference
* on (on = 1) and gives the settled THD. The second (on = 0) starts in
* power-down with the reference off, raises en at 0.2 us and the reference
* 5 us later, each with a real edge.
* The reference's rise time is a parameter, for studies of slower
* references outside CI.
.param on=1 ref_rise=20n
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 {on*vdd} 0.2u {on*vdd} 0.202u {vdd})
ren en_drive en 1k
iref vdd iref pwl(0 {on*10u} 5.2u {on*10u} {5.2u+ref_rise} 10u)

* trim pins at code 8
vtrim3 trim3_drive 0 dc {vdd}
vtrim2 trim2_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* 400 mVpp at 0.25 V common mode
vsrc src 0 dc 0.25 sin(0.25 0.2 10meg)
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(samp) v(xdut.xstart.hold)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled reference, 3 periods to settle and 8 recorded, with the bypass
* gate beside it, which must sit low (bypasses open)
tran 0.78125n 1.1u 0.3u 0.78125n
linearize v(samp) v(xdut.xstart.hold)
wrdata settled.txt v(samp) v(xdut.xstart.hold)

* wake-up, 13 us at 128 points a tone period
alterparam on=0
reset
tran 0.78125n 13u 0 0.78125n
linearize v(samp) v(xdut.xstart.hold)
wrdata wake.txt v(samp) v(xdut.xstart.hold)
quit
.endc

.end
