* scoria vbp diode

.subckt scoria_vbp_diode vbp_diode vdd

* five elements at 4 uA from the 20 uA vbp branch, drawn inside the PMOS array
* They are the element of M_P2 and of the DAC units, so that both currents are
* counts of it. Drain and source areas are half a contacted strip, as in the array.
xpdiode1 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpdiode2 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpdiode3 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpdiode4 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpdiode5 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

.ends scoria_vbp_diode
