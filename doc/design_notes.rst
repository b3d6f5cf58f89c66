Design notes
============

These are the design failures met while building the first whole circuit, each with its cause and the fix that is now in the schematics or benches. Figures come from the block benches under ``benches/blocks`` (schematic, no extraction) unless a note says otherwise.

Bias and OTA
------------

- Long-channel NMOS leak like short ones at ff and 80 C. The halo implants give 2 to 10 nA per um at VGS = 0, and L = 0.13 um leaks least. The bias output legs first leaked 6 nA each. We put a PMOS header on the bias core and short, narrow NMOS switches in the output legs.
- A single NMOS pull-down on the OTA output (W = 1 um, L = 0.5 um) leaked 7 nA into C_F at fast_hot, which is a 2.8 mV offset. It is now a stacked pair of minimum NMOS.
- The folding sinks first sat at 0.13 V, out of saturation, and the OTA gain was 55 dB. Raising the NMOS cascode gate put the folding nodes near 0.24 V and gave 70 to 80 dB, while the output still reaches 0.13 V at slow_cold.
- With L = 2 um the beta multiplier ran at 2.5 times its design current, because the diode and output drains sit at different voltages. The core now uses L = 8 um, with the resistor retuned at typical.
- The OTA power-down pull-up on its bias line was first wired to an unconnected net. Reading the netlist found it.

Reference network
-----------------

