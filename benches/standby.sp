scoria buffer supply current in power-down

.include ../circuits/scoria_buffer.spice
.include signal_path.inc

* The chip's reference is turned off with en, so the bench's is off too.
vdd vdd 0 {vdd}
iref vdd iref dc 0

* en low through 1 kOhm (high for the last case), trim pins at code 8
.param en_level=0
ven en_drive 0 dc {en_level*vdd}
ren en_drive en 1k
.param code=8
vtrim3 trim3_drive 0 dc {vdd}
vtrim2 trim2_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* input held at a level, or the 400 mVpp tone at 0.25 V
.param level=0.05 swing=0
vsrc src 0 dc {level} sin({level} {swing} 10meg)
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* M_N1 replica on the buffer's own p and out, as in the op bench
er_p r_p 0 xdut.xcore.p 0 1
er_out r_out 0 out 0 1
vr_mn1 vdd_mn1 0 {vdd}
xr_mn1 vdd_mn1 r_p r_out 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=0.6 nf=40 ad=46.4 as=48.7 pd=11.6 ps=28.2

.options method=gear reltol=1e-4
.save v(vdd) i(vdd) i(vr_mn1) v(xdut.xcore.p) v(out)

.control
set num_threads=1

* The current is averaged over 5 tone periods after 2 us, by when out has
* followed the tone's crests and only leakage is left.
let standby_ua = 0
foreach case 1 2 3 4
  if $case eq 1
    alterparam level=0.05
  end
  if $case eq 2
    alterparam level=0.25
  end
  if $case eq 3
    alterparam level=0.45
  end
  if $case eq 4
    alterparam level=0.25
    alterparam swing=0.2
  end
  reset
  tran 2n 2.5u 0 2n
  let supply = -i(vdd)
  let mn1 = -i(vr_mn1)
  let p_level = v(xdut.xcore.p)
  let out_level = v(out)

  * A failed meas keeps the old value, so each result starts out of range.
  let case_a = -1
  let case_p_v = -1
  meas tran case_a avg supply from=2u to=2.5u
  meas tran case_mn1_a avg mn1 from=2u to=2.5u
  meas tran case_p_v avg p_level from=2u to=2.5u
  meas tran case_out_v avg out_level from=2u to=2.5u
  if (case_a lt -1n) or (case_p_v lt 0)
    echo "Error: the measures of case $case failed"
    quit 1
  end
  let case_ua = case_a * 1e6
  let case_mn1_ua = case_mn1_a * 1e6
  echo "standby_case{$case}_ua = $&case_ua"
  echo "standby_case{$case}_mn1_ua = $&case_mn1_ua"
  echo "standby_case{$case}_p_v = $&case_p_v"
  echo "standby_case{$case}_out_v = $&case_out_v"
  if case_ua gt standby_ua
    let standby_ua = case_ua
  end
end
echo "standby_ua = $&standby_ua"

* With en high and the reference still off, the fast start holds both lines
* at their pre-charge levels and the followers run at a fraction of their
* currents. This is printed, not held.
alterparam en_level=1
alterparam level=0.25
alterparam swing=0
reset
tran 2n 2.5u 0 2n
let supply = -i(vdd)
let waiting_a = -1
meas tran waiting_a avg supply from=2u to=2.5u
if waiting_a lt 0
  echo "Error: the measure of the waiting case failed"
  quit 1
end
let waiting_ua = waiting_a * 1e6
echo "waiting_ua = $&waiting_ua"
quit
.endc

.end
