# The first cut's half circuit at tt, 27 C as printed by bharal::smallsignal::operating_point [file join $bharal::root netlist tia.spice] tt 27 at commit 57b42c4, one element a line.
temp 300.15 nodes {in x y} input in output y elements {
    {capacitor CS in 0 0.5e-12}
    {capacitor CL y 0 50e-15}
    {resistor RF in -y 2073.958}
    {resistor RL1 x 0 262.5002}
    {resistor RL2 y 0 406.3364}
    {transconductance M1.gm x in 0.01776253}
    {conductance M1.gds x 0 0.001239868}
    {capacitor M1.cgs in 0 1.1511904000000001e-13}
    {capacitor M1.cgd x in 6.563476e-14}
    {capacitor M1.cdb x 0 2.7722540000000004e-14}
    {noise M1.channel x 0 2.476765e-22}
    {transconductance M3.gm y x 0.01104298}
    {conductance M3.gds y 0 0.0007453227}
    {capacitor M3.cgs x 0 6.041627e-14}
    {capacitor M3.cgd y x 3.339133e-14}
    {capacitor M3.cdb y 0 1.3896480000000005e-14}
    {noise M3.channel y 0 1.530355e-22}
    {transconductance M6.gm x -y 0.0001870741}
    {conductance M6.gds x 0 1.341649e-5}
    {capacitor M6.cgs y 0 1.795662e-15}
    {capacitor M6.cgd x -y 1.21066e-15}
    {capacitor M6.cdb x 0 6.290879999999999e-16}
    {noise M6.channel x 0 2.603148e-24}
}