- Gear integration misstated the switched-capacitor charge by about 1.5 % (code 64 read 100.8 fF against 102.3 fF from an AC check). Charge and frequency benches use the default trapezoidal integration.
- The tie switch of the series LSBs added about 0.7 fF in the off state only, so bit 0 measured 0.87 fF where 1.6 fF was meant and left a 0.9 % gap under bit 2. Each series bit now carries a mirrored dummy stack.
- With all phases low (power-down) the two C_S nodes touched only off switches and capacitors, and the operating point failed. PD-gated discharge stacks now hold both nodes at VSS.
- NMOS with L = 0.5 um leaked 10 to 20 times more than L = 0.13 um at ff and 80 C. Static switches and logic pull-downs are stacked minimum devices, and logic PMOS use L = 1 um.
- A plain 2.13 fF LSB (the kit's smallest cap_cmim) gives a 0.66 % step at the slow_cold codes, and a binary ladder on a series pair of units spans only 136 fF, which does not reach the corners. The LSB is one unit in series with three (0.75 unit).
- A DC sweep with a free-running instance present has no solution, because VN rises to the mirror's compliance without the loop. The bench powers that instance down before its sweeps.

VCO, phases and output gate
---------------------------

- The output latch first had a PMOS pull-up from VDDA, and the transparent input stage connected it to the virtual rail, so the header was bypassed (8 nA at 27 C). The latch polarity is inverted, so reset is a pull-down to VSS and the keeper is NAND(Q, RST_N).
- The VCO offset resistor R0 is 23,000 squares of rppd with about 300 fF to the substrate. With a switch at its bottom only, it charged to VDDA in power-down and drew 150 nA for microseconds after PD. With a switch at its top only, it rested at 0 V and the ring started at 14 MHz. Switches at both ends now let R0 float in power-down with its operating charge, and the ring restarts within 10 ns near its offset frequency.
- An NMOS enable switch passing VBP (about 0.7 V) is barely on at slow_cold and 1.1 V, and lowered the offset frequency from 1.9 to 1.6 MHz at typical. The bias switches are PMOS gated by PD.
- ngspice's ``alterparam`` needs ``reset``, and ``reset`` drops earlier ``alter`` commands, so every supply change in a bench goes through ``alterparam``. Vectors do not survive a new plot, so results between runs are kept in ``set`` variables.

Whole loop
----------

- The first whole-loop run at typical locked at 3.823 MHz at code 64, against the 3.88 to 4.12 MHz of frequency_typical. C_S at code 64 was 426.6 fF. The fixed part of each C_S was reduced by about 4.4 %.
- A 30 us whole-loop run took 335 CPU seconds (11 s per simulated microsecond), 90 % of it in device evaluation (ngspice ``rusage``), and the reference network held 292 of the 461 MOS devices. Its static trim network was reduced, because the CPU budget of the plan (2.5 CPU minutes for a 60 us locked run) was exceeded fourfold.
- The d_cosim instance reads its compiled sequencer through ``$ROOT``, which sign-off resolves in its decks. Decks that the project's own scripts write substitute it themselves, and a run whose log reports mismatched co-simulator ports is an error.
- Icarus runs once in an ngspice process. A second analysis (an operating point before the transient, or a second transient after ``reset``) finds a co-simulator with no ports, and the sequencer is dead from then on. Every deck makes exactly one transient. The presets no longer read VP from an operating point, and the power-down bench makes both of its entries in one transient with ``stop`` and ``resume``.
- The first READY came after about 100 VCO cycles where 200 were meant. The input bridge had a band between in_low and in_high, which gives X on the slow edges of CLK, and Icarus counts both 0 to X and X to 1 as a posedge. The bridge now has a single threshold at mid-supply.
- With PD low in the operating point of a preset run, RST_N was already high at t = 0, so the sequencer never saw a reset and its count stayed unknown. The presets now hold PD high until 1 ns, as the power-up does.
- Transients with reltol = 1e-3 stopped with 'Timestep too small' about once in every 50 to 150 us, at a CLK edge. Gear integration made it more frequent, and a 10 ns print step (which is also the largest step) much more frequent. The stall stayed with the sequencer and its bridges removed, so it is analog. One stalled point passed once the 55 mOhm series resistor inside the kit's cap_cmim was left out, which points at its very stiff internal nodes. That was a diagnosis only, and the kit's model is used unchanged. The benches use trapezoidal integration with reltol = 1e-4 and 1 ns steps, and the project's commands retry a stalled run at two other print steps (0.7 and 1.4 ns).
- Every preset run at slow_cold started far from lock, and the first whole run found the loop still acquiring at 60 us there. The operating point failed at slow_cold, ngspice fell back to a transient operating point, and that ignores every .ic, so the presets were lost without a message. The loop then started from VCTRL = 0 with the VCO at its 1.5 MHz offset and took about 45 us to reach lock. The failing node is the output gate's virtual rail, which floats behind its header in power-down (with only that node held, the operating point converges). The presets now hold it at VSS until t = 0.
- The loop was slow and slew-limited. The OTA moved C_F at about 9 mV/us at slow_cold, and the crossover was about 1.3e5 rad/s at typical. IOTA was doubled to 0.38 uA (OTA gm 2.1 to 3.9 uS at typical), and the C_VN capacitor was halved to 5 pF, so that the second pole rises with the crossover. From the preset the locked bench of run E at typical is within 0.1 % of its final frequency from 15 us on, and its 5 us windows agree within 0.01 % from 30 us on. The larger charge-sharing term e lowered the mid-code frequency at typical from 4.017 to 3.956 MHz.
- A settled run still moved by up to 0.07 % between about 20 and 50 us after the release. The reset-delay node D of the bias kept charging towards VDDA long after RST_N had risen, and its quarter-unit charging current stopped only when D reached the rail (about 40 us at slow_cold). That step in the bias load moved VP and the OTA offset. A weak PMOS keeper, gated by the first inverter's output, now pulls D to the rail as soon as RST_N is released, so the step comes at the release, where the loop is still acquiring.
- Looser simulator settings were tried on 10 us and 70 us runs of the whole loop (reltol 1e-3, a largest step of 3, 10 or 30 ns, trtol 7 for the XSPICE run through ``set xtrtol``, xmu 0.3 and 0.4, gear, KLU). Every setting that was more than 20 % faster stopped with 'Timestep too small' at some corner before 70 us, with Newton failing down to a 1e-21 s step and no node named, so the benches keep trapezoidal integration with reltol = 1e-4 and 1 ns steps.
- The supply bench stepped VDDA from 1.1 to 1.3 V in 5 us, and the frequency first rose by about 1 %, then fell by up to 7 % and was still moving 40 us later at eight of the nine points. The cause is the ring: its swing follows VDDA, so at a fixed VCTRL the frequency falls as the supply rises. The VCO block bench needs 37 mV more VCTRL for 4 MHz at 1.3 V than at 1.1 V at typical (0.412 against 0.449 V), 11 mV at slow_cold and 31 mV at fast_hot, which is 6 to 8 % of frequency at its K_V/f of 1.8 to 2.3 per volt. The loop then has to integrate that error away, and its slow, lightly damped approach takes well over 40 us to come within 0.02 %. The row is the static change of the locked frequency, so the supply bench now makes two preset runs, one at each supply, side by side.

Sign-off time and presets
-------------------------

- A whole run of the first loop cost about 800 CPU minutes, and a 58 us locked run about 10. Most of a preset run was spent before the loop did anything. The presets held PD high until 1 ns, so the bias started from power-down in every run (7 us at typical, 16 us at slow_cold), and READY came 160 VCO cycles after that. The presets now keep PD low from the start, guide the bias core to its own operating point with a nodeset, and start the reset-delay node D at 0.4 VDDA, so RST_N resets the sequencer at t = 0 and rises about 1 us later. A bias alone started from its nodeset holds IREF within 0.1 % from 5 us on.
- VP follows the PTAT bias (0.216 V at slow_cold, 0.280 V at typical, 0.369 V at fast_hot), so one VN preset of 0.28 V was 30 % off at slow_cold. The project's commands take VN, VCTRL and the bias nodesets from a table per corner (read from whole-loop runs), scale VN with absolute temperature, move VCTRL by 0.6 mV per kelvin and by the VCO bench's VCTRL against supply, and carry the end state of one trim point into the next through the VCO's K_V/f.
- Even from an exact VCTRL the loop starts about 0.7 % off and rings back with a period near 20 us, because the OTA's response to the VN ripple settles at the same time. Two 4 us windows agree within 0.02 % from about 20 us on at typical and fast_hot, and later at slow_cold and at 1.1 V. This sets the length of every preset bench.
- ngspice holds trtol at 1 when XSPICE code models are present. With trtol 7 (set xtrtol=7) and reltol 1e-3 a 12 us run needed 47 % of the Newton iterations of the careful settings, but four of six preset runs stopped with 'Timestep too small' within 2 to 21 us, each time on the step after CLK jumped from 0 to about 0.4 V. The same deck passed that instant with the sequencer and its bridges taken out, with reltol 1e-4, or with trtol 1, so the stall needs the co-simulator and the large analog step together. The commands now run reltol 1e-3 with trtol 1 (69 % of the iterations) and fall back to reltol 1e-4, and the locked, supply and step benches became commands so that they get the same fallback.
- A step run at slow_cold failed with "waveform ends at 84.000 us, before the window end 84.000 us": the window end was a sum of settling times that came out a rounding step above the time that ngspice wrote last. The end check now allows a relative 1e-9.
- N_READY went from 160 to 120. In the slowest wake (slow_cold, trimmed to code 20, first loop) RST_N rose at 16 us, the OTA slewed VCTRL at 16 mV/us to 0.60 V, and the frequency was within 0.5 % from 47.5 us and within 0.25 % from 48.5 us on. About 92 cycles had passed by then.
- A preset run still started 1 to 1.5 % away from lock, whatever VCTRL it was given. Two things kick the loop at t = 0. The operating point holds VN and VCTRL, so the gain-boosted OTA sits saturated against its held output and recovers in the first microseconds. And the reset-delay node D, started at 0.4 VDDA to reset the sequencer, turns the bias start-up branch on again until D has charged, which moves IREF and VP. The ringing that follows has a period near 20 us and sets every preset bench's length.
- The loop now starts from stored states (ribflo/presets, written by ``make presets``). A settled run keeps every node over its last 9 us, and the last point's voltage of each subcircuit node (not the devices' internal nodes) is stored for its corner, temperature, supply and code, with a hash of the netlist's device lines. A run of the same condition gets ``.ic`` on all of them. Only RST_N starts low: the inverter that drives it lifts it within nanoseconds, the co-simulated sequencer and the output gate see a reset at t = 0, and D keeps its locked value, so the start-up branch stays off. On a fast_hot trim point the 2 us windows of such a run read 3.9942, 3.9937, 3.9933, 3.9928 and 3.9929 MHz, against 3.9957, 3.9989, 3.9947, 3.9929 and 3.9901 MHz from the same state with D at 0.4 VDDA, and the cycle-to-cycle scatter of the period fell from 0.23 to 0.04 ns. A run from the state of a neighbouring code, temperature or supply gets its VCTRL moved by K_V/f and by the slopes of the short preset, and 28 us. A table that was taken on another netlist is not used, and the short preset stands in, with its longer runs.
- The first sign-off run from stored states gave no CLK_OUT in the locked bench, with CLK settled at 3.9677 MHz. The sequencer never counted: its RST_N pulse was about 1 ns long with no CLK edge inside it, its state stayed unknown and READY stayed low. A stored state with the delay chain at reset (D at 0.4 VDDA) did no better: CLK_OUT rose once at 5.6 us and READY was still low at 37 us, which was not analysed further. The locked run, which needs READY for CLK_OUT and the power, therefore starts from the short preset, as in run G. In that run READY came at 31.7 us, and CLK_OUT then left out one pulse at about 34 us (a 504 ns gap between rising edges, every other period 252 ns), so its 33 to 37 us window read 3.703 MHz against 3.968 MHz on CLK. The 41 us run of the same deck left out the same pulse (at 33.95 us) and read 3.9677 MHz on both outputs from 37 us on. The locked run then ended at 41 us and checked CLK_OUT from 37 us on, until the cause was found (below). The other stored-state runs measure CLK alone, and READY stays low in them.
- ngspice time-step settings were compared on 6 and 10 us runs from the same state. With the co-simulator (trtol 1), a 2 ns step limit gives window frequencies within 0.005 % of a 1 ns limit for about 25 % less CPU time, and 3 ns stalled once. With trtol 3 or 7 (``set xtrtol``) and 4 to 6 ns, runs were up to 2.5 times cheaper but the CLK period scattered by 0.5 to 1.2 ns from cycle to cycle and the window frequencies by 0.1 %, and two runs stalled. The commands use trtol 1 and a 2 ns limit first, then 1 ns, then reltol 1e-4.
- ngspice spends about 90 % of a whole-loop run in device evaluation, about 10 us for each of the 370 PSP devices at each Newton iteration. The extracted blocks hold 244 of them, the reference network's static trim switches most. Merging parallel fingers would remove only 20 %, and copies made with m= would share one mismatch draw, so the netlist is simulated as extracted.
- A mismatch sample starts from the typical state of the nominal circuit, with the frequency taken from CLK, because CLK_OUT only repeats CLK after READY (the nominal run checks that). Sample 3 started at 3.971 MHz and fell towards 3.953 MHz in 2 us windows of 3.9664, 3.9636, 3.9617, 3.9594, 3.9570, 3.9553, 3.9540, 3.9533 and 3.9529 MHz, so its last two 4 us windows at 20 us were still 0.04 % apart. The loop's slow tail sets this, and neighbouring states get 28 us. In the first sign-off run from stored states the samples started much further off, because the VCO's own mismatch moves its frequency at the stored VCTRL: sample 1 read 4.180, 4.060, 3.980, 3.961, 3.964, 3.968 and 3.970 MHz in 4 us windows, sample 2 3.848, 3.917, 3.966, 3.980, 3.979, 3.977 and 3.976 MHz, and both needed the longer retry. Samples now run 44 us at once. The wake bench ends 3 us after READY, and the settled frequency that the error at READY refers to comes from a locked run of the same code from its stored state.
- The pulse that CLK_OUT left out at 33.95 us was traced with the output gate's inner nodes saved from 30 to 35 us. At the CLK edge of 34.204 us ngspice took one 0.29 ns step in which CLKN fell all the way, and the solution of that step had the output latch flipped (Q from 1.21 to 0.38 V, QB from 0 to 1.02 V). The latch then held the wrong state until CLK fell. At every other edge Q dipped only to 0.95 V, following the gate's local supply. The same deck with a 1 ns step limit passed that edge with Q at 0.95 V and left out no pulse from READY (31.43 us) to 35 us, so the missing pulse was a product of the 2 ns limit, not of the gate. The locked run, which checks CLK_OUT, now runs at 1 ns from the start and ends at 37 us, one window after READY.
- The CI run of commit d07fd47 failed in the wake bench at typical with "ngspice reported 'doAnalyses:'". The wake run pauses at READY with ``stop when`` and then resumes for 3 us. At the pause ngspice prints 'doAnalyses:' with the message of the last Newton failure that a shorter step had already passed ("Too many iterations without convergence"), followed by "tran simulation interrupted". The run itself was sound. The log check now passes a 'doAnalyses:' line only where the next line says that the transient was interrupted, and keeps every other one as an error.
- The same run took 652 CPU minutes, 240 of them in the locked bench, almost all in its 20 mismatch samples of 44 us. A sample is a circuit of its own, fixed by its seed, so its settled state can be stored like any other condition. ``make presets-samples`` runs the samples once from the nominal state, with 9 us more, and stores each end state under its seed (ribflo/presets/typical_seedN.csv). A sample with its own state runs as an exact start, and one without falls back to the nominal state and 44 us. In run K the 20 samples from their own states took 1.18 to 1.39 CPU minutes each (11 to 25 before) and read 3.9530 to 3.9768 MHz, a sigma of 0.187 % of the mean, against 3.9529 to 3.9769 MHz and 0.188 % from the 53 us runs that stored the states.
- Two exact starts at typical (codes 64 and 61, 9 us each) held lock from the first microsecond. Successive 2 us windows from 1 us on moved by at most 0.003 %, and the 3 to 5 us window lay within 0.002 % of the 5 to 9 us one. Exact starts now end at 5 us with 2 us windows, which takes 45 % off every supply, trim, model and wake reference run and off the settled part of the step run.
- Run F, the CI run of commit 62bcfc7 with these changes, took 382 CPU minutes and 3,856 s. The locked bench fell from 240 to 43.5 CPU minutes, supply from 46.3 to 25.4, trim from 57.7 to 26.7 and model from 51.3 to 28.6. The wake bench took 131 CPU minutes, 59 of them at slow_cold, where the trimmed code 25 had no stored state and its reference run needed 28 us and a 24 us retry. The states of the two wake codes of run F (25 at slow_cold and -20 C, 107 at fast_hot and 80 C) are stored since. Run L, the CI run of commit 1c7e243 with them, took 303 CPU minutes and 3,110 s, with 92 in the wake bench.

