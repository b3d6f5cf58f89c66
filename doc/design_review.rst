Design review
=============

The plan was reviewed by reading and arithmetic before design work started, and the findings below were folded into it. A second reading of the plan added R1, and the review of the first whole circuit added R2 to R7. Each line gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A run named here is a ``signoff run`` or ``signoff sim`` bench on the schematic, or a block bench under ``benches/blocks`` (``make bench-NAME``). Where the covering run is not built yet, the line says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Charge sharing on VN: each empty C_S pulls VN down and leaves at the end-of-phase value, so f runs about 2.4 % below the plain equation at typical.
     - high
     - The term e is in the lock equation, and C_S was sized with it (code 64 at 408 fF).
     - Refnet bench (``make bench-refnet``) prints mean and end-of-phase VN and f with and without e. The typical locked run against the model is not built yet (model pending).
   * - DR2
     - In power-down the starved ring is an undriven odd loop, and the output latch can keep CLK_OUT high.
     - high
     - One ring stage and the restoring stage are gated by PD and drive CLK low, the phases are pulled low, and RST_N clears the output gate.
     - Bench powerdown: entries at a CLK-high and a CLK-low instant in one transient, with CLK and CLK_OUT after 10 ns. READY is still low at both entries, so the latch-holding case is shown by the outbuf block bench alone.
   * - DR3
     - Leakage of the VDDA logic alone can exceed 50 nA at fast_hot.
     - high
     - PMOS headers on ring, phases and output gate, pull-downs on their outputs, stacked minimum NMOS where a leak path remains.
     - Bench powerdown at every corner, and each block bench's power-down current.
   * - DR4
     - With PD low during the supply ramp the sequencer is never reset.
     - high
     - ribflo_bias gives RST_N, low in power-down and while the supply ramps.
     - Bench powerup (RST_N and CLK_OUT), and the sequencer's Icarus testbench, which holds rst_n low from time zero with the clock stopped and fails on any unknown READY.
   * - DR5
     - At slow_cold the OTA swing cannot cover the range with a plain V-to-I, and the phase margin falls.
     - high
     - Fixed offset current in the VCO (about 1.6 MHz at VCTRL = 0 at typical), degenerated V-to-I.
     - VCO block bench (f against VCTRL at 1.1 and 1.3 V, K_V/f at 4 MHz), bench step at every corner.
   * - DR6
     - Presetting VCTRL alone leaves the locked runs far from lock.
     - high
     - Locked decks preset VN and VCTRL, hold PD high until 1 ns with the ring in its power-down state, and accept a frequency only where two windows agree within 0.02 %. VP is not preset, because it follows the bias start-up within a few microseconds from its own resistor. The presets also hold the output gate's virtual rail at VSS, because without it the operating point failed at slow_cold and ngspice dropped every preset.
     - Bench locked prints f in 5 us windows. The test ``test_unsettled_clock_fails`` on a synthetic clock.
   * - DR7
     - Off-switch leakage on VN at 80 C adds to the resistor drift.
     - high
     - Stacked minimum static switches, exactly one off stack between each C_S and VSS at every code, and equal off stacks on VP.
     - Refnet block bench (change of I_N from code 0 to 127), bench trim at fast_hot.
   * - DR8
     - Trim steps are uneven at the 63 to 64 carry.
     - medium
     - Each group's switch parasitic is balanced by an NMOS capacitor, and the code is computed from measured weights. The upper three bits are binary, not thermometer-coded as the plan had them: the thermometer segments cost about 160 more devices, and the balanced binary code is monotonic with its largest step at 0.58 %.
     - Refnet block bench (full step table at three corners), bench trim.
   * - DR9
     - The CPU budget of a whole run left out faults and the drawn blocks.
     - high
     - Faults aim at single-run rows, and the CPU time of each bench is recorded. A locked run of 58 us takes about 9 CPU minutes under full load, almost four times the plan's 2.5 CPU minutes for 60 us, and looser simulator settings stall. The faster loop let every bench but locked and wake end 10 to 18 us sooner, and N_READY = 160 ends the locked bench at 58 us. A whole run on eight cores still takes well over the 30 minutes that CI aims at.
     - The CI run, with the minutes of each bench in the README.
   * - DR10
     - A fixed cycle count meets a wide untrimmed frequency spread at wake-up.
     - medium
     - The VCO starts at its offset frequency, and N_READY is chosen from the wake bench at every corner.
     - Bench wake at every corner, at the mid code and the trimmed code (ready time, error at ready, peak of VN).
   * - DR11
     - The power table left out the reference mirror's input branch.
     - medium
     - 1 to 4 mirror with a 0.25 uA input.
     - Bench locked (power at typical), block benches for each block's current.
   * - DR12
     - The drawn blocks' configurations have no locked limits.
     - medium
     - Each drawn block gets its own locked limits file when it is drawn.
     - signoff/ribflo_ota.toml and signoff/ribflo_refnet.toml include unchanged copies of the two locked files, and the CI run judges both.
   * - R1
     - READY follows a fixed cycle count, so a part trimmed up from a slow corner counts faster and asserts READY earlier than the wake bench at mid code shows.
     - medium
     - The case held for the first loop (slow_cold trimmed to code 23: READY at 90.8 us, 0.81 % from settled). The loop is now faster and the bias settles at once, and the wake bench acquires at the code that trims the corner to 4 MHz, since the part wakes with its trim pins set (codes 25 to 107 over the corners in runs L and U). N_READY = 160 was chosen from the six runs of run W: the slowest case, slow_cold trimmed to code 20, is within 0.5 % of its settled frequency from about 50 us after release, and with N_READY = 160 run E has READY there at 62.7 us with the frequency 0.044 % from settled.
     - Bench wake at every corner, at the trimmed code.
   * - R2
     - The whole sign-off run of the first circuit cost about 800 CPU minutes, and CI took 6,992 of its 7,200 s on eight cores. A two-core machine cannot finish it.
     - high
     - Whole-loop runs start from stored states of every node at lock (ribflo/presets, written by make presets), with only RST_N low, so the bias start-up branch stays off and a run of a stored condition settles at once (5 us, two 2 us windows). Neighbouring conditions get 28 us. Each mismatch sample has its own stored state under its seed (make presets-samples), and 44 us from the nominal state where it has none. A 'doAnalyses:' line at a stop-when pause is no longer taken for an ngspice error (it failed the wake bench of one CI run). The commands run trtol 1 with a 2 ns step limit first. The wake bench stops 3 us after READY and takes its settled frequency from a stored-state run. The wake bench acquires once per corner, at the code that the corner wakes at; the start-up run ends where RST_N rises; the power-down run takes a 5 ns step limit. The locked run, which needs READY, starts from the short preset. Run I took 179.8 CPU minutes and 2,479 s on eight cores with four planted faults (303 in run L, 652 in the CI run of commit d07fd47), within the 240 that a two-core machine allows.
     - The CI run, with the CPU minutes of each configuration and command bench in the README; tests/test_presets.py for the stored states.
   * - R3
     - supply_change missed at eight of nine points, because the bench stepped VDDA and the loop was still recovering from a 7 % dip 40 us later.
     - high
     - The ring's swing follows VDDA, so the loop must move VCTRL by 11 to 37 mV (design notes, Whole loop). The row is the static change, measured as two preset runs, one at each supply.
     - Bench supply at every corner and temperature.
   * - R4
     - loop_stability gave no figure at slow_cold, where the overdamped approach was still 0.030 % from settled 40 us after the step.
     - medium
     - Doubling IOTA raised the crossover but overshot 17 % at fast_hot and moved the locked frequency by 4 %, so it was taken back (design notes, Loop speed). The step bench now waits for the preset to settle and gives the corner's own settling time after the step (38 us at slow_cold). From block benches the phase margin is 73.6, 65.0 and 57.1 degrees at slow_cold, typical and fast_hot (design notes, Loop phase margin), outside CI.
     - Bench step at every corner; make phase-margin (run P).
   * - R5
     - The trim table was typed in from a schematic bench at typical.
     - medium
     - ribflo/trim_table.py is written by make trim-table from benches/refnet_step.sp on the extracted reference network at typical. The second drawn array meets refnet_trim_step (largest step 0.64 to 0.73 %), but steps down by 0.34 % from code 63 to 64 (signoff/pending, trim-monotonic).
     - make trim-table; tests/test_trim_table.py; bench trim.
   * - R6
     - At fast_hot the trimmed loop locks at VCTRL = 0.29 V, where the OTA gain was 37 dB against the 66 dB of ota_gain.
     - high
     - Gain-boosted NMOS cascodes and weak-inversion sinks (design notes, OTA output headroom): 79.9 dB there, extracted.
     - signoff/ribflo_ota.toml, bench ota at three corners.
   * - R7
     - The block benches had not been run at the crossings of the ranges (slow and cold at 1.3 V, fast and hot at 1.1 V, passives against transistors).
     - medium
     - tools/crossings runs them (make crossings), with the OTA and the reference network extracted as in the sign-off. In run B every block bench passes at the four crossings, and no block misses a row or budget (doc/crossings.rst). The whole loop at ss, -20 C, 1.3 V and at ff, 80 C, 1.1 V is part of the supply bench: 3.4065 and 4.6776 MHz at code 64 in runs U and I. The switch-leakage runs were not repeated on the present circuit.
     - make crossings, outside CI (run B); bench supply (runs U and I).

