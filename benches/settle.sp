scoria buffer power-up settling of the bias lines

.include ../circuits/scoria_buffer.spice
.include signal_path.inc

* supply from 0 in 1 us, with the reference and the code 8 pin rising alongside
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
etrim3 trim3_drive 0 vdd 0 1
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* enable tied to the supply through 1 kOhm, so that it rises with it
ren vdd en 1k

* input held at its common mode
vsrc src 0 dc 0.25
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(xdut.vbp) v(xdut.vbn) v(xdut.vcas)

.control
set num_threads=1

* The filters are 2 MOhm into 16.4 pF (33 us), so 2 ms leaves well under 1 uV.
tran 1u 2m 0 2u

* time of the last exit from 1 mV around each line's final value
* A failed meas keeps an old value, so each result starts negative and is
* checked. A line that still moves after 1.5 ms has no final value in the run.
let ready_ms = 0

* vbp
let level = v(xdut.vbp)
let final = level[length(level) - 1]
let offset = abs(level - final)
let vbp_exit_s = -1
let vbp_late_v = -1
meas tran vbp_exit_s when offset=1m cross=last
meas tran vbp_late_v find level at=1.5m
let drift = abs(final - vbp_late_v)
if (vbp_exit_s lt 0) or (vbp_late_v lt 0) or (drift gt 0.1m)
  echo "Error: vbp does not settle within 1 mV in the run (drift after 1.5 ms $&drift V)"
  quit 1
end
let vbp_ready_ms = vbp_exit_s * 1e3
let ready_ms = ready_ms * (ready_ms ge vbp_ready_ms) + vbp_ready_ms * (ready_ms lt vbp_ready_ms)
echo "vbp_final_v = $&final"
echo "vbp_ready_ms = $&vbp_ready_ms"

* vbn
let level = v(xdut.vbn)
let final = level[length(level) - 1]
let offset = abs(level - final)
let vbn_exit_s = -1
let vbn_late_v = -1
meas tran vbn_exit_s when offset=1m cross=last
meas tran vbn_late_v find level at=1.5m
let drift = abs(final - vbn_late_v)
if (vbn_exit_s lt 0) or (vbn_late_v lt 0) or (drift gt 0.1m)
  echo "Error: vbn does not settle within 1 mV in the run (drift after 1.5 ms $&drift V)"
  quit 1
end
let vbn_ready_ms = vbn_exit_s * 1e3
let ready_ms = ready_ms * (ready_ms ge vbn_ready_ms) + vbn_ready_ms * (ready_ms lt vbn_ready_ms)
echo "vbn_final_v = $&final"
echo "vbn_ready_ms = $&vbn_ready_ms"

* vcas
let level = v(xdut.vcas)
let final = level[length(level) - 1]
let offset = abs(level - final)
let vcas_exit_s = -1
let vcas_late_v = -1
meas tran vcas_exit_s when offset=1m cross=last
meas tran vcas_late_v find level at=1.5m
let drift = abs(final - vcas_late_v)
if (vcas_exit_s lt 0) or (vcas_late_v lt 0) or (drift gt 0.1m)
  echo "Error: vcas does not settle within 1 mV in the run (drift after 1.5 ms $&drift V)"
  quit 1
end
let vcas_ready_ms = vcas_exit_s * 1e3
let ready_ms = ready_ms * (ready_ms ge vcas_ready_ms) + vcas_ready_ms * (ready_ms lt vcas_ready_ms)
echo "vcas_final_v = $&final"
echo "vcas_ready_ms = $&vcas_ready_ms"

echo "ready_ms = $&ready_ms"
quit
.endc

.end
