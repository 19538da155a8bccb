TIA walk bench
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
tran 5p 100n 0 200p

* SIGNAL
* The differential output less its value before the first pulse.
* Measures append their lines to measures.txt in the run folder, since sign-off takes every printed name = value line for a figure.
let vd = v(OUTP)-v(OUTN)
meas tran base find vd at=2n >> measures.txt
let sig = vd - base

* THRESHOLD
* Half the output peak of the 2 uA pulse. A negative-going pulse prints no walk, and its echoed
* line fails the run.
meas tran peak_2u max sig from=3n to=23n >> measures.txt
meas tran trough_2u min sig from=3n to=23n >> measures.txt
let threshold = peak_2u/2
if peak_2u > -trough_2u

* EACH PULSE
* Its output peak, and its threshold crossing on the rising edge from its own centre.
  meas tran cross_2u when sig=$&threshold rise=1 from=3n to=23n >> measures.txt
  meas tran peak_6u3 max sig from=23n to=43n >> measures.txt
  meas tran cross_6u3 when sig=$&threshold rise=1 from=23n to=43n >> measures.txt
  meas tran peak_20u max sig from=43n to=63n >> measures.txt
  meas tran cross_20u when sig=$&threshold rise=1 from=43n to=63n >> measures.txt
  meas tran peak_63u max sig from=63n to=83n >> measures.txt
  meas tran cross_63u when sig=$&threshold rise=1 from=63n to=83n >> measures.txt
  meas tran peak_200u max sig from=83n to=100n >> measures.txt
  meas tran cross_200u when sig=$&threshold rise=1 from=83n to=100n >> measures.txt
  let peak_2u_mv = peak_2u*1e3
  let peak_6u3_mv = peak_6u3*1e3
  let peak_20u_mv = peak_20u*1e3
  let peak_63u_mv = peak_63u*1e3
  let peak_200u_mv = peak_200u*1e3
  let cross_2u_ps = (cross_2u - 5n)*1e12
  let cross_6u3_ps = (cross_6u3 - 25n)*1e12
  let cross_20u_ps = (cross_20u - 45n)*1e12
  let cross_63u_ps = (cross_63u - 65n)*1e12
  let cross_200u_ps = (cross_200u - 85n)*1e12
  print peak_2u_mv cross_2u_ps
  print peak_6u3_mv cross_6u3_ps
  print peak_20u_mv cross_20u_ps
  print peak_63u_mv cross_63u_ps
  print peak_200u_mv cross_200u_ps

* WALK
  let crossings_ps = vector(5)
  let crossings_ps[0] = cross_2u_ps
  let crossings_ps[1] = cross_6u3_ps
  let crossings_ps[2] = cross_20u_ps
  let crossings_ps[3] = cross_63u_ps
  let crossings_ps[4] = cross_200u_ps
  let walk_ps = vecmax(crossings_ps) - vecmin(crossings_ps)
  print walk_ps
else
  echo walk bench: the 2 uA pulse is negative-going at the output and no walk is read
