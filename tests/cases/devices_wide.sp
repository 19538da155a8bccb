One NMOS of 160 um in 40 fingers at L 0.13 um, at the bias of its netlist's parameters vgs, vds, vsb and id
* XG has its gate driven and XD its drain, both at VGS vgs. XI carries the current id, and EI
* raises its gate until its drain sits at vds.
VG gate 0 dc {vgs}
VD drain 0 dc {vds}
VB bulk 0 dc {-vsb}
VGG gate_g gate dc 0 ac 1
XG drain gate_g 0 bulk sg13_lv_nmos w=160u l=0.13u ng=40
VDX drain_d drain dc 0 ac 1
VGD gate_d gate dc 0
XD drain_d gate_d 0 bulk sg13_lv_nmos w=160u l=0.13u ng=40
II 0 drain_i dc {id}
EI gate_i gate drain_i drain 1000
XI drain_i gate_i 0 bulk sg13_lv_nmos w=160u l=0.13u ng=40
* The nodeset starts XI's loop at its bias. Without it the operating point settles with XI's
* gate hundreds of volts below ground and its drain at the bulk's potential.
.nodeset v(drain_i)={vds} v(gate_i)={vgs}

.control
* The sources' currents flow out of the devices, hence the signs. Each figure is read at 10 MHz.
let omega = 2*pi*10e6

* AT THE SAME VGS AND THE SAME CURRENT
op
let gm_s = @n.xg.nsg13_lv_nmos[gm]
let id_a = @n.xg.nsg13_lv_nmos[ids]
let current_gm_s = @n.xi.nsg13_lv_nmos[gm]
let current_vgs_v = v(gate_i)
let current_vds_v = v(drain_i)
print gm_s id_a current_gm_s current_vgs_v current_vds_v

* CAPACITANCES
ac lin 3 10meg 20meg
let cgg_f = -imag(i(VGG))[0]/omega
let cgd_f = imag(i(VGD))[0]/omega
let cdd_f = -imag(i(VDX))[0]/omega
print cgg_f cgd_f cdd_f
.endc
.end
