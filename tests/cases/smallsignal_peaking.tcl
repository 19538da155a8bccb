# A half circuit with about 2 dB of peaking: the first cut's operating point at tt, 27 C with a 700 fF load in place of 50 fF.
-m1 {gm 0.01776 gds 0.00124 cgg 180.8e-15 cgd 65.6e-15 cdd 93.4e-15 sid 2.48e-22}
-m3 {gm 0.01104 gds 0.000745 cgg 93.8e-15 cgd 33.4e-15 cdd 47.3e-15 sid 1.53e-22}
-m5 {gm 0.000187 gds 0.0000134 cgg 3.0e-15 cgd 1.2e-15 cdd 1.8e-15 sid 2.6e-24}
-rf 2074 -rl1 262.5 -rl2 406.3 -cs 0.5e-12 -cl 700e-15 -temp 300.15
