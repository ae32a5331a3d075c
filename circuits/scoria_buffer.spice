* scoria buffer

.include scoria_core.spice
.include scoria_bias.spice
.include scoria_enable.spice
.include scoria_fast_start.spice

.subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 en vdd vss

xcore in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss scoria_core
xbias iref vbp_diode vbp vbn vcas vdd vss scoria_bias
xenable en en_n en_buf iref vbp_diode vdd vss scoria_enable
xstart iref vbn vbp_diode vbp en_n en_buf vdd vss scoria_fast_start

.ends scoria_buffer
