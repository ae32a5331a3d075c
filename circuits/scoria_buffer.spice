* scoria buffer

.include scoria_core.spice
.include scoria_bias.spice

.subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 vdd vss

xcore in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss scoria_core
xbias iref vbp_diode vbp vbn vcas vdd vss scoria_bias

.ends scoria_buffer
