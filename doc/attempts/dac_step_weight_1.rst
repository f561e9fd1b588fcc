Step per bit, attempt 1
=======================

Row dac_step_weight (integrator step per bit against Cdac Vref / Cf, within 0.1%).

The low-Vt PMOS cascodes of ``sieve_ota`` were made twice as long (16/2 um), to raise the output
resistance on the PMOS side. ``dac_step`` and ``ota_loop`` ran at the four corners on the
schematic, with the deck then at reltol 1e-3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded gain
     - Step error
     - Phase margin in phi1
   * - tt
     - 68.2 dB
     - -0.067%
     -
   * - ff_cold
     - 66.5 dB
     - -0.155%
     - 50.7 degrees

The gain rose by little, and the larger cascode lowered the folding-node pole, so the phase margin
fell below its 60 degrees at ff_cold. The change was taken back.
