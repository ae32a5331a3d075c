* scoria trim DAC
* Written by circuits/make_trim_dac.py. Edit that script, not this file.

.subckt scoria_trim_dac p vbp vcas trim3 trim2 trim1 trim0 vdd vss

* Each unit is two source elements of W = 4 um, L = 1 um at 4 uA, the same
* instance as M_P2 and the bias PMOS diode, so that every ratio is a count of
* identical instances. Every element is its own instance (no nf, no m) to keep
* its own mismatch draw.

* The steering and dump switches are cascodes in saturation, gates at vcas
* when on and at vdd when off. The unit drains (drain0 to drain3) then sit at
* vcas + V_SG and never follow p, so a steered unit loads p with one switch
* drain only. Switches that conduct in triode with their gates on vss put
* their channel charge on p and added quadrature HD2 with every code.
* W = 4 um at L = 0.5 um per unit keeps that drain small. At the crest of
* the slow corners at 1.7 V, p rises above vcas + |V_T| and the conducting
* switches enter triode. A wider switch does not move that limit and loads p
* more, so only a higher vcas with lower-V_Dsat units would.

* bit 0, 1 unit
xsource0_1_1 drain0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource0_1_2 drain0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer0_1 p steer_gate0 drain0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump0_1 vss dump_gate0 drain0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

* bit 0 gate drive
xinvert0_n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinvert0_p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate0_n steer_gate0 trim0 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate0_p steer_gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate0_n dump_gate0 trim0_n vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate0_p dump_gate0 trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* bit 1, 2 units
xsource1_1_1 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource1_1_2 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer1_1 p steer_gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump1_1 vss dump_gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource1_2_1 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource1_2_2 drain1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer1_2 p steer_gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump1_2 vss dump_gate1 drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

* bit 1 gate drive
xinvert1_n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinvert1_p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate1_n steer_gate1 trim1 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate1_p steer_gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate1_n dump_gate1 trim1_n vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate1_p dump_gate1 trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* bit 2, 4 units
xsource2_1_1 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_1_2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer2_1 p steer_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump2_1 vss dump_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_2_1 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_2_2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer2_2 p steer_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump2_2 vss dump_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_3_1 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_3_2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer2_3 p steer_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump2_3 vss dump_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_4_1 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource2_4_2 drain2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer2_4 p steer_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump2_4 vss dump_gate2 drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

* bit 2 gate drive
xinvert2_n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinvert2_p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate2_n steer_gate2 trim2 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate2_p steer_gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate2_n dump_gate2 trim2_n vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate2_p dump_gate2 trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* bit 3, 8 units
xsource3_1_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_1_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_1 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_1 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_2_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_2_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_2 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_2 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_3_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_3_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_3 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_3 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_4_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_4_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_4 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_4 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_5_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_5_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_5 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_5 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_6_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_6_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_6 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_6 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_7_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_7_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_7 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_7 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_8_1 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsource3_8_2 drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsteer3_8 p steer_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdump3_8 vss dump_gate3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

* bit 3 gate drive
xinvert3_n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinvert3_p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate3_n steer_gate3 trim3 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xsteer_gate3_p steer_gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate3_n dump_gate3 trim3_n vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdump_gate3_p dump_gate3 trim3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends scoria_trim_dac