end
.endc
* PULSES
* Gaussian pulses of 300 ps FWHM (sigma 127.4 ps) and 2, 6.3, 20, 63 and 200 uA peak, centred at
* 5, 25, 45, 65 and 85 ns. bin/bharal pulses writes the PWL from lib/bharal/pulses.tcl, every 5 ps
* within 640 ps of each centre, and zero between.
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
+ 5.64e-09 6.62134e-12 5.645e-09 0 2.4355e-08 0 2.436e-08 2.08572e-11 2.4365e-08 2.53833e-11 2.437e-08 3.08441e-11
+ 2.4375e-08 3.74219e-11 2.438e-08 4.53326e-11 2.4385e-08 5.4831e-11 2.439e-08 6.62176e-11 2.4395e-08 7.98457e-11 2.44e-08 9.61304e-11
+ 2.4405e-08 1.15558e-10 2.441e-08 1.38699e-10 2.4415e-08 1.66217e-10 2.442e-08 1.98888e-10 2.4425e-08 2.37614e-10 2.443e-08 2.83444e-10
+ 2.4435e-08 3.37593e-10 2.444e-08 4.01468e-10 2.4445e-08 4.76694e-10 2.445e-08 5.65144e-10 2.4455e-08 6.68975e-10 2.446e-08 7.90664e-10
+ 2.4465e-08 9.33049e-10 2.447e-08 1.09938e-09 2.4475e-08 1.29337e-09 2.448e-08 1.51925e-09 2.4485e-08 1.78183e-09 2.449e-08 2.08657e-09
+ 2.4495e-08 2.43968e-09 2.45e-08 2.84815e-09 2.4505e-08 3.31989e-09 2.451e-08 3.86381e-09 2.4515e-08 4.48993e-09 2.452e-08 5.20947e-09
+ 2.4525e-08 6.03502e-09 2.453e-08 6.98064e-09 2.4535e-08 8.06199e-09 2.454e-08 9.29653e-09 2.4545e-08 1.07036e-08 2.455e-08 1.23047e-08
+ 2.4555e-08 1.41235e-08 2.456e-08 1.61862e-08 2.4565e-08 1.85216e-08 2.457e-08 2.11613e-08 2.4575e-08 2.41401e-08 2.458e-08 2.74957e-08
+ 2.4585e-08 3.12697e-08 2.459e-08 3.55068e-08 2.4595e-08 4.02561e-08 2.46e-08 4.55704e-08 2.4605e-08 5.15068e-08 2.461e-08 5.8127e-08
+ 2.4615e-08 6.54971e-08 2.462e-08 7.3688e-08 2.4625e-08 8.27757e-08 2.463e-08 9.28411e-08 2.4635e-08 1.0397e-07 2.464e-08 1.16254e-07
+ 2.4645e-08 1.29789e-07 2.465e-08 1.44677e-07 2.4655e-08 1.61024e-07 2.466e-08 1.78943e-07 2.4665e-08 1.9855e-07 2.467e-08 2.19966e-07
+ 2.4675e-08 2.43317e-07 2.468e-08 2.68732e-07 2.4685e-08 2.96345e-07 2.469e-08 3.26293e-07 2.4695e-08 3.58714e-07 2.47e-08 3.9375e-07
+ 2.4705e-08 4.31542e-07 2.471e-08 4.72234e-07 2.4715e-08 5.15967e-07 2.472e-08 5.62883e-07 2.4725e-08 6.1312e-07 2.473e-08 6.66812e-07
+ 2.4735e-08 7.2409e-07 2.474e-08 7.85078e-07 2.4745e-08 8.49892e-07 2.475e-08 9.18642e-07 2.4755e-08 9.91424e-07 2.476e-08 1.06833e-06
+ 2.4765e-08 1.14942e-06 2.477e-08 1.23477e-06 2.4775e-08 1.32441e-06 2.478e-08 1.41838e-06 2.4785e-08 1.51667e-06 2.479e-08 1.61928e-06
+ 2.4795e-08 1.72617e-06 2.48e-08 1.83728e-06 2.4805e-08 1.95254e-06 2.481e-08 2.07183e-06 2.4815e-08 2.19503e-06 2.482e-08 2.32197e-06
+ 2.4825e-08 2.45248e-06 2.483e-08 2.58633e-06 2.4835e-08 2.72329e-06 2.484e-08 2.86309e-06 2.4845e-08 3.00544e-06 2.485e-08 3.15e-06
+ 2.4855e-08 3.29644e-06 2.486e-08 3.44437e-06 2.4865e-08 3.59341e-06 2.487e-08 3.74312e-06 2.4875e-08 3.89307e-06 2.488e-08 4.04279e-06
+ 2.4885e-08 4.19181e-06 2.489e-08 4.33964e-06 2.4895e-08 4.48576e-06 2.49e-08 4.62966e-06 2.4905e-08 4.77083e-06 2.491e-08 4.90874e-06
+ 2.4915e-08 5.04285e-06 2.492e-08 5.17266e-06 2.4925e-08 5.29765e-06 2.493e-08 5.4173e-06 2.4935e-08 5.53113e-06 2.494e-08 5.63866e-06
+ 2.4945e-08 5.73943e-06 2.495e-08 5.83301e-06 2.4955e-08 5.91899e-06 2.496e-08 5.997e-06 2.4965e-08 6.06668e-06 2.497e-08 6.12773e-06
+ 2.4975e-08 6.17986e-06 2.498e-08 6.22284e-06 2.4985e-08 6.25648e-06 2.499e-08 6.28062e-06 2.4995e-08 6.29515e-06 2.5e-08 6.3e-06
+ 2.5005e-08 6.29515e-06 2.501e-08 6.28062e-06 2.5015e-08 6.25648e-06 2.502e-08 6.22284e-06 2.5025e-08 6.17986e-06 2.503e-08 6.12773e-06
+ 2.5035e-08 6.06668e-06 2.504e-08 5.997e-06 2.5045e-08 5.91899e-06 2.505e-08 5.83301e-06 2.5055e-08 5.73943e-06 2.506e-08 5.63866e-06
+ 2.5065e-08 5.53113e-06 2.507e-08 5.4173e-06 2.5075e-08 5.29765e-06 2.508e-08 5.17266e-06 2.5085e-08 5.04285e-06 2.509e-08 4.90874e-06
+ 2.5095e-08 4.77083e-06 2.51e-08 4.62966e-06 2.5105e-08 4.48576e-06 2.511e-08 4.33964e-06 2.5115e-08 4.19181e-06 2.512e-08 4.04279e-06
+ 2.5125e-08 3.89307e-06 2.513e-08 3.74312e-06 2.5135e-08 3.59341e-06 2.514e-08 3.44437e-06 2.5145e-08 3.29644e-06 2.515e-08 3.15e-06
+ 2.5155e-08 3.00544e-06 2.516e-08 2.86309e-06 2.5165e-08 2.72329e-06 2.517e-08 2.58633e-06 2.5175e-08 2.45248e-06 2.518e-08 2.32197e-06
+ 2.5185e-08 2.19503e-06 2.519e-08 2.07183e-06 2.5195e-08 1.95254e-06 2.52e-08 1.83728e-06 2.5205e-08 1.72617e-06 2.521e-08 1.61928e-06
+ 2.5215e-08 1.51667e-06 2.522e-08 1.41838e-06 2.5225e-08 1.32441e-06 2.523e-08 1.23477e-06 2.5235e-08 1.14942e-06 2.524e-08 1.06833e-06
+ 2.5245e-08 9.91424e-07 2.525e-08 9.18642e-07 2.5255e-08 8.49892e-07 2.526e-08 7.85078e-07 2.5265e-08 7.2409e-07 2.527e-08 6.66812e-07
+ 2.5275e-08 6.1312e-07 2.528e-08 5.62883e-07 2.5285e-08 5.15967e-07 2.529e-08 4.72234e-07 2.5295e-08 4.31542e-07 2.53e-08 3.9375e-07
+ 2.5305e-08 3.58714e-07 2.531e-08 3.26293e-07 2.5315e-08 2.96345e-07 2.532e-08 2.68732e-07 2.5325e-08 2.43317e-07 2.533e-08 2.19966e-07
+ 2.5335e-08 1.9855e-07 2.534e-08 1.78943e-07 2.5345e-08 1.61024e-07 2.535e-08 1.44677e-07 2.5355e-08 1.29789e-07 2.536e-08 1.16254e-07
+ 2.5365e-08 1.0397e-07 2.537e-08 9.28411e-08 2.5375e-08 8.27757e-08 2.538e-08 7.3688e-08 2.5385e-08 6.54971e-08 2.539e-08 5.8127e-08
+ 2.5395e-08 5.15068e-08 2.54e-08 4.55704e-08 2.5405e-08 4.02561e-08 2.541e-08 3.55068e-08 2.5415e-08 3.12697e-08 2.542e-08 2.74957e-08
+ 2.5425e-08 2.41401e-08 2.543e-08 2.11613e-08 2.5435e-08 1.85216e-08 2.544e-08 1.61862e-08 2.5445e-08 1.41235e-08 2.545e-08 1.23047e-08
+ 2.5455e-08 1.07036e-08 2.546e-08 9.29653e-09 2.5465e-08 8.06199e-09 2.547e-08 6.98064e-09 2.5475e-08 6.03502e-09 2.548e-08 5.20947e-09
+ 2.5485e-08 4.48993e-09 2.549e-08 3.86381e-09 2.5495e-08 3.31989e-09 2.55e-08 2.84815e-09 2.5505e-08 2.43968e-09 2.551e-08 2.08657e-09
+ 2.5515e-08 1.78183e-09 2.552e-08 1.51925e-09 2.5525e-08 1.29337e-09 2.553e-08 1.09938e-09 2.5535e-08 9.33049e-10 2.554e-08 7.90664e-10
+ 2.5545e-08 6.68975e-10 2.555e-08 5.65144e-10 2.5555e-08 4.76694e-10 2.556e-08 4.01468e-10 2.5565e-08 3.37593e-10 2.557e-08 2.83444e-10
+ 2.5575e-08 2.37614e-10 2.558e-08 1.98888e-10 2.5585e-08 1.66217e-10 2.559e-08 1.38699e-10 2.5595e-08 1.15558e-10 2.56e-08 9.61304e-11
+ 2.5605e-08 7.98457e-11 2.561e-08 6.62176e-11 2.5615e-08 5.4831e-11 2.562e-08 4.53326e-11 2.5625e-08 3.74219e-11 2.563e-08 3.08441e-11
+ 2.5635e-08 2.53833e-11 2.564e-08 2.08572e-11 2.5645e-08 0 4.4355e-08 0 4.436e-08 6.62134e-11 4.4365e-08 8.0582e-11
+ 4.437e-08 9.79176e-11 4.4375e-08 1.188e-10 4.438e-08 1.43913e-10 4.4385e-08 1.74067e-10 4.439e-08 2.10215e-10 4.4395e-08 2.53478e-10
+ 4.44e-08 3.05176e-10 4.4405e-08 3.66851e-10 4.441e-08 4.40313e-10 4.4415e-08 5.27672e-10 4.442e-08 6.31389e-10 4.4425e-08 7.5433e-10
+ 4.443e-08 8.99823e-10 4.4435e-08 1.07172e-09 4.444e-08 1.2745e-09 4.4445e-08 1.51332e-09 4.445e-08 1.79411e-09 4.4455e-08 2.12373e-09
+ 4.446e-08 2.51004e-09 4.4465e-08 2.96206e-09 4.447e-08 3.4901e-09 4.4475e-08 4.10594e-09 4.448e-08 4.82301e-09 4.4485e-08 5.6566e-09
+ 4.449e-08 6.62404e-09 4.4495e-08 7.74501e-09 4.45e-08 9.04175e-09 4.4505e-08 1.05393e-08 4.451e-08 1.22661e-08 4.4515e-08 1.42537e-08
+ 4.452e-08 1.6538e-08 4.4525e-08 1.91588e-08 4.453e-08 2.21607e-08 4.4535e-08 2.55936e-08 4.454e-08 2.95128e-08 4.4545e-08 3.39797e-08
+ 4.455e-08 3.90625e-08 4.4555e-08 4.48365e-08 4.456e-08 5.13847e-08 4.4565e-08 5.87987e-08 4.457e-08 6.71788e-08 4.4575e-08 7.66352e-08
+ 4.458e-08 8.72881e-08 4.4585e-08 9.92688e-08 4.459e-08 1.1272e-07 4.4595e-08 1.27797e-07 4.46e-08 1.44668e-07 4.4605e-08 1.63514e-07
+ 4.461e-08 1.8453e-07 4.4615e-08 2.07927e-07 4.462e-08 2.3393e-07 4.4625e-08 2.6278e-07 4.463e-08 2.94734e-07 4.4635e-08 3.30064e-07
+ 4.464e-08 3.6906e-07 4.4645e-08 4.12029e-07 4.465e-08 4.59292e-07 4.4655e-08 5.11189e-07 4.466e-08 5.68074e-07 4.4665e-08 6.30317e-07
+ 4.467e-08 6.98304e-07 4.4675e-08 7.72434e-07 4.468e-08 8.53118e-07 4.4685e-08 9.40779e-07 4.469e-08 1.03585e-06 4.4695e-08 1.13878e-06
+ 4.47e-08 1.25e-06 4.4705e-08 1.36998e-06 4.471e-08 1.49916e-06 4.4715e-08 1.63799e-06 4.472e-08 1.78693e-06 4.4725e-08 1.94641e-06
+ 4.473e-08 2.11686e-06 4.4735e-08 2.2987e-06 4.474e-08 2.49231e-06 4.4745e-08 2.69807e-06 4.475e-08 2.91632e-06 4.4755e-08 3.14738e-06
+ 4.476e-08 3.39151e-06 4.4765e-08 3.64896e-06 4.477e-08 3.9199e-06 4.4775e-08 4.20448e-06 4.478e-08 4.50278e-06 4.4785e-08 4.81483e-06
+ 4.479e-08 5.14057e-06 4.4795e-08 5.4799e-06 4.48e-08 5.83265e-06 4.4805e-08 6.19854e-06 4.481e-08 6.57725e-06 4.4815e-08 6.96835e-06
+ 4.482e-08 7.37135e-06 4.4825e-08 7.78565e-06 4.483e-08 8.21058e-06 4.4835e-08 8.64537e-06 4.484e-08 9.08918e-06 4.4845e-08 9.54107e-06
+ 4.485e-08 1e-05 4.4855e-08 1.04649e-05 4.486e-08 1.09345e-05 4.4865e-08 1.14076e-05 4.487e-08 1.18829e-05 4.4875e-08 1.23589e-05
+ 4.488e-08 1.28343e-05 4.4885e-08 1.33073e-05 4.489e-08 1.37766e-05 4.4895e-08 1.42405e-05 4.49e-08 1.46973e-05 4.4905e-08 1.51455e-05
+ 4.491e-08 1.55833e-05 4.4915e-08 1.60091e-05 4.492e-08 1.64212e-05 4.4925e-08 1.68179e-05 4.493e-08 1.71978e-05 4.4935e-08 1.75591e-05
+ 4.494e-08 1.79005e-05 4.4945e-08 1.82204e-05 4.495e-08 1.85175e-05 4.4955e-08 1.87905e-05 4.496e-08 1.90381e-05 4.4965e-08 1.92593e-05
+ 4.497e-08 1.94531e-05 4.4975e-08 1.96186e-05 4.498e-08 1.97551e-05 4.4985e-08 1.98618e-05 4.499e-08 1.99385e-05 4.4995e-08 1.99846e-05
+ 4.5e-08 2e-05 4.5005e-08 1.99846e-05 4.501e-08 1.99385e-05 4.5015e-08 1.98618e-05 4.502e-08 1.97551e-05 4.5025e-08 1.96186e-05
+ 4.503e-08 1.94531e-05 4.5035e-08 1.92593e-05 4.504e-08 1.90381e-05 4.5045e-08 1.87905e-05 4.505e-08 1.85175e-05 4.5055e-08 1.82204e-05
+ 4.506e-08 1.79005e-05 4.5065e-08 1.75591e-05 4.507e-08 1.71978e-05 4.5075e-08 1.68179e-05 4.508e-08 1.64212e-05 4.5085e-08 1.60091e-05
+ 4.509e-08 1.55833e-05 4.5095e-08 1.51455e-05 4.51e-08 1.46973e-05 4.5105e-08 1.42405e-05 4.511e-08 1.37766e-05 4.5115e-08 1.33073e-05
+ 4.512e-08 1.28343e-05 4.5125e-08 1.23589e-05 4.513e-08 1.18829e-05 4.5135e-08 1.14076e-05 4.514e-08 1.09345e-05 4.5145e-08 1.04649e-05
+ 4.515e-08 1e-05 4.5155e-08 9.54107e-06 4.516e-08 9.08918e-06 4.5165e-08 8.64537e-06 4.517e-08 8.21058e-06 4.5175e-08 7.78565e-06
+ 4.518e-08 7.37135e-06 4.5185e-08 6.96835e-06 4.519e-08 6.57725e-06 4.5195e-08 6.19854e-06 4.52e-08 5.83265e-06 4.5205e-08 5.4799e-06
+ 4.521e-08 5.14057e-06 4.5215e-08 4.81483e-06 4.522e-08 4.50278e-06 4.5225e-08 4.20448e-06 4.523e-08 3.9199e-06 4.5235e-08 3.64896e-06
+ 4.524e-08 3.39151e-06 4.5245e-08 3.14738e-06 4.525e-08 2.91632e-06 4.5255e-08 2.69807e-06 4.526e-08 2.49231e-06 4.5265e-08 2.2987e-06
+ 4.527e-08 2.11686e-06 4.5275e-08 1.94641e-06 4.528e-08 1.78693e-06 4.5285e-08 1.63799e-06 4.529e-08 1.49916e-06 4.5295e-08 1.36998e-06
+ 4.53e-08 1.25e-06 4.5305e-08 1.13878e-06 4.531e-08 1.03585e-06 4.5315e-08 9.40779e-07 4.532e-08 8.53118e-07 4.5325e-08 7.72434e-07
+ 4.533e-08 6.98304e-07 4.5335e-08 6.30317e-07 4.534e-08 5.68074e-07 4.5345e-08 5.11189e-07 4.535e-08 4.59292e-07 4.5355e-08 4.12029e-07
+ 4.536e-08 3.6906e-07 4.5365e-08 3.30064e-07 4.537e-08 2.94734e-07 4.5375e-08 2.6278e-07 4.538e-08 2.3393e-07 4.5385e-08 2.07927e-07
+ 4.539e-08 1.8453e-07 4.5395e-08 1.63514e-07 4.54e-08 1.44668e-07 4.5405e-08 1.27797e-07 4.541e-08 1.1272e-07 4.5415e-08 9.92688e-08
+ 4.542e-08 8.72881e-08 4.5425e-08 7.66352e-08 4.543e-08 6.71788e-08 4.5435e-08 5.87987e-08 4.544e-08 5.13847e-08 4.5445e-08 4.48365e-08
+ 4.545e-08 3.90625e-08 4.5455e-08 3.39797e-08 4.546e-08 2.95128e-08 4.5465e-08 2.55936e-08 4.547e-08 2.21607e-08 4.5475e-08 1.91588e-08
+ 4.548e-08 1.6538e-08 4.5485e-08 1.42537e-08 4.549e-08 1.22661e-08 4.5495e-08 1.05393e-08 4.55e-08 9.04175e-09 4.5505e-08 7.74501e-09
+ 4.551e-08 6.62404e-09 4.5515e-08 5.6566e-09 4.552e-08 4.82301e-09 4.5525e-08 4.10594e-09 4.553e-08 3.4901e-09 4.5535e-08 2.96206e-09
+ 4.554e-08 2.51004e-09 4.5545e-08 2.12373e-09 4.555e-08 1.79411e-09 4.5555e-08 1.51332e-09 4.556e-08 1.2745e-09 4.5565e-08 1.07172e-09
+ 4.557e-08 8.99823e-10 4.5575e-08 7.5433e-10 4.558e-08 6.31389e-10 4.5585e-08 5.27672e-10 4.559e-08 4.40313e-10 4.5595e-08 3.66851e-10
+ 4.56e-08 3.05176e-10 4.5605e-08 2.53478e-10 4.561e-08 2.10215e-10 4.5615e-08 1.74067e-10 4.562e-08 1.43913e-10 4.5625e-08 1.188e-10
+ 4.563e-08 9.79176e-11 4.5635e-08 8.0582e-11 4.564e-08 6.62134e-11 4.5645e-08 0 6.4355e-08 0 6.436e-08 2.08572e-10
+ 6.4365e-08 2.53833e-10 6.437e-08 3.08441e-10 6.4375e-08 3.74219e-10 6.438e-08 4.53326e-10 6.4385e-08 5.4831e-10 6.439e-08 6.62176e-10
+ 6.4395e-08 7.98457e-10 6.44e-08 9.61304e-10 6.4405e-08 1.15558e-09 6.441e-08 1.38699e-09 6.4415e-08 1.66217e-09 6.442e-08 1.98888e-09
+ 6.4425e-08 2.37614e-09 6.443e-08 2.83444e-09 6.4435e-08 3.37593e-09 6.444e-08 4.01468e-09 6.4445e-08 4.76694e-09 6.445e-08 5.65144e-09
+ 6.4455e-08 6.68975e-09 6.446e-08 7.90664e-09 6.4465e-08 9.33049e-09 6.447e-08 1.09938e-08 6.4475e-08 1.29337e-08 6.448e-08 1.51925e-08
+ 6.4485e-08 1.78183e-08 6.449e-08 2.08657e-08 6.4495e-08 2.43968e-08 6.45e-08 2.84815e-08 6.4505e-08 3.31989e-08 6.451e-08 3.86381e-08
+ 6.4515e-08 4.48993e-08 6.452e-08 5.20947e-08 6.4525e-08 6.03502e-08 6.453e-08 6.98064e-08 6.4535e-08 8.06199e-08 6.454e-08 9.29653e-08
+ 6.4545e-08 1.07036e-07 6.455e-08 1.23047e-07 6.4555e-08 1.41235e-07 6.456e-08 1.61862e-07 6.4565e-08 1.85216e-07 6.457e-08 2.11613e-07
+ 6.4575e-08 2.41401e-07 6.458e-08 2.74957e-07 6.4585e-08 3.12697e-07 6.459e-08 3.55068e-07 6.4595e-08 4.02561e-07 6.46e-08 4.55704e-07
+ 6.4605e-08 5.15068e-07 6.461e-08 5.8127e-07 6.4615e-08 6.54971e-07 6.462e-08 7.3688e-07 6.4625e-08 8.27757e-07 6.463e-08 9.28411e-07
+ 6.4635e-08 1.0397e-06 6.464e-08 1.16254e-06 6.4645e-08 1.29789e-06 6.465e-08 1.44677e-06 6.4655e-08 1.61024e-06 6.466e-08 1.78943e-06
+ 6.4665e-08 1.9855e-06 6.467e-08 2.19966e-06 6.4675e-08 2.43317e-06 6.468e-08 2.68732e-06 6.4685e-08 2.96345e-06 6.469e-08 3.26293e-06
+ 6.4695e-08 3.58714e-06 6.47e-08 3.9375e-06 6.4705e-08 4.31542e-06 6.471e-08 4.72234e-06 6.4715e-08 5.15967e-06 6.472e-08 5.62883e-06
+ 6.4725e-08 6.1312e-06 6.473e-08 6.66812e-06 6.4735e-08 7.2409e-06 6.474e-08 7.85078e-06 6.4745e-08 8.49892e-06 6.475e-08 9.18642e-06
+ 6.4755e-08 9.91424e-06 6.476e-08 1.06833e-05 6.4765e-08 1.14942e-05 6.477e-08 1.23477e-05 6.4775e-08 1.32441e-05 6.478e-08 1.41838e-05
+ 6.4785e-08 1.51667e-05 6.479e-08 1.61928e-05 6.4795e-08 1.72617e-05 6.48e-08 1.83728e-05 6.4805e-08 1.95254e-05 6.481e-08 2.07183e-05
+ 6.4815e-08 2.19503e-05 6.482e-08 2.32197e-05 6.4825e-08 2.45248e-05 6.483e-08 2.58633e-05 6.4835e-08 2.72329e-05 6.484e-08 2.86309e-05
+ 6.4845e-08 3.00544e-05 6.485e-08 3.15e-05 6.4855e-08 3.29644e-05 6.486e-08 3.44437e-05 6.4865e-08 3.59341e-05 6.487e-08 3.74312e-05
+ 6.4875e-08 3.89307e-05 6.488e-08 4.04279e-05 6.4885e-08 4.19181e-05 6.489e-08 4.33964e-05 6.4895e-08 4.48576e-05 6.49e-08 4.62966e-05
+ 6.4905e-08 4.77083e-05 6.491e-08 4.90874e-05 6.4915e-08 5.04285e-05 6.492e-08 5.17266e-05 6.4925e-08 5.29765e-05 6.493e-08 5.4173e-05
+ 6.4935e-08 5.53113e-05 6.494e-08 5.63866e-05 6.4945e-08 5.73943e-05 6.495e-08 5.83301e-05 6.4955e-08 5.91899e-05 6.496e-08 5.997e-05
+ 6.4965e-08 6.06668e-05 6.497e-08 6.12773e-05 6.4975e-08 6.17986e-05 6.498e-08 6.22284e-05 6.4985e-08 6.25648e-05 6.499e-08 6.28062e-05
+ 6.4995e-08 6.29515e-05 6.5e-08 6.3e-05 6.5005e-08 6.29515e-05 6.501e-08 6.28062e-05 6.5015e-08 6.25648e-05 6.502e-08 6.22284e-05
+ 6.5025e-08 6.17986e-05 6.503e-08 6.12773e-05 6.5035e-08 6.06668e-05 6.504e-08 5.997e-05 6.5045e-08 5.91899e-05 6.505e-08 5.83301e-05
+ 6.5055e-08 5.73943e-05 6.506e-08 5.63866e-05 6.5065e-08 5.53113e-05 6.507e-08 5.4173e-05 6.5075e-08 5.29765e-05 6.508e-08 5.17266e-05
+ 6.5085e-08 5.04285e-05 6.509e-08 4.90874e-05 6.5095e-08 4.77083e-05 6.51e-08 4.62966e-05 6.5105e-08 4.48576e-05 6.511e-08 4.33964e-05
+ 6.5115e-08 4.19181e-05 6.512e-08 4.04279e-05 6.5125e-08 3.89307e-05 6.513e-08 3.74312e-05 6.5135e-08 3.59341e-05 6.514e-08 3.44437e-05
+ 6.5145e-08 3.29644e-05 6.515e-08 3.15e-05 6.5155e-08 3.00544e-05 6.516e-08 2.86309e-05 6.5165e-08 2.72329e-05 6.517e-08 2.58633e-05
+ 6.5175e-08 2.45248e-05 6.518e-08 2.32197e-05 6.5185e-08 2.19503e-05 6.519e-08 2.07183e-05 6.5195e-08 1.95254e-05 6.52e-08 1.83728e-05
+ 6.5205e-08 1.72617e-05 6.521e-08 1.61928e-05 6.5215e-08 1.51667e-05 6.522e-08 1.41838e-05 6.5225e-08 1.32441e-05 6.523e-08 1.23477e-05
+ 6.5235e-08 1.14942e-05 6.524e-08 1.06833e-05 6.5245e-08 9.91424e-06 6.525e-08 9.18642e-06 6.5255e-08 8.49892e-06 6.526e-08 7.85078e-06
+ 6.5265e-08 7.2409e-06 6.527e-08 6.66812e-06 6.5275e-08 6.1312e-06 6.528e-08 5.62883e-06 6.5285e-08 5.15967e-06 6.529e-08 4.72234e-06
+ 6.5295e-08 4.31542e-06 6.53e-08 3.9375e-06 6.5305e-08 3.58714e-06 6.531e-08 3.26293e-06 6.5315e-08 2.96345e-06 6.532e-08 2.68732e-06
+ 6.5325e-08 2.43317e-06 6.533e-08 2.19966e-06 6.5335e-08 1.9855e-06 6.534e-08 1.78943e-06 6.5345e-08 1.61024e-06 6.535e-08 1.44677e-06
+ 6.5355e-08 1.29789e-06 6.536e-08 1.16254e-06 6.5365e-08 1.0397e-06 6.537e-08 9.28411e-07 6.5375e-08 8.27757e-07 6.538e-08 7.3688e-07
+ 6.5385e-08 6.54971e-07 6.539e-08 5.8127e-07 6.5395e-08 5.15068e-07 6.54e-08 4.55704e-07 6.5405e-08 4.02561e-07 6.541e-08 3.55068e-07
+ 6.5415e-08 3.12697e-07 6.542e-08 2.74957e-07 6.5425e-08 2.41401e-07 6.543e-08 2.11613e-07 6.5435e-08 1.85216e-07 6.544e-08 1.61862e-07
+ 6.5445e-08 1.41235e-07 6.545e-08 1.23047e-07 6.5455e-08 1.07036e-07 6.546e-08 9.29653e-08 6.5465e-08 8.06199e-08 6.547e-08 6.98064e-08
+ 6.5475e-08 6.03502e-08 6.548e-08 5.20947e-08 6.5485e-08 4.48993e-08 6.549e-08 3.86381e-08 6.5495e-08 3.31989e-08 6.55e-08 2.84815e-08
+ 6.5505e-08 2.43968e-08 6.551e-08 2.08657e-08 6.5515e-08 1.78183e-08 6.552e-08 1.51925e-08 6.5525e-08 1.29337e-08 6.553e-08 1.09938e-08
+ 6.5535e-08 9.33049e-09 6.554e-08 7.90664e-09 6.5545e-08 6.68975e-09 6.555e-08 5.65144e-09 6.5555e-08 4.76694e-09 6.556e-08 4.01468e-09
+ 6.5565e-08 3.37593e-09 6.557e-08 2.83444e-09 6.5575e-08 2.37614e-09 6.558e-08 1.98888e-09 6.5585e-08 1.66217e-09 6.559e-08 1.38699e-09
+ 6.5595e-08 1.15558e-09 6.56e-08 9.61304e-10 6.5605e-08 7.98457e-10 6.561e-08 6.62176e-10 6.5615e-08 5.4831e-10 6.562e-08 4.53326e-10
+ 6.5625e-08 3.74219e-10 6.563e-08 3.08441e-10 6.5635e-08 2.53833e-10 6.564e-08 2.08572e-10 6.5645e-08 0 8.4355e-08 0
+ 8.436e-08 6.62134e-10 8.4365e-08 8.0582e-10 8.437e-08 9.79176e-10 8.4375e-08 1.188e-09 8.438e-08 1.43913e-09 8.4385e-08 1.74067e-09
+ 8.439e-08 2.10215e-09 8.4395e-08 2.53478e-09 8.44e-08 3.05176e-09 8.4405e-08 3.66851e-09 8.441e-08 4.40313e-09 8.4415e-08 5.27672e-09
+ 8.442e-08 6.31389e-09 8.4425e-08 7.5433e-09 8.443e-08 8.99823e-09 8.4435e-08 1.07172e-08 8.444e-08 1.2745e-08 8.4445e-08 1.51332e-08
+ 8.445e-08 1.79411e-08 8.4455e-08 2.12373e-08 8.446e-08 2.51004e-08 8.4465e-08 2.96206e-08 8.447e-08 3.4901e-08 8.4475e-08 4.10594e-08
+ 8.448e-08 4.82301e-08 8.4485e-08 5.6566e-08 8.449e-08 6.62404e-08 8.4495e-08 7.74501e-08 8.45e-08 9.04175e-08 8.4505e-08 1.05393e-07
+ 8.451e-08 1.22661e-07 8.4515e-08 1.42537e-07 8.452e-08 1.6538e-07 8.4525e-08 1.91588e-07 8.453e-08 2.21607e-07 8.4535e-08 2.55936e-07
+ 8.454e-08 2.95128e-07 8.4545e-08 3.39797e-07 8.455e-08 3.90625e-07 8.4555e-08 4.48365e-07 8.456e-08 5.13847e-07 8.4565e-08 5.87987e-07
+ 8.457e-08 6.71788e-07 8.4575e-08 7.66352e-07 8.458e-08 8.72881e-07 8.4585e-08 9.92688e-07 8.459e-08 1.1272e-06 8.4595e-08 1.27797e-06
+ 8.46e-08 1.44668e-06 8.4605e-08 1.63514e-06 8.461e-08 1.8453e-06 8.4615e-08 2.07927e-06 8.462e-08 2.3393e-06 8.4625e-08 2.6278e-06
+ 8.463e-08 2.94734e-06 8.4635e-08 3.30064e-06 8.464e-08 3.6906e-06 8.4645e-08 4.12029e-06 8.465e-08 4.59292e-06 8.4655e-08 5.11189e-06
+ 8.466e-08 5.68074e-06 8.4665e-08 6.30317e-06 8.467e-08 6.98304e-06 8.4675e-08 7.72434e-06 8.468e-08 8.53118e-06 8.4685e-08 9.40779e-06
+ 8.469e-08 1.03585e-05 8.4695e-08 1.13878e-05 8.47e-08 1.25e-05 8.4705e-08 1.36998e-05 8.471e-08 1.49916e-05 8.4715e-08 1.63799e-05
+ 8.472e-08 1.78693e-05 8.4725e-08 1.94641e-05 8.473e-08 2.11686e-05 8.4735e-08 2.2987e-05 8.474e-08 2.49231e-05 8.4745e-08 2.69807e-05
+ 8.475e-08 2.91632e-05 8.4755e-08 3.14738e-05 8.476e-08 3.39151e-05 8.4765e-08 3.64896e-05 8.477e-08 3.9199e-05 8.4775e-08 4.20448e-05
+ 8.478e-08 4.50278e-05 8.4785e-08 4.81483e-05 8.479e-08 5.14057e-05 8.4795e-08 5.4799e-05 8.48e-08 5.83265e-05 8.4805e-08 6.19854e-05
+ 8.481e-08 6.57725e-05 8.4815e-08 6.96835e-05 8.482e-08 7.37135e-05 8.4825e-08 7.78565e-05 8.483e-08 8.21058e-05 8.4835e-08 8.64537e-05
+ 8.484e-08 9.08918e-05 8.4845e-08 9.54107e-05 8.485e-08 0.0001 8.4855e-08 0.000104649 8.486e-08 0.000109345 8.4865e-08 0.000114076
+ 8.487e-08 0.000118829 8.4875e-08 0.000123589 8.488e-08 0.000128343 8.4885e-08 0.000133073 8.489e-08 0.000137766 8.4895e-08 0.000142405
+ 8.49e-08 0.000146973 8.4905e-08 0.000151455 8.491e-08 0.000155833 8.4915e-08 0.000160091 8.492e-08 0.000164212 8.4925e-08 0.000168179
+ 8.493e-08 0.000171978 8.4935e-08 0.000175591 8.494e-08 0.000179005 8.4945e-08 0.000182204 8.495e-08 0.000185175 8.4955e-08 0.000187905
+ 8.496e-08 0.000190381 8.4965e-08 0.000192593 8.497e-08 0.000194531 8.4975e-08 0.000196186 8.498e-08 0.000197551 8.4985e-08 0.000198618
+ 8.499e-08 0.000199385 8.4995e-08 0.000199846 8.5e-08 0.0002 8.5005e-08 0.000199846 8.501e-08 0.000199385 8.5015e-08 0.000198618
+ 8.502e-08 0.000197551 8.5025e-08 0.000196186 8.503e-08 0.000194531 8.5035e-08 0.000192593 8.504e-08 0.000190381 8.5045e-08 0.000187905
+ 8.505e-08 0.000185175 8.5055e-08 0.000182204 8.506e-08 0.000179005 8.5065e-08 0.000175591 8.507e-08 0.000171978 8.5075e-08 0.000168179
+ 8.508e-08 0.000164212 8.5085e-08 0.000160091 8.509e-08 0.000155833 8.5095e-08 0.000151455 8.51e-08 0.000146973 8.5105e-08 0.000142405
+ 8.511e-08 0.000137766 8.5115e-08 0.000133073 8.512e-08 0.000128343 8.5125e-08 0.000123589 8.513e-08 0.000118829 8.5135e-08 0.000114076
+ 8.514e-08 0.000109345 8.5145e-08 0.000104649 8.515e-08 0.0001 8.5155e-08 9.54107e-05 8.516e-08 9.08918e-05 8.5165e-08 8.64537e-05
+ 8.517e-08 8.21058e-05 8.5175e-08 7.78565e-05 8.518e-08 7.37135e-05 8.5185e-08 6.96835e-05 8.519e-08 6.57725e-05 8.5195e-08 6.19854e-05
+ 8.52e-08 5.83265e-05 8.5205e-08 5.4799e-05 8.521e-08 5.14057e-05 8.5215e-08 4.81483e-05 8.522e-08 4.50278e-05 8.5225e-08 4.20448e-05
+ 8.523e-08 3.9199e-05 8.5235e-08 3.64896e-05 8.524e-08 3.39151e-05 8.5245e-08 3.14738e-05 8.525e-08 2.91632e-05 8.5255e-08 2.69807e-05
+ 8.526e-08 2.49231e-05 8.5265e-08 2.2987e-05 8.527e-08 2.11686e-05 8.5275e-08 1.94641e-05 8.528e-08 1.78693e-05 8.5285e-08 1.63799e-05
+ 8.529e-08 1.49916e-05 8.5295e-08 1.36998e-05 8.53e-08 1.25e-05 8.5305e-08 1.13878e-05 8.531e-08 1.03585e-05 8.5315e-08 9.40779e-06
+ 8.532e-08 8.53118e-06 8.5325e-08 7.72434e-06 8.533e-08 6.98304e-06 8.5335e-08 6.30317e-06 8.534e-08 5.68074e-06 8.5345e-08 5.11189e-06
+ 8.535e-08 4.59292e-06 8.5355e-08 4.12029e-06 8.536e-08 3.6906e-06 8.5365e-08 3.30064e-06 8.537e-08 2.94734e-06 8.5375e-08 2.6278e-06
+ 8.538e-08 2.3393e-06 8.5385e-08 2.07927e-06 8.539e-08 1.8453e-06 8.5395e-08 1.63514e-06 8.54e-08 1.44668e-06 8.5405e-08 1.27797e-06
+ 8.541e-08 1.1272e-06 8.5415e-08 9.92688e-07 8.542e-08 8.72881e-07 8.5425e-08 7.66352e-07 8.543e-08 6.71788e-07 8.5435e-08 5.87987e-07
+ 8.544e-08 5.13847e-07 8.5445e-08 4.48365e-07 8.545e-08 3.90625e-07 8.5455e-08 3.39797e-07 8.546e-08 2.95128e-07 8.5465e-08 2.55936e-07
+ 8.547e-08 2.21607e-07 8.5475e-08 1.91588e-07 8.548e-08 1.6538e-07 8.5485e-08 1.42537e-07 8.549e-08 1.22661e-07 8.5495e-08 1.05393e-07
+ 8.55e-08 9.04175e-08 8.5505e-08 7.74501e-08 8.551e-08 6.62404e-08 8.5515e-08 5.6566e-08 8.552e-08 4.82301e-08 8.5525e-08 4.10594e-08
+ 8.553e-08 3.4901e-08 8.5535e-08 2.96206e-08 8.554e-08 2.51004e-08 8.5545e-08 2.12373e-08 8.555e-08 1.79411e-08 8.5555e-08 1.51332e-08
+ 8.556e-08 1.2745e-08 8.5565e-08 1.07172e-08 8.557e-08 8.99823e-09 8.5575e-08 7.5433e-09 8.558e-08 6.31389e-09 8.5585e-08 5.27672e-09
+ 8.559e-08 4.40313e-09 8.5595e-08 3.66851e-09 8.56e-08 3.05176e-09 8.5605e-08 2.53478e-09 8.561e-08 2.10215e-09 8.5615e-08 1.74067e-09
+ 8.562e-08 1.43913e-09 8.5625e-08 1.188e-09 8.563e-08 9.79176e-10 8.5635e-08 8.0582e-10 8.564e-08 6.62134e-10 8.5645e-08 0
+ 1e-07 0
+ )

.end
