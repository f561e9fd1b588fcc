Step per bit, attempt 2
=======================

Row dac_step_weight (integrator step per bit against Cdac Vref / Cf, within 0.1%).

At tt the NMOS sinks give 3.3 uS of the output conductance against 3.4 uS on the PMOS side. The
sinks (XM10 to XM13 of ``sieve_ota``), the tail units and the two bias references they mirror
were made 8/2 um in place of 4/1 um, at the same current density. ``dac_step`` (reltol 1e-5) and
``ota_loop`` ran at the four corners on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error
   * - tt
     - -0.177%
   * - ss_hot
     - -0.107%
   * - ss_cold
     - -0.101%
   * - ff_cold
     - -0.061%

The loaded gain rose by 0.6 dB (65.9 dB at tt) and the margins held (69.3 degrees at ff_cold),
but the step error grew at tt and missed at three corners. The change was taken back.
