scoria buffer bandwidth into the sampling load

.include ../circuits/scoria_buffer.spice
.include environment.inc

* nominal trim code
.param code=8

* unit small signal on the 0.25 V common mode
vsrc src 0 dc 0.25 ac 1
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.save v(samp)

.control
set num_threads=1

* sweep far past the poles of in, p, out and the switch
ac dec 100 1k 10g
let response = db(v(samp))
let flat = response[0]
let corner_level = flat - 3
meas ac bw_hz when response=$&corner_level fall=1

* report
let bw_mhz = bw_hz / 1e6
let peaking_db = vecmax(response) - flat
echo "gain_db = $&flat"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* keep the response for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata response.txt response
quit
.endc

.end
