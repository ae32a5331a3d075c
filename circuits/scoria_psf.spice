* scoria PMOS follower

.subckt scoria_psf in p vbp vdd vss

* follower, n-well on vdd
* L = 0.7 um balances the NMOS body term at tt, the 0.35 to 0.5 um bin bends the wrong way
* W = 90 um in 10 um fingers keeps p 0.35 V under vdd at the ss_cold crest
xmp1 vss in p vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.7 nf=9 ad=14.5 as=14.5 pd=12.9 ps=12.9

* source, 160 uA from 40 elements of 4/1 um at 4 uA, the bias diode's and the DAC's element
* Separate instances, because a 4 um finger inside one wide device takes the wide bin and about 8% more current.
* Drain and source areas are half a contacted strip, because the array shares every diffusion.
xmp2_1 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_2 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_3 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_4 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_5 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_6 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_7 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_8 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_9 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_10 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_11 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_12 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_13 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_14 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_15 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_16 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_17 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_18 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_19 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_20 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_21 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_22 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_23 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_24 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_25 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_26 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_27 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_28 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_29 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_30 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_31 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_32 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_33 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_34 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_35 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_36 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_37 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_38 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_39 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmp2_40 p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

.ends scoria_psf
