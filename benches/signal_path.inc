* scoria-buffer signal path of the bench

* source impedance of the driving stage
rsrc src in 2k
csrc in 0 100f

* sampling switch, closed, sized as the converter's own
xswn out vdd samp 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xswp out 0 samp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=11.2

* sampling capacitor, 1.00 pF at tt (2 fF/um2 on a 22.36 um drawn-plus-bias square)
xcsamp samp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
