TIA pulse bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
* IIN, at the end of the deck, pushes its current into INP and out of INN.
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
* The initial transient solution table would fill the log.
set noinit
tran 5p 45n 0 200p

* SIGNAL
* The differential output less its value before the first pulse.
* Measures append their lines to measures.txt in the run folder, since sign-off takes every printed name = value line for a figure.
let vd = v(OUTP)-v(OUTN)
meas tran base find vd at=2n >> measures.txt
let sig = vd - base

* SMALL PULSE
meas tran peak_small max sig from=3n to=23n >> measures.txt
let low = 0.1*peak_small
let half = 0.5*peak_small
let high = 0.9*peak_small
meas tran low_small when sig=$&low rise=1 from=3n to=23n >> measures.txt
meas tran high_small when sig=$&high rise=1 from=3n to=23n >> measures.txt
meas tran lead_small when sig=$&half rise=1 from=3n to=23n >> measures.txt
meas tran trail_small when sig=$&half fall=1 from=$&lead_small to=23n >> measures.txt
let peak_small_mv = peak_small*1e3
let rise_small_ps = (high_small - low_small)*1e12
let fwhm_small_ps = (trail_small - lead_small)*1e12
print peak_small_mv rise_small_ps fwhm_small_ps

* LARGE PULSE
meas tran peak_large max sig from=23n to=45n >> measures.txt
let low = 0.1*peak_large
let half = 0.5*peak_large
let high = 0.9*peak_large
meas tran low_large when sig=$&low rise=1 from=23n to=45n >> measures.txt
meas tran high_large when sig=$&high rise=1 from=23n to=45n >> measures.txt
meas tran lead_large when sig=$&half rise=1 from=23n to=45n >> measures.txt
meas tran trail_large when sig=$&half fall=1 from=$&lead_large to=45n >> measures.txt
let peak_large_mv = peak_large*1e3
let rise_large_ps = (high_large - low_large)*1e12
let fwhm_large_ps = (trail_large - lead_large)*1e12
print peak_large_mv rise_large_ps fwhm_large_ps
.endc
* PULSES
* Gaussian pulses of 300 ps FWHM (sigma 127.4 ps), a small one of 2 uA peak centred at 5 ns and a
* large one of 200 uA at 25 ns. bin/bharal pulses writes the PWL from lib/bharal/pulses.tcl, every
* 5 ps within 640 ps of each centre, and zero between.
IIN INN INP PWL(
+ 0 0 4.355e-09 0 4.36e-09 6.62134e-12 4.365e-09 8.0582e-12 4.37e-09 9.79176e-12 4.375e-09 1.188e-11
+ 4.38e-09 1.43913e-11 4.385e-09 1.74067e-11 4.39e-09 2.10215e-11 4.395e-09 2.53478e-11 4.4e-09 3.05176e-11 4.405e-09 3.66851e-11
+ 4.41e-09 4.40313e-11 4.415e-09 5.27672e-11 4.42e-09 6.31389e-11 4.425e-09 7.5433e-11 4.43e-09 8.99823e-11 4.435e-09 1.07172e-10
+ 4.44e-09 1.2745e-10 4.445e-09 1.51332e-10 4.45e-09 1.79411e-10 4.455e-09 2.12373e-10 4.46e-09 2.51004e-10 4.465e-09 2.96206e-10
+ 4.47e-09 3.4901e-10 4.475e-09 4.10594e-10 4.48e-09 4.82301e-10 4.485e-09 5.6566e-10 4.49e-09 6.62404e-10 4.495e-09 7.74501e-10
+ 4.5e-09 9.04175e-10 4.505e-09 1.05393e-09 4.51e-09 1.22661e-09 4.515e-09 1.42537e-09 4.52e-09 1.6538e-09 4.525e-09 1.91588e-09
+ 4.53e-09 2.21607e-09 4.535e-09 2.55936e-09 4.54e-09 2.95128e-09 4.545e-09 3.39797e-09 4.55e-09 3.90625e-09 4.555e-09 4.48365e-09
+ 4.56e-09 5.13847e-09 4.565e-09 5.87987e-09 4.57e-09 6.71788e-09 4.575e-09 7.66352e-09 4.58e-09 8.72881e-09 4.585e-09 9.92688e-09
+ 4.59e-09 1.1272e-08 4.595e-09 1.27797e-08 4.6e-09 1.44668e-08 4.605e-09 1.63514e-08 4.61e-09 1.8453e-08 4.615e-09 2.07927e-08
+ 4.62e-09 2.3393e-08 4.625e-09 2.6278e-08 4.63e-09 2.94734e-08 4.635e-09 3.30064e-08 4.64e-09 3.6906e-08 4.645e-09 4.12029e-08
+ 4.65e-09 4.59292e-08 4.655e-09 5.11189e-08 4.66e-09 5.68074e-08 4.665e-09 6.30317e-08 4.67e-09 6.98304e-08 4.675e-09 7.72434e-08
+ 4.68e-09 8.53118e-08 4.685e-09 9.40779e-08 4.69e-09 1.03585e-07 4.695e-09 1.13878e-07 4.7e-09 1.25e-07 4.705e-09 1.36998e-07
+ 4.71e-09 1.49916e-07 4.715e-09 1.63799e-07 4.72e-09 1.78693e-07 4.725e-09 1.94641e-07 4.73e-09 2.11686e-07 4.735e-09 2.2987e-07
+ 4.74e-09 2.49231e-07 4.745e-09 2.69807e-07 4.75e-09 2.91632e-07 4.755e-09 3.14738e-07 4.76e-09 3.39151e-07 4.765e-09 3.64896e-07
+ 4.77e-09 3.9199e-07 4.775e-09 4.20448e-07 4.78e-09 4.50278e-07 4.785e-09 4.81483e-07 4.79e-09 5.14057e-07 4.795e-09 5.4799e-07
+ 4.8e-09 5.83265e-07 4.805e-09 6.19854e-07 4.81e-09 6.57725e-07 4.815e-09 6.96835e-07 4.82e-09 7.37135e-07 4.825e-09 7.78565e-07
+ 4.83e-09 8.21058e-07 4.835e-09 8.64537e-07 4.84e-09 9.08918e-07 4.845e-09 9.54107e-07 4.85e-09 1e-06 4.855e-09 1.04649e-06
+ 4.86e-09 1.09345e-06 4.865e-09 1.14076e-06 4.87e-09 1.18829e-06 4.875e-09 1.23589e-06 4.88e-09 1.28343e-06 4.885e-09 1.33073e-06
+ 4.89e-09 1.37766e-06 4.895e-09 1.42405e-06 4.9e-09 1.46973e-06 4.905e-09 1.51455e-06 4.91e-09 1.55833e-06 4.915e-09 1.60091e-06
+ 4.92e-09 1.64212e-06 4.925e-09 1.68179e-06 4.93e-09 1.71978e-06 4.935e-09 1.75591e-06 4.94e-09 1.79005e-06 4.945e-09 1.82204e-06
+ 4.95e-09 1.85175e-06 4.955e-09 1.87905e-06 4.96e-09 1.90381e-06 4.965e-09 1.92593e-06 4.97e-09 1.94531e-06 4.975e-09 1.96186e-06
+ 4.98e-09 1.97551e-06 4.985e-09 1.98618e-06 4.99e-09 1.99385e-06 4.995e-09 1.99846e-06 5e-09 2e-06 5.005e-09 1.99846e-06
+ 5.01e-09 1.99385e-06 5.015e-09 1.98618e-06 5.02e-09 1.97551e-06 5.025e-09 1.96186e-06 5.03e-09 1.94531e-06 5.035e-09 1.92593e-06
+ 5.04e-09 1.90381e-06 5.045e-09 1.87905e-06 5.05e-09 1.85175e-06 5.055e-09 1.82204e-06 5.06e-09 1.79005e-06 5.065e-09 1.75591e-06
+ 5.07e-09 1.71978e-06 5.075e-09 1.68179e-06 5.08e-09 1.64212e-06 5.085e-09 1.60091e-06 5.09e-09 1.55833e-06 5.095e-09 1.51455e-06
+ 5.1e-09 1.46973e-06 5.105e-09 1.42405e-06 5.11e-09 1.37766e-06 5.115e-09 1.33073e-06 5.12e-09 1.28343e-06 5.125e-09 1.23589e-06
+ 5.13e-09 1.18829e-06 5.135e-09 1.14076e-06 5.14e-09 1.09345e-06 5.145e-09 1.04649e-06 5.15e-09 1e-06 5.155e-09 9.54107e-07
+ 5.16e-09 9.08918e-07 5.165e-09 8.64537e-07 5.17e-09 8.21058e-07 5.175e-09 7.78565e-07 5.18e-09 7.37135e-07 5.185e-09 6.96835e-07
+ 5.19e-09 6.57725e-07 5.195e-09 6.19854e-07 5.2e-09 5.83265e-07 5.205e-09 5.4799e-07 5.21e-09 5.14057e-07 5.215e-09 4.81483e-07
+ 5.22e-09 4.50278e-07 5.225e-09 4.20448e-07 5.23e-09 3.9199e-07 5.235e-09 3.64896e-07 5.24e-09 3.39151e-07 5.245e-09 3.14738e-07
+ 5.25e-09 2.91632e-07 5.255e-09 2.69807e-07 5.26e-09 2.49231e-07 5.265e-09 2.2987e-07 5.27e-09 2.11686e-07 5.275e-09 1.94641e-07
+ 5.28e-09 1.78693e-07 5.285e-09 1.63799e-07 5.29e-09 1.49916e-07 5.295e-09 1.36998e-07 5.3e-09 1.25e-07 5.305e-09 1.13878e-07
+ 5.31e-09 1.03585e-07 5.315e-09 9.40779e-08 5.32e-09 8.53118e-08 5.325e-09 7.72434e-08 5.33e-09 6.98304e-08 5.335e-09 6.30317e-08
+ 5.34e-09 5.68074e-08 5.345e-09 5.11189e-08 5.35e-09 4.59292e-08 5.355e-09 4.12029e-08 5.36e-09 3.6906e-08 5.365e-09 3.30064e-08
+ 5.37e-09 2.94734e-08 5.375e-09 2.6278e-08 5.38e-09 2.3393e-08 5.385e-09 2.07927e-08 5.39e-09 1.8453e-08 5.395e-09 1.63514e-08
+ 5.4e-09 1.44668e-08 5.405e-09 1.27797e-08 5.41e-09 1.1272e-08 5.415e-09 9.92688e-09 5.42e-09 8.72881e-09 5.425e-09 7.66352e-09
+ 5.43e-09 6.71788e-09 5.435e-09 5.87987e-09 5.44e-09 5.13847e-09 5.445e-09 4.48365e-09 5.45e-09 3.90625e-09 5.455e-09 3.39797e-09
+ 5.46e-09 2.95128e-09 5.465e-09 2.55936e-09 5.47e-09 2.21607e-09 5.475e-09 1.91588e-09 5.48e-09 1.6538e-09 5.485e-09 1.42537e-09
+ 5.49e-09 1.22661e-09 5.495e-09 1.05393e-09 5.5e-09 9.04175e-10 5.505e-09 7.74501e-10 5.51e-09 6.62404e-10 5.515e-09 5.6566e-10
+ 5.52e-09 4.82301e-10 5.525e-09 4.10594e-10 5.53e-09 3.4901e-10 5.535e-09 2.96206e-10 5.54e-09 2.51004e-10 5.545e-09 2.12373e-10
+ 5.55e-09 1.79411e-10 5.555e-09 1.51332e-10 5.56e-09 1.2745e-10 5.565e-09 1.07172e-10 5.57e-09 8.99823e-11 5.575e-09 7.5433e-11
+ 5.58e-09 6.31389e-11 5.585e-09 5.27672e-11 5.59e-09 4.40313e-11 5.595e-09 3.66851e-11 5.6e-09 3.05176e-11 5.605e-09 2.53478e-11
+ 5.61e-09 2.10215e-11 5.615e-09 1.74067e-11 5.62e-09 1.43913e-11 5.625e-09 1.188e-11 5.63e-09 9.79176e-12 5.635e-09 8.0582e-12
+ 5.64e-09 6.62134e-12 5.645e-09 0 2.4355e-08 0 2.436e-08 6.62134e-10 2.4365e-08 8.0582e-10 2.437e-08 9.79176e-10
+ 2.4375e-08 1.188e-09 2.438e-08 1.43913e-09 2.4385e-08 1.74067e-09 2.439e-08 2.10215e-09 2.4395e-08 2.53478e-09 2.44e-08 3.05176e-09
+ 2.4405e-08 3.66851e-09 2.441e-08 4.40313e-09 2.4415e-08 5.27672e-09 2.442e-08 6.31389e-09 2.4425e-08 7.5433e-09 2.443e-08 8.99823e-09
+ 2.4435e-08 1.07172e-08 2.444e-08 1.2745e-08 2.4445e-08 1.51332e-08 2.445e-08 1.79411e-08 2.4455e-08 2.12373e-08 2.446e-08 2.51004e-08
+ 2.4465e-08 2.96206e-08 2.447e-08 3.4901e-08 2.4475e-08 4.10594e-08 2.448e-08 4.82301e-08 2.4485e-08 5.6566e-08 2.449e-08 6.62404e-08
+ 2.4495e-08 7.74501e-08 2.45e-08 9.04175e-08 2.4505e-08 1.05393e-07 2.451e-08 1.22661e-07 2.4515e-08 1.42537e-07 2.452e-08 1.6538e-07
+ 2.4525e-08 1.91588e-07 2.453e-08 2.21607e-07 2.4535e-08 2.55936e-07 2.454e-08 2.95128e-07 2.4545e-08 3.39797e-07 2.455e-08 3.90625e-07
+ 2.4555e-08 4.48365e-07 2.456e-08 5.13847e-07 2.4565e-08 5.87987e-07 2.457e-08 6.71788e-07 2.4575e-08 7.66352e-07 2.458e-08 8.72881e-07
+ 2.4585e-08 9.92688e-07 2.459e-08 1.1272e-06 2.4595e-08 1.27797e-06 2.46e-08 1.44668e-06 2.4605e-08 1.63514e-06 2.461e-08 1.8453e-06
+ 2.4615e-08 2.07927e-06 2.462e-08 2.3393e-06 2.4625e-08 2.6278e-06 2.463e-08 2.94734e-06 2.4635e-08 3.30064e-06 2.464e-08 3.6906e-06
+ 2.4645e-08 4.12029e-06 2.465e-08 4.59292e-06 2.4655e-08 5.11189e-06 2.466e-08 5.68074e-06 2.4665e-08 6.30317e-06 2.467e-08 6.98304e-06
+ 2.4675e-08 7.72434e-06 2.468e-08 8.53118e-06 2.4685e-08 9.40779e-06 2.469e-08 1.03585e-05 2.4695e-08 1.13878e-05 2.47e-08 1.25e-05
+ 2.4705e-08 1.36998e-05 2.471e-08 1.49916e-05 2.4715e-08 1.63799e-05 2.472e-08 1.78693e-05 2.4725e-08 1.94641e-05 2.473e-08 2.11686e-05
+ 2.4735e-08 2.2987e-05 2.474e-08 2.49231e-05 2.4745e-08 2.69807e-05 2.475e-08 2.91632e-05 2.4755e-08 3.14738e-05 2.476e-08 3.39151e-05
+ 2.4765e-08 3.64896e-05 2.477e-08 3.9199e-05 2.4775e-08 4.20448e-05 2.478e-08 4.50278e-05 2.4785e-08 4.81483e-05 2.479e-08 5.14057e-05
+ 2.4795e-08 5.4799e-05 2.48e-08 5.83265e-05 2.4805e-08 6.19854e-05 2.481e-08 6.57725e-05 2.4815e-08 6.96835e-05 2.482e-08 7.37135e-05
+ 2.4825e-08 7.78565e-05 2.483e-08 8.21058e-05 2.4835e-08 8.64537e-05 2.484e-08 9.08918e-05 2.4845e-08 9.54107e-05 2.485e-08 0.0001
+ 2.4855e-08 0.000104649 2.486e-08 0.000109345 2.4865e-08 0.000114076 2.487e-08 0.000118829 2.4875e-08 0.000123589 2.488e-08 0.000128343
+ 2.4885e-08 0.000133073 2.489e-08 0.000137766 2.4895e-08 0.000142405 2.49e-08 0.000146973 2.4905e-08 0.000151455 2.491e-08 0.000155833
+ 2.4915e-08 0.000160091 2.492e-08 0.000164212 2.4925e-08 0.000168179 2.493e-08 0.000171978 2.4935e-08 0.000175591 2.494e-08 0.000179005
+ 2.4945e-08 0.000182204 2.495e-08 0.000185175 2.4955e-08 0.000187905 2.496e-08 0.000190381 2.4965e-08 0.000192593 2.497e-08 0.000194531
+ 2.4975e-08 0.000196186 2.498e-08 0.000197551 2.4985e-08 0.000198618 2.499e-08 0.000199385 2.4995e-08 0.000199846 2.5e-08 0.0002
+ 2.5005e-08 0.000199846 2.501e-08 0.000199385 2.5015e-08 0.000198618 2.502e-08 0.000197551 2.5025e-08 0.000196186 2.503e-08 0.000194531
+ 2.5035e-08 0.000192593 2.504e-08 0.000190381 2.5045e-08 0.000187905 2.505e-08 0.000185175 2.5055e-08 0.000182204 2.506e-08 0.000179005
+ 2.5065e-08 0.000175591 2.507e-08 0.000171978 2.5075e-08 0.000168179 2.508e-08 0.000164212 2.5085e-08 0.000160091 2.509e-08 0.000155833
+ 2.5095e-08 0.000151455 2.51e-08 0.000146973 2.5105e-08 0.000142405 2.511e-08 0.000137766 2.5115e-08 0.000133073 2.512e-08 0.000128343
+ 2.5125e-08 0.000123589 2.513e-08 0.000118829 2.5135e-08 0.000114076 2.514e-08 0.000109345 2.5145e-08 0.000104649 2.515e-08 0.0001
+ 2.5155e-08 9.54107e-05 2.516e-08 9.08918e-05 2.5165e-08 8.64537e-05 2.517e-08 8.21058e-05 2.5175e-08 7.78565e-05 2.518e-08 7.37135e-05
+ 2.5185e-08 6.96835e-05 2.519e-08 6.57725e-05 2.5195e-08 6.19854e-05 2.52e-08 5.83265e-05 2.5205e-08 5.4799e-05 2.521e-08 5.14057e-05
+ 2.5215e-08 4.81483e-05 2.522e-08 4.50278e-05 2.5225e-08 4.20448e-05 2.523e-08 3.9199e-05 2.5235e-08 3.64896e-05 2.524e-08 3.39151e-05
+ 2.5245e-08 3.14738e-05 2.525e-08 2.91632e-05 2.5255e-08 2.69807e-05 2.526e-08 2.49231e-05 2.5265e-08 2.2987e-05 2.527e-08 2.11686e-05
+ 2.5275e-08 1.94641e-05 2.528e-08 1.78693e-05 2.5285e-08 1.63799e-05 2.529e-08 1.49916e-05 2.5295e-08 1.36998e-05 2.53e-08 1.25e-05
+ 2.5305e-08 1.13878e-05 2.531e-08 1.03585e-05 2.5315e-08 9.40779e-06 2.532e-08 8.53118e-06 2.5325e-08 7.72434e-06 2.533e-08 6.98304e-06
+ 2.5335e-08 6.30317e-06 2.534e-08 5.68074e-06 2.5345e-08 5.11189e-06 2.535e-08 4.59292e-06 2.5355e-08 4.12029e-06 2.536e-08 3.6906e-06
+ 2.5365e-08 3.30064e-06 2.537e-08 2.94734e-06 2.5375e-08 2.6278e-06 2.538e-08 2.3393e-06 2.5385e-08 2.07927e-06 2.539e-08 1.8453e-06
+ 2.5395e-08 1.63514e-06 2.54e-08 1.44668e-06 2.5405e-08 1.27797e-06 2.541e-08 1.1272e-06 2.5415e-08 9.92688e-07 2.542e-08 8.72881e-07
+ 2.5425e-08 7.66352e-07 2.543e-08 6.71788e-07 2.5435e-08 5.87987e-07 2.544e-08 5.13847e-07 2.5445e-08 4.48365e-07 2.545e-08 3.90625e-07
+ 2.5455e-08 3.39797e-07 2.546e-08 2.95128e-07 2.5465e-08 2.55936e-07 2.547e-08 2.21607e-07 2.5475e-08 1.91588e-07 2.548e-08 1.6538e-07
+ 2.5485e-08 1.42537e-07 2.549e-08 1.22661e-07 2.5495e-08 1.05393e-07 2.55e-08 9.04175e-08 2.5505e-08 7.74501e-08 2.551e-08 6.62404e-08
+ 2.5515e-08 5.6566e-08 2.552e-08 4.82301e-08 2.5525e-08 4.10594e-08 2.553e-08 3.4901e-08 2.5535e-08 2.96206e-08 2.554e-08 2.51004e-08
+ 2.5545e-08 2.12373e-08 2.555e-08 1.79411e-08 2.5555e-08 1.51332e-08 2.556e-08 1.2745e-08 2.5565e-08 1.07172e-08 2.557e-08 8.99823e-09
+ 2.5575e-08 7.5433e-09 2.558e-08 6.31389e-09 2.5585e-08 5.27672e-09 2.559e-08 4.40313e-09 2.5595e-08 3.66851e-09 2.56e-08 3.05176e-09
+ 2.5605e-08 2.53478e-09 2.561e-08 2.10215e-09 2.5615e-08 1.74067e-09 2.562e-08 1.43913e-09 2.5625e-08 1.188e-09 2.563e-08 9.79176e-10
+ 2.5635e-08 8.0582e-10 2.564e-08 6.62134e-10 2.5645e-08 0 4.5e-08 0
+ )

.end
