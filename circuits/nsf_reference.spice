* NMOS follower reference

.subckt nsf_reference in out iref vdd vss

* follower, the buffer's M_N1 kind, length and width
xmn1 vdd in out vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.6 nf=40 ad=46.4 as=48.7 pd=11.6 ps=28.2

* sink, 50 units of 8/1 um mirrored from one, the bench sets iref
xmn2 out bias vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=50 ad=58 as=60.3 pd=14.5 ps=31.1
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* filter, so the sink's gate does not follow out through C_gd
xrf iref bias vss sky130_fd_pr__res_high_po_0p35 l=20
xcf bias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends nsf_reference
