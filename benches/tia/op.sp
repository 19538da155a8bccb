TIA operating point for the small-signal solver
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
op

* HALF CIRCUIT DEVICES
* One side of the differential circuit: M1 drives XN from INP, M3 drives OUTP from XN, and M6 returns OUTN into XN.
* The model's cgg, cgd and cdd hold only the intrinsic charge, so the overlap and junction
* capacitances are added to give what an AC run at the gate and the drain measures.
foreach device m1 m3 m6
  let {$device}_gm = @n.xdut.x{$device}.nsg13_lv_nmos[gm]
  let {$device}_gds = @n.xdut.x{$device}.nsg13_lv_nmos[gds]
  let {$device}_cgg = @n.xdut.x{$device}.nsg13_lv_nmos[cgg] + @n.xdut.x{$device}.nsg13_lv_nmos[cgsol] + @n.xdut.x{$device}.nsg13_lv_nmos[cgdol]
  let {$device}_cgd = @n.xdut.x{$device}.nsg13_lv_nmos[cgd] + @n.xdut.x{$device}.nsg13_lv_nmos[cgdol]
  let {$device}_cdd = @n.xdut.x{$device}.nsg13_lv_nmos[cdd] + @n.xdut.x{$device}.nsg13_lv_nmos[cgdol] + @n.xdut.x{$device}.nsg13_lv_nmos[cjd]
  let {$device}_sid = @n.xdut.x{$device}.nsg13_lv_nmos[sid]
  let {$device}_id = @n.xdut.x{$device}.nsg13_lv_nmos[ids]
  print {$device}_gm {$device}_gds {$device}_cgg {$device}_cgd {$device}_cdd {$device}_sid {$device}_id
end

* HALF CIRCUIT RESISTORS
* We read r_dc, because the model's r_ac leaves out the two contact resistances. At 10 MHz an
* rppd of 1 x 7.8 um measured 2074 Ohm by AC, its r_dc, against an r_ac of 2004 Ohm.
let rf_ohm = @n.xdut.xrfp.nr1[r_dc]
let rl1_ohm = @n.xdut.xrl1n.nr1[r_dc]
let rl2_ohm = @n.xdut.xrl2p.nr1[r_dc]
print rf_ohm rl1_ohm rl2_ohm
.endc
.end
