Design review
=============

The plan was reviewed by reading and arithmetic before design work started, and the findings below were folded into it. A second reading of the plan added R1, the review of the first whole circuit added R2 to R7, and the review of the drawn core added R8 to R22. R8 to R14 and R22 are mended and listed below. R15 to R21, and R23 to R27 from the review of the planned changes, ask for parts that are not built yet, and they stand in signoff/pending. Each line gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A run named here is a ``signoff run`` or ``signoff sim`` bench on the schematic, or a block bench under ``benches/blocks`` (``make bench-NAME``). Where the covering run is not built yet, the line says so and the item stands in signoff/pending.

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
   * - R8
     - Warm starts hid a broken loop. With the OTA inputs crossed at the top level, supply_change, the trim, the drift and a mismatch sample stayed inside their limits, because the stored-state fingerprint hashed only the cells' device lines and the 10 pF filter holds VCTRL through a 5 us run.
     - high
     - Every stored state is keyed to all the circuit text that its run simulates: the sign-off header with its corner libraries and seed, the cells with their .subckt and .param lines, spice/ribflo.spice, benches/macro.inc and the sequencer's RTL, with includes resolved and in their order. A changed circuit finds no state and starts from the short preset. Every whole-loop run must also pass a lock check (mean VN within 3 mV of VP, VCTRL off the rails); the locked bench gives the steady frequency of a loop that fails it, so that frequency_typical judges that loop.
     - tests/test_presets.py (a changed wire, port order, .param line, corner library, seed, instance order, wire estimate and RTL each give a new key); tests/test_loop.py (lock check, the locked bench's figure for a loop that is not locked); the crossed-OTA patch run once through the supply, trim and step benches and one mismatch sample (design notes, Figures that can fail); sign-off fault ota_inputs_crossed in every CI run.
   * - R9
     - The settling test bounded the rate of change, not the distance from the final value, and accepted a relaxation of 0.5 % with a 60 us time constant 0.25 % from its end.
     - high
     - A settled figure now carries a bound on its distance from the final value, for the slowest time constant of the loop at its corner (TAU, 10 to 12 us). A run that does not start at its own lock compares two 4 us windows 12 us apart. An exact start compares its last 2 us window with the frequency stored with its state. The bound must stay within 0.03 %.
     - tests/test_freq.py (both relaxations fail in both kinds of run, a clean settle passes with the bound it should have); bench step at every corner, which measures the tail time constant and fails where it exceeds TAU.
   * - R10
     - The frequency measurement did not check its edges. A clock that stopped 0.55 us early read 4.000 MHz, one missing pulse per window read 3.43 MHz, and a runt at 0.55 VDD counted as a cycle.
     - high
     - Edges count only on a full swing (below 30 % and above 70 % of it), and every window needs an edge within 1.5 periods of each end and every period within 25 % of the median.
     - tests/test_freq.py (stopped clock, missing pulse, runt, 40/60 duty), tests/test_loop.py (CLK_OUT that stops 1.4 us early), tests/test_wake.py.
   * - R11
     - A runaway scored 0 % overshoot, and the step bench did not check where the loop went.
     - high
     - The frequency after the trim step must move in the direction and by the ratio that the trim table predicts, within 10 % of the step, and the locked loop must pass the lock check.
     - tests/test_loop.py (wrong sign, half the step, runaway, slow loop); bench step at every corner.
   * - R12
     - READY accuracy was an 8-cycle average at READY, and slow_cold woke at code 25 (chosen at -20 C) while the 27 C trim chooses 28.
     - medium
     - The wake bench runs the one-point trim at 27 C at the corner's process and supply, wakes at that code at the corner's temperature, and judges the worst 2 us window over 20 us after READY.
     - Bench wake at every corner; tests/test_wake.py. The opposite supplies are not run (open in signoff/pending with the supervisor work).
   * - R13
     - The charge-sharing factor k absorbed any capacitance error (a 5 % error in C_S moved the model by 0.004 % while k went from 0.33 to 1.78).
     - medium
     - k must lie within 0.8 to 1.05, since slow switches can only lose part of the instant sharing, and the model prints its frequency without k beside the one with it.
     - tests/test_model.py (C_S 5 % off in either direction fails on k); bench model at every corner.
   * - R14
     - The sequencer's bridges loaded CLK and RST_N with nothing, and ota_gain ran at 0.3 V common mode at every corner.
     - medium
     - The routed sequencer's input pins are on those nets as wire estimates, from the stock flow's netlist and the typical Liberty (CLK drives the clock-tree root sg13g2_buf_4, 3.70 fF, RST_N the reset buffer sg13g2_buf_1, 2.26 fF, each with 5 fF of route). The flip-flops' own 28 fF of clock pins hang behind that buffer on the sequencer's supply. The OTA bench runs at the corner's locked VP (0.216, 0.280 and 0.369 V), loaded with the running VCO as the model's OTA testbenches are.
     - Bench locked and every whole-loop bench (spice/ribflo.spice); signoff/ribflo_ota.toml, bench ota at three corners.
   * - R22
     - Six of the eight analog benches of the macro were Python that wrote its decks, the model's and the phase-margin testbenches existed only as Python strings, the corners were defined three times, and the OTA was loaded by three different VCO inputs.
     - low
     - Every testbench is a plain deck under benches/ (locked, step and wake for the whole loop, benches/model and benches/margin for the block testbenches). The runner writes a circuit include and a per-condition include of .param, .csparam, .ic and .options lines, runs the deck and reads its name = value lines. The block benches take their corners from the locked file and its crossings (ribflo/corners.py). Every OTA testbench loads the OTA with the running VCO.
     - Reading benches/; tests/test_model.py and tests/test_margin.py check each deck against its condition include; tests/test_corners.py.
