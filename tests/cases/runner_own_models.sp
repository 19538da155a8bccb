Runner test, a deck that carries its own models
.lib cornerMOSlv.lib mos_tt
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
.endc
.end
