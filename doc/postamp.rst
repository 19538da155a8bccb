Post-amplifier
==============

The post-amplifier follows the TIA. Two resistor-loaded NMOS differential stages give a gain of 10, biased from a constant-gm reference built with rppd so that gm RL holds over temperature. A slow Gm cell senses the output and charges cap_cmim hold capacitors, and an auxiliary pair returns a correction current into the first stage's loads. A switch between the Gm cell and the hold capacitors opens when PD rises, so the correction is held through power-down.

The block is not built yet. The rules below bind its benches when it is.

Bench rules
-----------

- startup: the bench applies a 5 mV input offset, starts active with the loop settled, asserts PD for 20 us and then releases it. The final value of each output is its settled value from just before PD rose. settle_ns counts from the release edge. A bench that starts from an operating point with PD high holds no correction, so it cannot show one lost.
- hold: drift_mv is the absolute value of the differential change of the labelled hold nodes, from just before PD rises to just before it falls, times the hold-to-output gain measured in the same deck. Its stand-in test holds changes just past 2 mV in both directions.
