scoria buffer against a plain NMOS follower

.include ../circuits/scoria_buffer.spice
.include ../circuits/nsf_reference.spice
.include environment.inc

* nominal trim code
.param code=8

* buffer, 400 mVpp at 0.25 V common mode
vsrc src 0 dc 0.25 ac 1 sin(0.25 0.2 10meg)
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* reference follower on its own supply, so that each current can be read
* The control block sets iref_ref, the level and the amplitude of vsrc_ref.
vdd_ref vdd_ref 0 {vdd}
iref_ref vdd_ref iref_ref dc 15u
vsrc_ref src_ref 0 ac 1 sin(1.1 0.2 10meg)
xref in_ref out_ref iref_ref vdd_ref 0 nsf_reference

* source impedance and load of the reference, as in the environment
rsrc_ref src_ref in_ref 2k
csrc_ref in_ref 0 100f
xswn_ref out_ref vdd_ref samp_ref 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xswp_ref out_ref 0 samp_ref vdd_ref sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.2
xcsamp_ref samp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.options method=gear reltol=1e-4
.save v(samp) v(out) v(samp_ref) v(out_ref) v(in_ref) i(vdd) i(vdd_ref)

.control
set num_threads=1

* take amplitude and frequency from the buffer's source
let buffer_sine = @vsrc[sin]
let buffer_amplitude = buffer_sine[1]
let frequency = buffer_sine[2]
let reference_amplitude = buffer_amplitude

* match the reference's total current and quiescent output to the buffer's
* The level moves by the output error over a follower gain of about 0.85,
* and the mirror input scales with the current error.
let level = 1.1
let reference_iref = 15u
let step = 0
repeat 8
  op
  let buffer_current = -i(vdd)
  let reference_current = -i(vdd_ref)
  let out_error = v(out) - v(out_ref)
  let reference_iref = reference_iref * buffer_current / reference_current
  let level = level + out_error / 0.85
  let step = step + 1
  echo "compare: step $&step, reference $&reference_current A against $&buffer_current A, out error $&out_error V"
  alter iref_ref dc = $&reference_iref
  alter @vsrc_ref[sin] = [ $&level $&reference_amplitude $&frequency ]
end

* check the match at the last settings
op
let buffer_current = -i(vdd)
let reference_current = -i(vdd_ref)
let out_quiescent = v(out)
let out_error = v(out) - v(out_ref)
let level_error = v(in_ref) - level
if (abs(reference_current / buffer_current - 1) gt 1e-4) or (abs(out_error) gt 0.1m) or (abs(level_error) gt 0.1m)
  echo "Error: the reference follower did not settle to the buffer's current and output level"
  echo "compare: buffer $&buffer_current A, reference $&reference_current A, out error $&out_error V"
  quit 1
end

* report the settings
let supply_ua = buffer_current * 1e6
let reference_iref_ua = reference_iref * 1e6
echo "supply_ua = $&supply_ua"
echo "reference_iref_ua = $&reference_iref_ua"
echo "out_quiescent = $&out_quiescent"
echo "reference_level = $&level"

* scale the reference's input so that both outputs swing alike at the tone
ac lin 1 $&frequency $&frequency
let gain_ratio = mag(v(samp)) / mag(v(samp_ref))
let reference_amplitude = buffer_amplitude * gain_ratio
alter @vsrc_ref[sin] = [ $&level $&reference_amplitude $&frequency ]
echo "reference_amplitude = $&reference_amplitude"

* settle 3 periods, then record 8 periods at 256 points a period
tran 0.390625n 1.1u 0.3u 0.390625n
linearize v(samp) v(out) v(samp_ref) v(out_ref)
set wr_singlescale
set wr_vecnames
wrdata compare.txt v(samp) v(out) v(samp_ref) v(out_ref)
quit
.endc

.end
