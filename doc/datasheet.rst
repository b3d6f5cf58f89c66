RIBFLO datasheet
================

RIBFLO is a 4 MHz wake-up timer macro on IHP SG13G2 (sg13_lv devices, 1.1 to 1.3 V, -20 to 80 C). A frequency-locked loop sets the VCO so that two antiphase switched capacitors match a 300 kOhm rppd and rhigh resistor. A 7-bit static trim of the capacitors is set once at 27 C. After power-down is released, the output stays low until a fixed count of VCO cycles has passed, and then runs with whole pulses only.

The OTA and the reference network are drawn, and the whole-macro figures of the README come from the sign-off benches with both extracted (capacitance only) and the other blocks as schematics. The block figures below come from the block benches under ``benches/blocks`` on the schematics, at the corner given.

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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply, VDDA and VDDD
     - 1.1
     - 1.2
     - 1.3
     - V
   * - Temperature
     - -20
     - 27
     - 80
     - C
   * - Load on CLK_OUT
     -
     - 50
     -
     - fF
   * - Temperature of the one-point trim
     -
     - 27
     -
     - C

The trim pins are static. The code is chosen once, at the trim temperature, and is held over the whole range of temperature and supply.

Operation
---------

PD must be held high until VDDA and VDDD are within their operating range, and released only then. The macro has no supply supervisor. RST_N comes from the bias delay alone, so with PD low through a slow supply ramp the sequencer can start its count while the supply is still rising, and READY can come before the loop has locked. The ready time and the accuracy at READY hold for a release of PD with both supplies in range.

After PD falls, the bias starts and releases its internal reset RST_N after a delay (7.0 us at typical, 15.3 us at slow_cold and 1.1 us at fast_hot after a 10 us supply ramp, bias block bench). The VCO starts at its offset frequency (1.5 to 2.3 MHz over the corners, VCO block bench), and the loop pulls it up to lock. The sequencer counts 120 VCO cycles from the release of RST_N and then asserts READY, and the output gate passes CLK from its next rising edge.

The trim code is chosen at 27 C: the trim table gives a first code from a measurement at code 64, and the codes next to it are measured one after another towards 4 MHz until the frequency crosses it. The table (``make trim-table``, the extracted reference network at typical) gives TRIM0 to TRIM6 weights of 1.770, 3.370, 6.537, 12.030, 26.177, 50.561 and 99.352 fF on 307.05 fF at code 0. The drawn array (second layout) steps by at most 0.64, 0.65 and 0.73 % between adjacent codes at typical, slow_cold and fast_hot (run R, extracted), and steps down by 0.34 % from code 63 to 64 at typical (signoff/pending, trim-monotonic).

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

