scoria buffer output noise on the sampling capacitor

.include ../circuits/scoria_buffer.spice
.include environment.inc

* nominal trim code
.param code=8

vsrc src 0 dc 0.25 ac 1
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* KLU gives wrong results in .noise in this ngspice, so use Sparse 1.3
.options sparse

.control
set num_threads=1

* integrate over exactly the specified band, with per-device totals
noise v(samp) vsrc dec 50 1k 20meg 1
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* hand the per-device totals to the post script
print all > noise_totals.txt
quit
.endc

.end
