* scoria power-down switches

.subckt scoria_enable en en_n en_buf iref vbp_diode vdd vss

* en buffer
* Two minimum inverters, so that the pin sees about 2 fF and every internal
* user gets a clean edge in both polarities.
xen_n_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xen_n_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_buf_p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode node to vss
* The switch sits on the diode side of the vbn filter, where its off-state
* leakage meets the diode's 5 kOhm and not the filter's 2 MOhm. L = 0.5 um
* keeps that leakage under a nanoampere at ff_hot.
xiref_off iref en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp diode node to vdd, on the diode side of the vbp filter for the same reason
xvbp_off vbp_diode en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends scoria_enable
