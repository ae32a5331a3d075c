* scoria core

.include scoria_psf.spice
.include scoria_nsf.spice
.include scoria_trim_dac.spice
.include scoria_vbp_diode.spice

.subckt scoria_core in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss

* followers and trim
xpsf in p vbp vdd vss scoria_psf
xnsf p out vbn vdd vss scoria_nsf
xtrim p vbp vcas trim3 trim2 trim1 trim0 vdd vss scoria_trim_dac

* PMOS mirror input, inside the array of M_P2 and the DAC
xvbp_diode vbp_diode vdd scoria_vbp_diode

.ends scoria_core
