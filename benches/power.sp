scoria buffer supply power

.include ../circuits/scoria_buffer.spice
.include environment.inc

* nominal trim code, the control block visits the end codes too
.param code=8

* 400 mVpp at 0.25 V common mode
vsrc src 0 dc 0.25 sin(0.25 0.2 10meg)
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.save v(vdd) i(vdd)

.control
set num_threads=1

* average over 5 whole periods after 3 settling periods
tran 1n 0.8u 0 1n
let power = -v(vdd) * i(vdd)
meas tran supply_w avg power from=0.3u to=0.8u
let supply_mw = supply_w * 1e3
echo "supply_mw = $&supply_mw"

* repeat at the end codes, which the steering DAC must not change
alterparam code=0
reset
tran 1n 0.8u 0 1n
let power = -v(vdd) * i(vdd)
meas tran supply_code0_w avg power from=0.3u to=0.8u
let supply_code0_mw = supply_code0_w * 1e3
echo "supply_code0_mw = $&supply_code0_mw"

alterparam code=15
reset
tran 1n 0.8u 0 1n
let power = -v(vdd) * i(vdd)
meas tran supply_code15_w avg power from=0.3u to=0.8u
let supply_code15_mw = supply_code15_w * 1e3
echo "supply_code15_mw = $&supply_code15_mw"
quit
.endc

.end
