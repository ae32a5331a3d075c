* scoria bias distribution

.subckt scoria_bias iref vbp_diode vbp vbn vcas vdd vss

* Mirror devices are exact copies of the follower unit instances (NMOS
* W = 16 um, L = 1 um, PMOS element W = 4 um, L = 1 um), so that each ratio is
* a count of identical instances and holds over the corners. A longer mirror
* input would not track the L = 1 um units, so the flicker of the inputs is
* removed by the two RC filters (corner near 4.8 kHz) instead.

* reference diode, one sink unit at iref
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* vbp branch, two sink units for 20 uA into the PMOS diode of the core's array
xbranch1 vbp_diode iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xbranch2 vbp_diode iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* vcas branch, half a sink unit for 5 uA, to stay inside 30 uA besides iref
* The diode runs at about twelve times the unit element's current density, so
* that the DAC's cascode switches hold each unit source 0.1 V above V_Dsat at
* every corner and track it over the corners (a wide-swing cascode bias).
xcas_sink vcas iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xcas_diode vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=2 ad=0.247 as=0.247 pd=1.43 ps=1.43

* vcas decoupling to vdd, for the gate charge that moves at a code change
xccas1 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas2 vcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Each filter resistor is 20 strips of res_high_po_0p35 at L = 100 um
* (100.5 kOhm each, 2.01 MOhm in all). Each filter capacitor is 9 MIM
* squares of 30 um (1.82 pF each, 16.4 pF in all, 8100 um2 of capacitor),
* the count that fits the 30,000 um2 macro. The layout draws filter_squares
* of them a line (layout/scoria_floorplan.tcl) and refuses to build when this
* file holds another count. Each line's capacitor returns to the rail of its
* own mirror sources, so that supply ripple does not reach V_GS.

* vbn filter resistor
xrn1 iref vbn_1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn2 vbn_1 vbn_2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn3 vbn_2 vbn_3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn4 vbn_3 vbn_4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn5 vbn_4 vbn_5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn6 vbn_5 vbn_6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn7 vbn_6 vbn_7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn8 vbn_7 vbn_8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn9 vbn_8 vbn_9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn10 vbn_9 vbn_10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn11 vbn_10 vbn_11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn12 vbn_11 vbn_12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn13 vbn_12 vbn_13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn14 vbn_13 vbn_14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn15 vbn_14 vbn_15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn16 vbn_15 vbn_16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn17 vbn_16 vbn_17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn18 vbn_17 vbn_18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn19 vbn_18 vbn_19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn20 vbn_19 vbn vss sky130_fd_pr__res_high_po_0p35 l=100

* vbn filter capacitor, bottom plate on vss
xcn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn6 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn7 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn8 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn9 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbp filter resistor
xrp1 vbp_diode vbp_1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp2 vbp_1 vbp_2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp3 vbp_2 vbp_3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp4 vbp_3 vbp_4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp5 vbp_4 vbp_5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp6 vbp_5 vbp_6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp7 vbp_6 vbp_7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp8 vbp_7 vbp_8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp9 vbp_8 vbp_9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp10 vbp_9 vbp_10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp11 vbp_10 vbp_11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp12 vbp_11 vbp_12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp13 vbp_12 vbp_13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp14 vbp_13 vbp_14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp15 vbp_14 vbp_15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp16 vbp_15 vbp_16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp17 vbp_16 vbp_17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp18 vbp_17 vbp_18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp19 vbp_18 vbp_19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp20 vbp_19 vbp vss sky130_fd_pr__res_high_po_0p35 l=100

* vbp filter capacitor, bottom plate on vdd
xcp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp7 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp8 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp9 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends scoria_bias
