* scoria NMOS follower

.subckt scoria_nsf p out vbn vdd vss

* follower, bulk on the substrate
* L = 0.6 um and 8 um fingers sit inside one model bin (k1 near 0.43), whose body term M_P1 matches
* W = 320 um sets V_GS near 0.62 V at 500 uA, which centres out between the corner extremes
xmn1 vdd p out vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.6 nf=40 ad=46.4 as=48.7 pd=11.6 ps=28.2

* sink, 50 NMOS units of 16/1 um at 10 uA, 500 uA
* 16 um fingers keep V_Dsat near 0.09 V at 85 C, for the ff_hot trough at code 0
xmn2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=800 l=1 nf=50 ad=116 as=118.3 pd=14.5 ps=31.1

.ends scoria_nsf
