Capacitances and gm of NMOS and PMOS at L 0.13 um in 1 to 40 fingers, at gm/ID about 15 and 8
* The PMOS nodes carry the NMOS biases with the signs turned, as in the tables, and every source is at 0 V.
VGN gate_n 0 dc 0.5
VDN drain_n 0 dc 0.6
VGP gate_p 0 dc -0.495
VDP drain_p 0 dc -0.6

.control
* The sources' currents flow out of the devices, hence the signs. Each figure is read at 10 MHz.
let omega = 2*pi*10e6

* GM/ID ABOUT 15
alter VGN dc = 0.5
alter VGP dc = -0.495
op
let n_b15_vgs = v(gate_n)
let p_b15_vgs = -v(gate_p)
print n_b15_vgs p_b15_vgs
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let n_b15_{$ng}_{$finger}_gm = abs(@n.xg_n_{$ng}_{$finger}.nsg13_lv_nmos[gm])
let n_b15_{$ng}_{$finger}_id = abs(@n.xg_n_{$ng}_{$finger}.nsg13_lv_nmos[ids])
print n_b15_{$ng}_{$finger}_gm n_b15_{$ng}_{$finger}_id
end
end
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let p_b15_{$ng}_{$finger}_gm = abs(@n.xg_p_{$ng}_{$finger}.nsg13_lv_pmos[gm])
let p_b15_{$ng}_{$finger}_id = abs(@n.xg_p_{$ng}_{$finger}.nsg13_lv_pmos[ids])
print p_b15_{$ng}_{$finger}_gm p_b15_{$ng}_{$finger}_id
end
end
ac lin 3 10meg 20meg
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let n_b15_{$ng}_{$finger}_cgg = -imag(i(vg_n_{$ng}_{$finger}))[0]/omega
let n_b15_{$ng}_{$finger}_cgd = imag(i(vh_n_{$ng}_{$finger}))[0]/omega
let n_b15_{$ng}_{$finger}_cdd = -imag(i(vd_n_{$ng}_{$finger}))[0]/omega
print n_b15_{$ng}_{$finger}_cgg n_b15_{$ng}_{$finger}_cgd n_b15_{$ng}_{$finger}_cdd
end
end
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let p_b15_{$ng}_{$finger}_cgg = -imag(i(vg_p_{$ng}_{$finger}))[0]/omega
let p_b15_{$ng}_{$finger}_cgd = imag(i(vh_p_{$ng}_{$finger}))[0]/omega
let p_b15_{$ng}_{$finger}_cdd = -imag(i(vd_p_{$ng}_{$finger}))[0]/omega
print p_b15_{$ng}_{$finger}_cgg p_b15_{$ng}_{$finger}_cgd p_b15_{$ng}_{$finger}_cdd
end
end

* GM/ID ABOUT 8
alter VGN dc = 0.675
alter VGP dc = -0.645
op
let n_b8_vgs = v(gate_n)
let p_b8_vgs = -v(gate_p)
print n_b8_vgs p_b8_vgs
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let n_b8_{$ng}_{$finger}_gm = abs(@n.xg_n_{$ng}_{$finger}.nsg13_lv_nmos[gm])
let n_b8_{$ng}_{$finger}_id = abs(@n.xg_n_{$ng}_{$finger}.nsg13_lv_nmos[ids])
print n_b8_{$ng}_{$finger}_gm n_b8_{$ng}_{$finger}_id
end
end
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let p_b8_{$ng}_{$finger}_gm = abs(@n.xg_p_{$ng}_{$finger}.nsg13_lv_pmos[gm])
let p_b8_{$ng}_{$finger}_id = abs(@n.xg_p_{$ng}_{$finger}.nsg13_lv_pmos[ids])
print p_b8_{$ng}_{$finger}_gm p_b8_{$ng}_{$finger}_id
end
end
ac lin 3 10meg 20meg
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let n_b8_{$ng}_{$finger}_cgg = -imag(i(vg_n_{$ng}_{$finger}))[0]/omega
let n_b8_{$ng}_{$finger}_cgd = imag(i(vh_n_{$ng}_{$finger}))[0]/omega
let n_b8_{$ng}_{$finger}_cdd = -imag(i(vd_n_{$ng}_{$finger}))[0]/omega
print n_b8_{$ng}_{$finger}_cgg n_b8_{$ng}_{$finger}_cgd n_b8_{$ng}_{$finger}_cdd
end
end
foreach ng 1 2 3 4 8 16 19 40
foreach finger 2 4
let p_b8_{$ng}_{$finger}_cgg = -imag(i(vg_p_{$ng}_{$finger}))[0]/omega
let p_b8_{$ng}_{$finger}_cgd = imag(i(vh_p_{$ng}_{$finger}))[0]/omega
let p_b8_{$ng}_{$finger}_cdd = -imag(i(vd_p_{$ng}_{$finger}))[0]/omega
print p_b8_{$ng}_{$finger}_cgg p_b8_{$ng}_{$finger}_cgd p_b8_{$ng}_{$finger}_cdd
end
end
.endc
.end