The figures below are the worst case over the three corners from run C3 of the README, the whole sign-off run of the present circuit in a clean clone. Extracted core means the whole macro with the OTA and the reference network extracted (capacitance only) and the other blocks as schematics. The sequencer's leakage comes from the standard-cell library in run Q of the README (``make flow``), because the sequencer runs as logic in the whole-macro benches and draws nothing from VDDD there. The kit's library has no view at 80 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Limit
     - Where
     - Source
   * - Locked frequency, code 64
     - 3.9715 MHz
     - 3.88 to 4.12 MHz
     - typical
     - extracted core
   * - Active power, locked
     - 7.34 uW
     - at most 14 uW
     - typical
     - extracted core
   * - Frequency change, 1.1 to 1.3 V
     - 0.235 %
     - at most 0.4 %
     - slow_cold, 80 C
     - extracted core
   * - Mismatch sigma over mean, 20 samples
     - 0.235 %
     - at most 0.8 %
     - typical
     - extracted core
   * - Error at 27 C after the one-point trim
     - 0.224 %
     - at most 0.5 %
     - slow_cold, code 28
     - extracted core
   * - Drift, -20 to 80 C, after the trim
     - 0.252 %
     - at most 0.5 %
     - slow_cold
     - extracted core
   * - Ready time after PD release
     - 54.7 us
     - at most 100 us
     - slow_cold, code 28
     - extracted core
   * - Worst 2 us window over the 20 us after READY, against settled
     - 0.424 %
     - at most 0.5 %
     - slow_cold, code 28
     - extracted core
   * - VDDA current in power-down, 80 C
     - 20.4 nA
     - at most 50 nA
     - fast_hot
     - extracted core
   * - Sequencer leakage on VDDD, library
     - 17.31 nW (14.4 nA at 1.20 V)
     - reported only
     - typical library view (typ, 1.20 V, 25 C)
     - routed sequencer, run Q
   * - Overshoot after a trim step
     - 11.00 %
     - at most 25 %
     - fast_hot
     - extracted core
   * - Bias start-up after the supply ramp
     - 15.33 us
     - at most 20 us
     - slow_cold
     - extracted core
   * - OTA open-loop gain, drawn
     - 81.8 dB
     - at least 66 dB
     - fast_hot
     - extracted OTA
   * - Trim step between adjacent codes, drawn
     - 0.73 %
     - at most 1 %
     - fast_hot
     - extracted reference network
   * - Model against transistors
     - 0.059 %
     - at most 0.2 %
     - fast_hot
     - model and extracted core
   * - Trimmed drift, model
     - 0.246 %
     - at most 0.25 % (stretch)
     - slow_cold
     - model
   * - Accumulated jitter over 1 ms, estimate
     - 42.3 ppm
     - at most 100 ppm (stretch)
     - slow_cold
     - model, from .noise
   * - Sequencer slack, 5 % derate
     - 0.123 ns
     - at least 0 ns
     - fast Liberty, hold
     - routed netlist

Every corner's figure is in the README's results table, and the rows that are missed stand in signoff/pending with their reason.

Curves
------

Each curve below is drawn by ``tools/plots.py`` (``make plots``) from the waveforms and printed figures of a whole sign-off run, run C3 of the README. The curves come from the whole-loop benches, with the OTA and the reference network extracted and the other blocks as schematics, except for the model lines in the model plot. The corners are slow_cold (ss, wcs resistors and capacitors, 1.1 V, -20 C), typical (tt, 1.2 V, 27 C) and fast_hot (ff, bcs resistors and capacitors, 1.3 V, 80 C). The trim, model and wake-up benches run at the corner's own supply, and the supply bench runs at 1.1 and 1.3 V at -20, 27 and 80 C with the process of each corner.

The temperature plot shows the untrimmed frequency at code 64 on the left, as the mean of the supply bench's points at 1.1 and 1.3 V, and the frequency at each corner's trimmed code on the right, from the trim bench. The shaded band on the left is the specification's frequency_typical window, which holds at typical alone and is drawn at the other corners for reference. The band on the right is 4 MHz within 0.5 %, the frequency_trimmed limit at 27 C.

.. image:: plots/freq_temperature.png

The supply plot shows the locked frequency at code 64 at 1.1 and 1.3 V, at each corner and temperature.

.. image:: plots/freq_supply.png

The wake-up plot shows the frequency, averaged over eight cycles, after power-down is released at 2 us with the trim pins at the code that each corner wakes at, with a dot where READY rises.

.. image:: plots/wake.png

The model plot compares the lock model with the whole-loop transistor runs at the code that the model chooses for each corner, and gives their difference against the specification's model_agreement limit on the right.

.. image:: plots/model.png

The settling plot shows the locked run at typical from its preset.

.. image:: plots/locked_settling.png

The layout pictures are made by ``tools/layout_plot.py`` (``make layout-plots``) from the GDS that ``make layout-ota`` and ``make layout-refnet`` write.

.. image:: plots/ribflo_ota_layout.png

.. image:: plots/ribflo_refnet_layout.png
