rppd resistance by AC against the model's r_dc and r_ac
XZERO A B VSS rppd_one
XBIAS C D VSS rppd_one
VSS VSS 0 0
VA A 0 0.9 ac 1
VB B 0 0.9
VC C 0 0.9 ac 1
VD D 0 0.6

.control
* NO CURRENT AND 0.3 V ACROSS
op
let zero_dc_ohm = @n.xzero.xr1.nr1[r_dc]
let zero_model_ac_ohm = @n.xzero.xr1.nr1[r_ac]
let bias_dc_ohm = @n.xbias.xr1.nr1[r_dc]
let bias_model_ac_ohm = @n.xbias.xr1.nr1[r_ac]
print zero_dc_ohm zero_model_ac_ohm bias_dc_ohm bias_model_ac_ohm

* SMALL-SIGNAL RESISTANCE AT 10 MHZ
ac lin 1 10meg 10meg
let zero_ac_ohm = -1/real(i(VA))
let bias_ac_ohm = -1/real(i(VC))
print zero_ac_ohm bias_ac_ohm
.endc
.end