- Run L was still over the 240 CPU minutes that a two-core machine allows in CI. Three benches ran longer than their figures need, and were cut in run X (one bench at one corner each, on the circuit of run L):

  - The wake bench acquired twice at each corner, at the mid code and at the trimmed code. The part wakes with its trim pins set, so the bench now acquires only at the code that a stored-state run of the mid code chooses. Over the corners these codes reach from 25 to 107. At slow_cold the bench fell from 34.1 to 14.9 CPU minutes, with the same ready error (0.4103 %) and a ready time of 54.5 us (57.5 us before, which was the mid code's).
  - The start-up bench ran 34 us at every corner, while RST_N rises 1 to 15 us after the 10 us ramp. It now stops where RST_N crosses half the supply, read after the ramp. At typical that took it from 11.0 to 4.2 CPU minutes with the same start_us (6.9997 us). A 5 ns step limit stopped it with 'Timestep too small' during the ramp, so it keeps 1 ns.
  - The power-down bench spends 30 of its 38 us in power-down. With a 5 ns step limit it read 7.15832 nA against 7.15839 nA at typical and 80 C, with both entries within 2 ns of the same instants, in 2.8 instead of 6.6 CPU minutes.

- ``make presets`` now also runs the wake bench at each corner, because the codes it wakes at are not the trim bench's (25 at slow_cold and -20 C against 28 at 27 C). Before, those states came from separate locked runs outside the make target.

- Run U, the CI run of commit f000e46 with every mismatch sample and every code of the trim walk stored on the second array (run A), took 185.3 CPU minutes and 2,451 s on eight cores and ended SIGNOFF PASS in all three configurations. The model bench at fast_hot is now the largest single part (20.6 CPU minutes), because the model chooses code 109 there while the trim bench chooses 108, and code 109 has no stored state. The landed CI run of commit 9c0eed1 (7,024 s of CI's 7,200) still ran 13 samples from the nominal state and the trim walk at slow_cold from neighbouring states. The states of code 109 at fast_hot were then stored (make_presets model:fast_hot), and the crossed-OTA fault joined the sign-off; run I, the CI run of commit d571060, took 179.8 CPU minutes and 2,479 s, with the model bench at fast_hot at 11.2 CPU minutes.

- A CI run in a clone under a folder named with a capital letter failed in every whole-loop bench with "mismatched XSPICE/co-simulator input counts: 2/0". ngspice lowercases the path in the d_cosim model's sim_args, so Icarus looked for the compiled sequencer under the lowercased folder, did not find it, and the co-simulator had no ports. The log check caught it as an error. The run was stopped and repeated in a lowercase path (run T). Two other forms were tried on a two-line deck with the compiled sequencer under /tmp/CaseTest: the path as a plain quoted string (rejected, d_cosim wants an array) and ``altermod`` of sim_args in the control section (ngspice cannot evaluate a string array there, and the model opens the file when the circuit is read, before any control line). Since sign-off writes the absolute project path into the decks that it runs itself, no relative path serves every run folder. The project must therefore be checked out in a path without capital letters (README, Use), and ``tools/setup`` stops with that reason where the path has one.

Figures that can fail
---------------------

A review of the drawn core ran the macro with its OTA inputs crossed at the top level. supply_change, the trim, the drift and a mismatch sample all stayed inside their limits, and only frequency_typical, which starts from the short preset, caught the fault. Every figure of the whole loop now comes from a run that fails when the loop is broken. The bullets below replace what the notes above say about the stored states' hash, the 9 us snapshot span, the nominal fallback of the samples and the wake bench's 3 us after READY.

- The stored states were keyed to a hash of the cells' device lines alone, so a change to spice/ribflo.spice, benches/macro.inc, a .subckt or .param line, the corner libraries or the seed kept the old states, and the 10 pF filter held VCTRL through the 5 us run. The key now covers all the circuit text that a run simulates (ribflo/presets.py): the sign-off header, the cells, the macro, its fixture and the sequencer's RTL, with includes resolved, comments and blank lines left out and the order kept. A copy with the OTA inputs crossed therefore finds no state and starts from the short preset. A mismatch sample without its own state also starts from the short preset, because the nominal states belong to another seed.
- The first key also hashed the header's .temp and .param vdd lines. Sign-off writes a header for each temperature point of the supply bench, so the first ``make presets`` split each corner's states over three keys, and a merge keeps one key per table. Every run sets its temperature and supply in its condition include, and the table's columns hold them, so the key now leaves those two header lines out. The snapshots of that first pass were re-keyed by computing both keys from each run's own header and cells, with one new key for each old one, before they were merged.
- With the OTA inputs crossed on a copy that held the clean circuit's stored states (run F3, at typical, ``signoff sim`` of the supply, trim and step benches and of the locked bench with two mismatch samples), every run refused those states as taken on another circuit and started from the short preset. The supply bench failed on the lock check at -20 C and 1.1 V (mean VN 258.0 mV above VP), the trim bench at code 64 (305.8 mV) and the step bench (285.7 mV). The locked bench gave 1.912 MHz for the nominal run (304.9 mV), outside frequency_typical, and 1.811 MHz for mismatch sample 2 (345.8 mV). Sample 1 ran away upward instead (10.30 then 10.72 MHz at 52 us, not settled), and its longer run had twice stopped converging when it was stopped unfinished. The nominal case is the ota_inputs_crossed fault of every sign-off run.
- The settling test compared two adjacent windows, which bounds the rate of change and not the distance from the final value. A relaxation with a time constant far above the loop's passed it well off its end. A settled figure now carries a distance bound for the slowest time constant of the loop at its corner, TAU. A run that does not start at its own lock compares two 4 us windows 12 us apart, and the bound is their gap divided by exp(12 us / TAU) - 1. A run from its own stored state ends at 5 us, and its last 2 us window is compared with the frequency that was stored with the state: a state off lock relaxes away from it at the loop's rate, so the bound is the stored bound plus the difference divided by 1 - exp(-4 us / TAU). Every bound must stay within 0.03 %, and every window within 0.02 % of the one it is compared with.
- TAU comes from the step bench. In 125 us runs of the trim step at typical and slow_cold, the tail from 10 % to 1 % of the step had a time constant of 5.0 and 5.1 us, and from 2 % to 0.5 % of 6.3 and 10.4 us, which is near the window noise of about 0.004 %. The frequency after the step was flat within that noise from 40 us on. TAU is 10 us at typical and fast_hot and 12 us at slow_cold, and the step bench fails where its 10 to 1 % tail is slower than that.
- In the first CI run on the stored states, several exact starts read their last 2 us window 0.028 to 0.055 % away from the frequency stored with the state (slow_cold at 1.1 V and -20 C: 3.41063 against 3.41215 MHz), and the longer run that followed settled back to within 0.0002 % of the stored value. A state stored from a run that started at the short preset has READY high and CLK_OUT running, while an exact start resets the sequencer through RST_N and holds READY low. The check sent these runs to the long form, which cost CPU time but no accuracy: the command benches of that run took 190 CPU minutes. The states of slow_cold and the supply conditions of typical were then stored again from their own exact starts, run on to the near stop of 36 us with READY low throughout (``tools/make_presets supply:slow_cold trim:slow_cold supply:typical``, 18 states). Their settled frequencies moved by at most 0.0021 % against the old ones (slow_cold, 1.1 V, -20 C: 3.412153 to 3.412157 MHz), so the lock point is the same, and the disagreement was a start-up transient of a state taken with READY high. The supply bench at slow_cold then settled from every exact start, with bounds of 0.0011 to 0.0089 %, in 3.8 CPU minutes (one ``signoff sim`` of that bench and corner). The same CI run failed the step bench at typical: the trim step moved the frequency by -3.232 % where the fitted pin weights predicted -2.875 %. The fit misses code 72 less code 64 by 1.15 fF (13.18 fF measured in the refnet bench against 12.03 fF for TRIM3), so the trim table now also holds every code's measured C_S, which predicts -3.146 %.
- The frequency measurement counted every mid-swing crossing and divided by the span from the first to the last edge. A clock that stopped before the end, one missing pulse and a runt all gave plausible figures. An edge now needs a full swing (below 30 % and then above 70 % of it), each window needs an edge within 1.5 periods of both ends, and every period in it must lie within 25 % of the median.
- The step bench read overshoot only, which clips at zero, so a loop that ran away to the VCO's top scored 0 %. The frequency after the step must now move as the trim table predicts (C_S of code 64 over code 72), within 10 % of the step, and every whole-loop run must end locked: the mean of VN within 3 mV of VP over the last window, and VCTRL more than 50 mV from either rail. An exact start at typical and slow_cold sits 1.1 and 0.8 mV above VP in the mean, with the charge-sharing dips included. The locked bench alone reports a loop that is not at lock: it gives the steady frequency of its clock with the mean VN - VP and VCTRL beside it, and stores no state, so that frequency_typical and the mismatch sigma judge what the clock does. Every other whole-loop bench stops at the lock check. In the first CI run with the lock check, the crossed-OTA fault stopped the locked bench with an error (mean VN 304.89 mV above VP, CLK steady at 1.912 MHz), and sign-off did not count an error as the row going from pass to fail.
- The wake bench judged 8 cycles at READY and woke slow_cold at the code chosen at -20 C. It now runs the one-point trim at 27 C at the corner's process and supply and wakes at that code, at the corner's own temperature. The figure is the worst 2 us window over the 20 us after READY.
- The sequencer's bridges loaded CLK and RST_N with nothing. The routed sequencer (stock flow, 6_final.v) presents a clock-tree root buffer on CLK and a reset buffer on RST_N, and its ten sg13g2_dfrbpq_1 sit behind them on the sequencer's supply. Their input pins (3.70 and 2.26 fF in the typical Liberty) and 5 fF of route each are wire estimates in spice/ribflo.spice.
- The lock model's charge-sharing factor k could absorb any capacitance error. It must now lie within 0.8 to 1.05, and the model prints its frequency without k beside the one with it.
- Every bench of the whole loop is a plain deck (benches/locked.sp, step.sp and wake.sp), and so is every testbench of the lock model and the phase margin (benches/model, benches/margin). The commands write two includes beside the copied deck: circuit.inc (the sign-off header, the cells and the macro) and condition.inc (.temp, .param, .csparam, .ic and .options lines of one condition). A deck reads its control values as ``$&name`` from .csparam lines. The OTA testbenches all load the OTA with the running VCO and the VCTRL wire estimate. With the VCO held in power-down its input device had 12 uV across it and the OTA's DC gain read 88.1 dB at typical, against 92.5 dB with the VCO running.

Loop speed
----------

- The loop is overdamped and slow at slow_cold (K_V/f of 1.2 per volt near lock, VP of 0.216 V) and lightly damped at fast_hot. Doubling IOTA (MNOTA 6 to 12 units) was tried first. At fast_hot a trim step then overshot by about 17 %, and the locked frequency rose by about 4 % at every corner (3.956 to 4.114 MHz at typical) with VN equal to VP within 0.1 mV. The lock therefore depends on how the OTA answers the VN ripple, not only on its DC offset. The change was taken back.

OTA output headroom
-------------------

At fast_hot the loop locks the trimmed part at VCTRL = 0.29 V, and the OTA gain there was 37.4 dB against the 66 dB of ota_gain. The cascode gate came from a 0.15/10 um diode in strong inversion, which put the folding node FB near 0.37 V, so the NMOS cascode needed about 0.53 V on OUT. Lowering VCN alone gave 45.7 dB, because the 3/60 um sink stack is strongly inverted at its current and needs about 0.3 V.

Sinks with a lower saturation voltage were not enough on their own.

- At 80 C an NMOS reaches a gm/gds of only 35 to 45 at VDS = 0.15 V, even with L = 10 um.
- A weak-inversion sink stack gives 5 to 15 MOhm at 0.35 uA and VDS = 0.15 to 0.2 V.
- A plain cascode therefore reaches about 57 dB at OUT = 0.29 V, however the 0.29 V is shared between sink and cascode.

We now regulate both cascodes (gain boosting) and use sinks in weak inversion.

- Each side has a PMOS pair on a 3-unit tail. MRD (1/4 um) has its gate at VSS and MRB (5/2 um) has its gate on the folding node, and MRB drives the cascode gate against an NMOS sink of half the tail current. The W/L ratio of 10 holds FA and FB at 0.138 V (typical), 0.126 V (slow_cold) and 0.148 V (fast_hot), and the PMOS thresholds cancel.
- Each sink is a stack of six 28/5 um units (840 um2 per side, two fingers each), interleaved as before. The replica MBN and the VCP mirror MNCP (5/5 um) keep the sink density.
- The VCN branch (MPC, MNCN, MNCD) is gone, and its six bias units feed the two booster tails.
- MNCP gets a series switch gated by PDB, because the wider device leaked 1.5 nA into VCP in power-down at typical.

Gain against OUT, extracted layout, ota_gain testbench at the corner supply (schematic before the change in brackets):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.25 V
     - 0.30 V
     - 0.45 V
     - 0.60 V
     - 0.65 V
   * - typical
     - 88.5 dB (43.8)
     - 90.9 dB (48.8)
     - 87.9 dB (76.6)
     - 82.7 dB (75.6)
     - 80.6 dB (74.9)
   * - slow_cold
     - 95.8 dB (48.0)
     - 95.3 dB (55.2)
     - 93.4 dB (79.3)
     - 90.1 dB (79.5)
     - 88.5 dB (79.5)
   * - fast_hot
     - 72.9 dB (29.3)
     - 80.5 dB (39.5)
     - 77.1 dB (56.1)
     - 70.9 dB (65.9)
     - 68.6 dB (64.6)

At the locked points sign-off reads 88.6 dB (typical), 90.1 dB (slow_cold) and 79.9 dB (fast_hot). Above 0.55 V at fast_hot the gain is set by the gate tunnelling of the VCO input in the testbench (2 um2 of NMOS gate). Without that load it is 86.6 dB at 0.65 V.

Systematic input offset stays within 0.07 mV for OUT from 0.25 to 0.65 V and supplies from 1.1 to 1.3 V at every corner (up to 1.0 mV at 0.25 V before). The supply current is 1.55 uA at typical (1.59 uA before).

Matching is estimated from the kit's Pelgrom figures (3.9 mV um for NMOS, 2.2 mV um for PMOS), with the input-referred sensitivity taken from a 1 mV threshold step in simulation. One millivolt of offset moves f by 0.33 %.

.. list-table::
   :header-rows: 1

   * - Devices
     - sigma of the VT difference
     - Input mV per mV
     - Frequency sigma
   * - input pair, 400 um2 per side
     - 0.156 mV
     - 1
     - 0.05 %
   * - sinks before, 180 um2 per side
     - 0.41 mV
     - 0.66
     - 0.09 %
   * - sinks now, 840 um2 per side
     - 0.19 mV
     - 1.55
     - 0.10 %
   * - PMOS load, 20 um2 per side
     - 0.70 mV
     - 0.36
     - 0.08 %
   * - boosters, MRB and MRD
     - 1.8 mV
     - 0.024
     - 0.01 %

The sinks now work in weak inversion, so their gm is 1.55 times that of the input pair, and the larger gate area keeps their share near the 0.10 % budget line.

Two costs remain. The wider sinks leak more in power-down, so the OTA draws 11 nA at fast_hot (3.8 nA before) and 0.66 nA at typical (0.18 nA before). Because the tiers are now taller than the filter capacitor, the drawn area grew from about 9,100 to 13,660 um2.

Reference network layout
------------------------

- The two C_S arrays and their trim bits are drawn as one array of the trim unit (cap_cmim 1.14 by 1.23 um), so the fixed part of each C_S became 46 units. The drawn wiring on S1, S2 and the bit nodes came out near 180 fF on each side, about 45 % of C_S, where the schematic had a 5 fF estimate. The schematic alone now gives 227 fF at code 64, against 406.9 fF extracted (408.4 fF in the first schematic), so every whole-loop bench simulates the extracted network.
- The bits do not pick up wiring in proportion to their units. The ground and S1 coupling on each bit node does not scale with its unit count, and coupling between the plates of bits 1, 2 and 3 makes C(31) - C(0) about 6 fF less than the sum of the single-bit weights. The largest step between neighbouring codes is 2.49 % at typical (31 to 32), 2.53 % at slow_cold and 2.55 % at fast_hot, against the 1.0 % of refnet_trim_step, and the fitted TRIM1 weight (1.83 fF) is below TRIM0 (2.13 fF). Short channels shared between array and switch rows, wider gaps where the side or the bit changes, Metal5 VSS fences beside every column and longer CB0 and CB1 brought the largest step from 9.9 to 2.49 %. Meeting 1 % needs an array in which every bit node carries the same wiring for each of its units.
- The second layout meets refnet_trim_step. Its extraction showed two causes of the large steps. Coupling between two bit nodes counts only while exactly one of the two bits is on, so it bends the code curve (2.2 fF between bits 4 and 5 in the S1 channel, 1.4 to 1.6 fF between bits 2 and 3, 0.4 to 1.0 fF from bit 1 to bits 2 to 5). Each bit's own weight, C_MIM + C(B,S) - C(B,VSS), also carried a loss of about 2 fF on bits 1 and 2 whatever their size, while bit 5 came out 2 fF long.
- We drew Metal3 shield lines between the tracks of different bits in the two channels that the array shares with the switch rows, at a track pitch of 1.6 um instead of 1.0 um. The lines are tied to the channel's own S net. Tied to VSS, they took 2 to 4 fF off the long bit 4 and bit 5 tracks. The side exits of bits 1 and 2 now run up the middle of the wide gap beside their column, because beside the fence they coupled 0.04 fF/um into the bit 3 plate. The largest coupling left is 0.6 to 0.8 fF between the ends of the bit 2 and bit 3 plates, and all others are 0.3 fF or less.
- Bit 2 has four units and bit 5 has 23, with the spare row of bit 5 drawn as a shorted dummy. CB0 is 3.36 um and CB1 2.96 um long, and the edge columns hold three fixed units, so each fixed part has 42 units and C_S at code 64 stays near 406 fF. Bits 3 to 5 are whole units, so their own weights stay 0.65 to 1.0 fF away from binary.
- Own weights at typical, as the mean of the single-bit weight and the complement weight, against 1/64 of bit 6 for each binary step:

  .. list-table::
     :header-rows: 1

     * - Bit
       - 0
       - 1
       - 2
       - 3
       - 4
       - 5
       - 6
     * - Own weight (fF)
       - 1.66
       - 3.16
       - 6.20
       - 11.58
       - 25.70
       - 50.05
       - 98.80
     * - Binary (fF)
       - 1.54
       - 3.09
       - 6.17
       - 12.35
       - 24.70
       - 49.40
       - 98.80

- C_S is 307.1, 405.7 and 506.0 fF at codes 0, 64 and 127 at typical. The largest step is 0.64 % at typical (codes 15 to 16), 0.65 % at slow_cold (33 to 34) and 0.73 % at fast_hot (15 to 16), from signoff sim of the refnet bench at the three corners, against 1.0 %. The whole sign-off run of the block passed, with DRC, LVS and the planted layout slip, whose patch was redrawn for the four bit 2 units. The trim table, the presets and the whole-loop benches still come from the first layout and must be made again.
- With the second array the trim bench at slow_cold in run T measured code 25 first (from the trim table) and then code 26 at 4.0279 MHz, 0.698 % from 4 MHz, and kept it, because it measured only one neighbour of the first choice. The table is fitted at typical, and at slow_cold its first choice was at least two codes off. The trim now measures one code after another towards 4 MHz until the frequency crosses it (at most four), and keeps the nearest (tests/test_trim.py). In run A (the trim bench at slow_cold under make presets) it walked from code 25 through 26 and 27 to 28, at 3.9909 MHz, 0.227 % from 4 MHz, with a drift of 0.249 %.
- Magic's 1.14 um cap_cmim has no Vmim cut, 0.15 um devices with topc 0 break M1.b and V1.b, a via square that rounds to 0.195 um loses its cut, TopVia1 does not stack on Via4, and the ntap and ptap types extract as pnpMPA. The layout script and layout/gds_layers.py work around each.

Range crossings
---------------

- Run B (make crossings) ran every block bench once at the four crossings of the ranges on the present circuit, with the OTA and the reference network extracted. No block misses a row or budget: OTA gain 76.4 dB at its lowest (ff_rc_wcs), bias start 14.2 us at ss_cold_hv, trim code for 4 MHz 25 to 108, largest trim step 0.68 % up and, from the superposed single-bit table, 0.89 % down at 63 to 64. The figures are in the note Crossings of the ranges.
- The first pass of run B gave the schematic reference network to the block benches and to the schematic locked deck, as the crossings tool did before the blocks were drawn. The schematic holds the drawn array's units but not its wiring, so it gives C_S = 238 fF at code 64 instead of 427 fF, and the locked deck at ss_cold_hv ran up to 6.17 MHz. The crossings tool now extracts the drawn blocks with signoff extract and gives them to the block benches. The whole loop at ss, -20 C, 1.3 V and at ff, 80 C, 1.1 V is the supply bench's, which runs extracted in every sign-off.
- The OTA draws 10.5 to 11.0 nA in power-down at ff and 80 C, more than half of the 18.9 to 21.1 nA that the block benches add up to at those crossings, and three times the 3.5 nA of the OTA before its gain boosters; which devices carry it was not traced. The limit is 50 nA.
- Switch leakage was measured on the circuit before the drawn blocks: it explained 0.014 % of the 0.230 % fall of frequency from 27 to 80 C at fast_hot, because the VP dummies cancel 90 % of the VN leakage. The switches and dummies kept their sizes, but the run was not repeated.


Sequencer
---------

The sequencer is timed with a 20 ns clock. The VCO stays below 8 MHz at the top of its range, and an earlier ring started near 14 MHz, so the period covers any VCO frequency with a wide margin. rst_n is a false path, because its release reaches the count only through the two-stage synchroniser.

- A 0.5 ns clock uncertainty, which also applies to hold, made the flow insert 22 delay cells for hold at the fast corner, and the leakage rose from 17.3 to 38.4 nW. The constraints now carry no uncertainty, since the setup slack is over 15 ns and the 5 % derate covers on-chip variation. The worst hold slack without the delay cells is 0.123 ns at the fast corner.
- The testbench first printed its mismatches as lines starting with "error:". Sign-off reads such a line as a failed run, so the planted early-ready fault gave no figure instead of a failure count. The lines now start with "mismatch".
- A release of rst_n on a rising clock edge may or may not be taken by the synchroniser. After such a release the reference model accepts READY one cycle early, and only there.


Lock model
----------

The model command (``python3 -m ribflo.model``) evaluates the lock equation of the architecture note from block testbenches at the corner of the run, at -20, 27 and 80 C. Every testbench includes the sign-off header and netlist, so the drawn OTA and reference network are simulated extracted. Each parameter comes from its own short deck in benches/model:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Testbench
   * - R, V_P = I_P R, I_N against VN
     - reference network and bias, VP and VN forced together in a DC sweep; VP's natural level is where its meter reads zero, and 1/R is the slope there less the mirror's output conductance
   * - C_S at a code, t_gap
     - bias, phase generator clocked at 4 MHz through kit inverters and the reference network with VN and VP held at V_P; C_S is the clocked current into VN taken against the current into VP
   * - C_VN
     - AC current into VN at 100 kHz with PH1 high and the OTA on VN and VP, less C_S at the same code; this sum is the denominator of e, and with both phases low the floating plates of C_S leave no DC operating point
   * - k of e
     - bias, phase generator at 4 MHz, reference network and OTA, with VN free to dip and held only in the mean (charge-sharing testbench, below)
   * - V_OS
     - OTA DC transfer with OUT loaded by the VCO input, taken where OUT crosses the VCTRL of 4 MHz
   * - VCTRL of a frequency
     - VCO at three VCTRL levels with its phase and output loads
   * - noise
     - .noise of the OTA referred to its input, and of v(VN, VP) of the reference network with a resistor of 1/(2 f C_S) in place of the switched pair

The frequency is solved with e taken at T_half = 1/(2f). The trim is chosen as a tester would: the model at 27 C gives a first code from the pin weights, the codes around it are measured directly, and the one nearest 4 MHz is kept, so the drift is taken at that code.

We found two effects that a quick bench gets wrong:

- Starting the phase clock kicks the mirror gate (IIN), which then settles with a time constant of about 2 us and moves I_N by up to 0.2 %. Taking the current into VN against the current into VP removes it, and the bench then reads the same C_S in a 0.5 us slot as after 4 us.
- The pin weights do not add up. At typical the weights predict C_S(61) above C_S(64), while the directly measured C_S(61) is 1.2 % below it. The trim therefore rests on directly measured codes, and the first choice from the weights can be three codes away.

ngspice has no periodic noise analysis, so the jitter figure is an estimate from .noise. Below the loop bandwidth f follows the comparator input, so y = v/V_P, where v is the OTA input noise and the noise of v(VN, VP) added in power. The figure is the Allan deviation of y over 1 ms, in ppm. The switched pair is replaced in that testbench by a plain resistor, whose thermal noise equals the kT/C noise of two packets a period. The kit's rppd and rhigh give 4kTR in .noise (checked on a lone resistor at 27 C to 0.05 %), and no density was negative or not a number.

Figures of run M, which ran the block testbenches and the model on the header and extracted netlist of run V, without the whole-loop part of the command (code 64 is the mid code):

.. list-table::
   :header-rows: 1

   * - Figure at 27 C
     - typical
     - slow_cold
     - fast_hot
   * - R
     - 299.61 kOhm
     - 332.66 kOhm
     - 266.58 kOhm
   * - V_P
     - 0.2801 V
     - 0.2555 V
     - 0.3014 V
   * - I_N/I_P
     - 1.000041
     - 1.000005
     - 1.000224
   * - V_OS
     - -1.2 uV
     - 1.7 uV
     - -1.0 uV
   * - C_S at the mid code
     - 407.6 fF
     - 428.2 fF
     - 387.0 fF
   * - C_VN
     - 5.91 pF
     - 6.36 pF
     - 5.46 pF
   * - t_gap
     - 1.45 ns
     - 2.10 ns
     - 1.11 ns
   * - f at the mid code, model
     - 3.9656 MHz
     - 3.4030 MHz
     - 4.6905 MHz
   * - f at the mid code, extracted layout
     - 3.9677 MHz (run G)
     - 3.4108 MHz (run V)
     - 4.6882 MHz (run V)
   * - code chosen by the model (by the trim bench)
     - 61 (61)
     - 28 (27)
     - 108 (108)
   * - drift after the trim, model
     - 0.161 %
     - 0.201 %
     - 0.275 %
   * - jitter over 1 ms, estimate from .noise
     - 35 ppm
     - 42 ppm
     - 29 ppm

At the trimmed code the model reads 4.0101, 4.0143 and 4.0078 MHz at -20, 27 and 80 C (typical, code 61) against 4.0103, 4.0160 and 4.0116 MHz from the trim bench (run V), and 3.9963, 3.9953 and 3.9844 MHz (fast_hot, code 108) against 3.9927, 3.9933 and 3.9844 MHz. The worst difference is 0.093 % (typical, 80 C). At slow_cold the model reads low: 0.23 % at the mid code, and 0.18 % at code 28 and 27 C, where one whole-loop run from the model's preset (run M) gave 4.0081 MHz against the model's 4.0009 MHz. Neither -20 nor 80 C has been run there. The charge sharing of e is taken as instant, while at ss and 1.1 V the switch time constant is several nanoseconds, which would lower e there. That has not been measured.

The finite switch time was then measured. The switched-capacitance testbench was run with a 0.05 ns step limit, and the current into the held VN was read at each phase edge. Its first moment after the phase crossed VDDA/2 was 2.36 ns at slow_cold and 80 C, -0.21 ns at slow_cold and -20 C, 1.97 ns at typical and 80 C and -0.90 ns at typical and -20 C, and the decay of its tail gave R_on C_S of 3.65, 2.53, 2.53 and 1.79 ns. To first order the switch lowers e by C_S (t_mean + R_on C_S) / ((C_VN + C_S) T_half), which would raise the model by 0.25, 0.10, 0.22 and 0.04 % at those four points. The model's error does not follow that pattern (at slow_cold it reads low by 0.15 to 0.21 % at every temperature, and at typical by 0.005 % at -20 C and 0.095 % at 80 C), so the term was not added. The current pulses were read with a 0.05 ns step because their first moment moved by 0.5 ns between the bench's own 1 ns step and a 0.2 ns step.

The error came from the charge sharing after all, and the third attempt measures it with VN free. The charge-sharing testbench clocks the phase generator at 4 MHz through kit inverters, like the switched-capacitance testbench, with the trim pins at the code, the OTA on VN and VP and its output held at the locked VCTRL. VN is not held by a source but starts at V_P and is held there only in the mean, through 200 kOhm, so it dips and recovers as it does in the loop. After 10 us its mean (VN_mean) and the mean of VP are read over eight clock periods. The switched capacitors then take I = I_N + (V_P - VN_mean)/200 kOhm, where I_N is the mirror's output at VN_mean scaled by VP_mean/V_P, and e follows from I = 2 f C_S VN_mean/(1 - e) with C_S from the switched-capacitance testbench at the same code and temperature. The model keeps the equation and multiplies the instant-sharing e by k, the measured e over the computed one at 4 MHz. k is taken at the mid code at 27 C for the trim choice, and at the chosen code at each temperature for the comparison.

In run N (the model command at slow_cold on the circuit and stored states of run L) k was 0.948, 0.931 and 0.904 at -20, 27 and 80 C, so the switches lose 5 to 10 % of the instant sharing, and more when hot. The model moved up by about 0.2 %, chose code 29, and read 3.9879, 3.9979 and 3.9981 MHz against 3.9875, 3.9976 and 3.9980 MHz from the whole-loop runs, a worst error of 0.011 % (0.241 % before). The same testbench, run alone in run N at typical (27 C, code 61) and at fast_hot (-20 C, code 108), gave k of 0.979 and 1.012, which moves the model from -0.037 to +0.029 % and from +0.102 to +0.053 % against the transistors there.

The model's supply sweep (``make model-sweep``, run Y) takes the block testbenches at 27 C at 1.1 and 1.3 V and reads the model at code 64. It gives a change of 0.0149, 0.0175 and 0.0067 % at typical, slow_cold and fast_hot, against 0.149, 0.190 and 0.110 % from the whole-loop supply bench, so the model holds only a tenth of the supply dependence. The largest term in it is the shorter phase gap at 1.3 V (about 1.7 against 1.25 ns at typical), which raises e and lowers f by 0.02 to 0.03 %. V_P rises by about 11 % but enters only through V_OS/V_P. The rest of the bench figure is not in the block testbenches or in the equation. Switch charge injection onto VN, which the switched-capacitance testbench does not see because it holds VN with a source, has not been tested. The same command gives the model's slope against OTA offset (-0.357, -0.392 and -0.332 %/mV, which is -1/V_P at each corner) and against R (-1.003 %/%).

With the charge-sharing factor k measured at each supply, the sweep follows the supply bench (run Z, second drawn array, code 64, 27 C): 0.133, 0.189 and 0.094 % at typical, slow_cold and fast_hot against 0.136, 0.195 and 0.113 % from the supply bench of run U. At typical the model runs 3.9759 MHz at 1.1 V and 3.9706 MHz at 1.3 V, while V_P rises from 0.265 to 0.295 V and t_gap falls from 1.72 to 1.25 ns. Between run Y and run Z the model gained k, taken at each supply by the charge-sharing testbench, and the reference network was redrawn; the missing supply dependence therefore most likely lies in how much of the instant sharing the switches reach, but the sweep does not print k, so its value at each supply has not been read and the two changes were not separated. The slopes against OTA offset and R are unchanged (-0.357 %/mV and -1.003 %/% at typical).

The model's drift in run U is 0.139, 0.246 and 0.223 % at typical, slow_cold and fast_hot, against 0.140, 0.252 and 0.218 % from the trim bench.

The model's drift is 0.02 to 0.05 percentage points above the trim bench's at typical and fast_hot (0.161 % against 0.141 %, 0.275 % against 0.223 %). The block testbenches of one corner take 3.8 to 4.9 CPU minutes (run M).

The planted model fault rhigh_short enters the rhigh segment as 7.52 um instead of 75.2 um. The patch must change the layout script as well as the schematic, because the whole-loop benches simulate the extracted reference network and a schematic change alone never reaches them. With it (run M, before C_VN was taken with PH1 high) the extracted R at typical falls from 299.61 to 280.90 kOhm and rises by 1.5 % from -20 to 80 C, the model's mid-code frequency is 4.2292 MHz against 4.2324 MHz from the locked bench, so frequency_typical fails, and the model's drift after the trim grows from 0.194 to 0.942 %.


Loop phase margin
-----------------

The phase-margin command (``python3 -m ribflo.margin``) builds the loop gain from block testbenches at the corner of its run and evaluates it at the trimmed lock, f = 4 MHz. It reads the sign-off settings from the environment, as the model command does. Its OTA testbench is benches/margin/ota_ac.sp, and the others are the lock model's. ``make phase-margin`` extracts the OTA and the reference network, writes a header and a netlist for each corner under build/margin and runs the command at slow_cold, typical and fast_hot.

VN drives the OTA's INP pin in the macro, so the OTA integrates VN - VP into VCTRL, and a rise of f lowers VN. The command reads the pin order from the macro netlist and fails where the feedback would be positive. Around the loop

    L(s) = A(s) K_V 2 C_S V_N / (s C_VN + 2 C_S f) exp(-s T / 2),   T = 1/f

where A(s) is the OTA's open-loop gain into C_F and the VCO input. The last factor stands for the switched pair, which samples VN about half a period late. At lock the pair draws I_N at V_N = V_P, so 2 C_S f is taken as I_N / V_P. That holds at every code and folds the charge-sharing term e into C_S. The phase margin is 180 degrees plus the phase of L where |L| falls through 1, which must happen exactly once in the sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
   * - V_P, I_N
     - the lock model's reference network sweep
   * - K_V
     - the lock model's VCO bench for the VCTRL of 4 MHz, then a second VCO run at that level and 30 mV either side for the slope
   * - C_VN
     - the lock model's AC current into VN at the mid code, less C_S of the mid code from a switched-capacitor run of that code alone
   * - A(s)
     - OTA AC analysis from 1 mHz to 100 MHz at 20 points a decade, with INP driven, INN at V_P through R, OUT loaded by the VCO input and held at the VCTRL of 4 MHz by a choke to INN

Figures of run P (``make phase-margin``, extracted OTA and reference network). Run P loaded the OTA with the VCO held in power-down. With the running VCO that every OTA testbench now uses, the same command at typical gave an OTA gain of 92.45 dB, a crossover of 33.57 kHz and a phase margin of 64.99 degrees (run N2). slow_cold and fast_hot were not run again with that load.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - typical
     - fast_hot
   * - OTA gain at 1 mHz
     - 89.77 dB
     - 88.12 dB
     - 80.28 dB
   * - K_V at 4 MHz
     - 7.583 MHz/V
     - 8.394 MHz/V
     - 7.812 MHz/V
   * - C_VN
     - 6.356 pF
     - 5.908 pF
     - 5.471 pF
   * - VN pole, 2 C_S f / (2 pi C_VN)
     - 75.1 kHz
     - 89.9 kHz
     - 108.9 kHz
   * - crossover
     - 18.44 kHz
     - 33.52 kHz
     - 53.22 kHz
   * - phase of the delay at the crossover
     - -0.83 deg
     - -1.51 deg
     - -2.40 deg
   * - phase margin
     - 73.6 deg
     - 65.0 deg
     - 57.1 deg
   * - CPU minutes
     - 2.13
     - 2.08
     - 2.22

We read these points from them:

- The crossover lies above the architecture note's 1.26e5 rad/s (20 kHz) at typical and fast_hot. Since IOTA was doubled (Whole loop above) the OTA's gm/C_F is 3.8e5 per second at typical, where the note assumed 2e5, and C_VN is 5.5 to 6.4 pF where it assumed 10 pF. The VN pole therefore sits at 75 to 109 kHz. fast_hot keeps the least margin, 57.1 degrees against the note's floor of 55.
- At the crossover the OTA lags by 91.7, 93.0 and 94.4 degrees, so its second poles take 2 to 4 degrees there, and the delay takes another 1 to 2.4.
- A second-order loop with 65 and 74 degrees of margin would overshoot by about 5 % and 0.2 %. The trim-step bench reads 5.67 % at typical and 1.08 % at slow_cold. A trim step enters at VN and not at the reference, so its overshoot need not follow the reference-step figure closely.
- Charge sharing is a discrete process. Taken half-period by half-period, with C_S from the lock equation, it puts the VN pole at 2 f ln(1 + C_S / C_VN), which is 71.0, 84.1 and 100.5 kHz. The margins then fall by 0.7, 1.1 and 1.4 degrees.
