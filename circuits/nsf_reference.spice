* NMOS follower reference

.subckt nsf_reference in out iref vdd vss

* follower, the buffer's M_N1 kind, length and width
xmn1 vdd in out vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.6 nf=40 ad=46.4 as=48.7 pd=11.6 ps=28.2

* sink, 50 units of 16/1 um mirrored from one, the bench sets iref
xmn2 out bias vss vss sky130_fd_pr__nfet_01v8 w=800 l=1 nf=50 ad=116 as=118.3 pd=14.5 ps=31.1
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* filter, so the sink's gate does not follow out through C_gd
xrf iref bias vss sky130_fd_pr__res_high_po_0p35 l=20
xcf bias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends nsf_reference
