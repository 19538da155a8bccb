Drain current at VGS 0 and VDS of the supply, of the devices in the netlist
* The PMOS drain is at minus the supply, its source and bulk at 0 V, so that both read as magnitudes.
VDN drain_n 0 dc {vdd}
VDP drain_p 0 dc {-vdd}

.control
* The drain sources carry the terminal current, channel and junction. ids is the channel's alone.
op
let n_drain_a = abs(i(VDN))
let n_channel_a = abs(@n.xn.nsg13_lv_nmos[ids])
let p_drain_a = abs(i(VDP))
let p_channel_a = abs(@n.xp.nsg13_lv_pmos[ids])
print n_drain_a n_channel_a p_drain_a p_channel_a
.endc
.end
