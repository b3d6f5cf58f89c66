RIBFLO datasheet
================

RIBFLO is a 4 MHz wake-up timer macro on IHP SG13G2 (sg13_lv devices, 1.1 to 1.3 V, -20 to 80 C). A frequency-locked loop sets the VCO so that two antiphase switched capacitors match a 300 kOhm rppd and rhigh resistor. A 7-bit static trim of the capacitors is set once at 27 C. After power-down is released, the output stays low until a fixed count of VCO cycles has passed, and then runs with whole pulses only.

The OTA and the reference network are drawn, and the whole-macro figures of the README come from the sign-off benches with both extracted (capacitance only) and the other blocks as schematics. The block figures below come from the block benches under ``benches/blocks`` on the schematics, at the corner given. Nothing here comes from the model, which is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - analog blocks and output gate, 1.1 to 1.3 V
   * - VDDD
     - supply
     - sequencer, on the same rail as VDDA at chip level
   * - VSS
     - ground
     - common ground and substrate
   * - PD
     - input
     - power-down, active high; all blocks stop, READY and CLK_OUT fall
   * - TRIM0 to TRIM6
     - input
     - static binary trim code, TRIM6 the MSB, code 64 the mid code; a higher code gives a lower frequency
   * - CLK_OUT
     - output
     - 4 MHz clock for a 50 fF load, low until READY
   * - READY
     - output
     - asserted 120 VCO cycles after RST_N rises inside the macro

Operation
---------

After PD falls, the bias starts and releases its internal reset RST_N after a delay (7.0 us at typical, 15.3 us at slow_cold and 1.1 us at fast_hot after a 10 us supply ramp, bias block bench). The VCO starts at its offset frequency (1.5 to 2.3 MHz over the corners, VCO block bench), and the loop pulls it up to lock. The sequencer counts 120 VCO cycles from the release of RST_N and then asserts READY, and the output gate passes CLK from its next rising edge.

The trim code is chosen at 27 C from one measurement at code 64. The capacitor weights are measured by the reference network bench at typical (TRIM0 to TRIM6: 1.697, 3.410, 6.868, 13.746, 27.491, 55.020 and 110.050 fF on 298.35 fF at code 0). The largest step is 0.58 % and every code is monotonic at the three corners.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Supply current, typical
     - Power-down current, fast_hot 80 C 1.3 V
   * - ribflo_bias
     - weak-inversion beta multiplier on rppd, start-up, RST_N delay; sinks IREF 0.25 uA and IOTA 0.37 uA
     - 0.81 uA
     - 1.8 nA
   * - ribflo_refnet
     - 1 to 4 cascoded PMOS mirror, 300 kOhm rppd and rhigh, two 408 fF switched capacitors, 5 pF on VN, 7-bit trim
     - 2.26 uA
     - 3.5 nA
   * - ribflo_ota
     - folded cascode with gain-boosted NMOS cascodes, 400 um2 PMOS input quad, 10 pF C_F, gm 3.9 uS, gain 88 dB (77 dB at fast_hot) at OUT = 0.55 V
     - 1.55 uA
     - 11.1 nA
   * - ribflo_vco
     - five starved stages with an offset current and a degenerated V-to-I, K_V/f 1.8 to 2.3 per volt at 4 MHz
     - 1.21 uA at 4 MHz
     - 2.8 nA
   * - ribflo_phases
     - non-overlapping two-phase generator, gap 1.5 to 2.4 ns
     - 0.69 uA at 4 MHz
     - 0.8 nA
   * - ribflo_outbuf
     - glitch-free output gate and 50 fF driver, cleared by RST_N within 0.5 ns
     - 0.33 uA at 4 MHz
     - 1.4 nA

The block currents are from each block bench at typical, and the power-down currents from the same benches at fast_hot. The sum of the power-down currents (21.4 nA) is an addition of separate benches, and the powerdown bench of the whole macro is the figure that the specification holds.

Results of the whole macro
--------------------------

The results of the whole macro, with the runs that made them, are the table in the README.

Plots
-----

The plots in ``doc/plots`` are made by ``tools/plots.py`` from the waveforms of run E of the README (the whole sign-off run of commit e832284, schematic): the locked run at typical from its preset, and the wake-up at the mid code at three corners.

.. image:: plots/locked_settling.png

.. image:: plots/wake.png

The layout pictures are made by ``tools/layout_plot.py`` (``make layout-plots``) from the GDS that ``make layout-ota`` and ``make layout-refnet`` write.

.. image:: plots/ribflo_ota_layout.png

.. image:: plots/ribflo_refnet_layout.png
