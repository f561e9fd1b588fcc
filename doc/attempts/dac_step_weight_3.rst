Step per bit, attempt 3
=======================

Row dac_step_weight (integrator step per bit against Cdac Vref / Cf, within 0.1%).

The PMOS folding sources were given more drain headroom, with the lower device of the VCP
self-cascode (XM6B of ``sieve_bias``) at l = 2 um in place of 1 um. ``dac_step`` (reltol 1e-5)
and ``ota_loop`` ran at the four corners on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded gain
     - Step error
   * - tt
     - 68.3 dB
     - -0.140%
   * - ss_hot
     - 64.3 dB
     - -0.127%
   * - ss_cold
     -
     - -0.083%
   * - ff_cold
     - 67.2 dB
     - 0.000%

The margins rose (74.2 degrees at ff_cold), but the row still missed at two corners, ss_hot moved
the wrong way, and the PMOS cascode lost 60 mV of its headroom at 1.62 V. The change was taken
back. Neither this gain nor that of attempt 2 moved the step error as finite gain predicts, so
the remainder is not the OTA's DC gain alone.
