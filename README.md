# RIBFLO

RIBFLO is a 4 MHz wake-up timer macro for IHP SG13G2 sensor nodes, built from sg13_lv devices for 1.1 to 1.3 V and -20 to 80 C. A frequency-locked loop tunes a current-starved ring VCO until two switched capacitors, clocked by the VCO in antiphase, draw the same current at the same voltage as a temperature-compensated rppd and rhigh resistor. The loop then holds

    f = (I_N / I_P) (1 - e) / (2 C_S R (1 + V_OS / V_P)),   e = k C_S (1 - t_gap / T_half)^2 / (2 (C_VN + C_S))

where k (0.90 to 1.01) is the share of the instant charge sharing that the switches reach, with V_P = I_P R of about 0.3 V, so one millivolt of OTA offset moves f by 0.33 %. The resistive frequency-locked principle follows "Design of an oscillator in 65 nm CMOS technology for Internet of Things applications" (Politecnico di Torino, 2020), section 4.1.6. A 7-bit static trim of both capacitors takes out the process spread at one temperature.

```
            PD ---+-------------+---------------+---------------+--------------+
                  |             |               |               |              |
VDDA -> [ribflo_bias] -IREF-> [ribflo_refnet] -VP,VN-> [ribflo_ota] -VCTRL-> [ribflo_vco] -CLK-+
               |  |             ^  ^ TRIM0..6                ^ IOTA                           |
               |  +-IOTA--------|--|-------------------------+                                |
               |                |  +-PH1,PH1B,PH2,PH2B- [ribflo_phases] <---------------------+
               | RST_N          |                                                             |
               +-----> [ribflo_seq, SystemVerilog] <- CLK      READY -> [ribflo_outbuf] <- CLK, RST_N
                                                                             +-> CLK_OUT (50 fF)
```

## Results

The OTA and the reference network are drawn (Magic Tcl scripts under layout/) and pass DRC and LVS. Every whole-loop bench simulates both extracted (capacitance only), with the other four blocks as schematics, and starts from stored lock states (ribflo/presets). Rows that are not met stand in signoff/pending with their reason.

The figures below come from run I, the whole `.ci/run` of commit d571060 in a clean clone with an empty HOME, on the second drawn reference network. It ended green in 2,479 s on eight cores, with 179.8 CPU minutes: ribflo_ota, ribflo_refnet and ribflo each SIGNOFF PASS, with all four planted faults of the ribflo configuration caught. Run U, the same on commit f000e46 before the crossed-OTA fault and the stored states of fast_hot code 109, gave the same figures except model_agreement at fast_hot (0.052 %). The one item in signoff/pending is the project's own, a test that fails as listed.

| Run | What was run | Circuit |
|---|---|---|
| I | `.ci/run` on commit d571060, clean clone, empty HOME: build, pytest (230 passed, 1 xfailed), every configuration in signoff/, with the crossed-OTA fault. Run J's last minutes shared the cores with it | extracted OTA and second drawn reference network |
| U | `.ci/run` on commit f000e46, clean clone, empty HOME: build, pytest (230 passed, 1 xfailed), every configuration in signoff/. During its first 30 minutes two block benches of run B shared the eight cores with it | extracted OTA and second drawn reference network |
| A | `make presets-samples` (all 20 samples) and `tools/make_presets` for the trim and supply benches at slow_cold and the trim bench at typical and fast_hot, which store the lock states and print the benches' figures | extracted OTA and second drawn reference network |
| B | `make crossings`: every block bench at the four crossings of the ranges (doc/crossings.rst) | OTA and reference network extracted in their block benches, other blocks schematic |
| Z | `make model-sweep` at the three corners: the lock model against supply, OTA offset and R at 27 C | extracted OTA and second drawn reference network |
| O | the fault check of ota_inputs_crossed alone (`signoff run --only faults` on a configuration with that fault only): the locked bench at typical on the patched copy finished; the clean run that the check then starts was stopped, since the whole run makes it | extracted OTA and second drawn reference network |
| J | the locked bench at typical with every block as its schematic (`signoff sim ... locked --schematic`), after this page's results table | schematics |
| T | `.ci/run` on commit ffae533; stopped unfinished; its trim bench at slow_cold kept code 26 at 0.698 % (design notes, Reference network layout) | extracted OTA and second drawn reference network |
| R | `signoff sim` of the refnet bench at the three corners, and `signoff run` of ribflo_refnet, on the second drawn array | extracted reference network |
| N | the model command at slow_cold, and the charge-sharing testbench alone at typical and fast_hot, on the circuit and stored states of run L | extracted OTA and first drawn reference network |
| X | one bench at one corner: wake at slow_cold, start-up and power-down at typical, before and after the cuts, on the circuit of run L | extracted OTA and first drawn reference network |
| L | `.ci/run` on commit 1c7e243, clean clone, empty HOME (303 CPU minutes, 3,110 s) | extracted OTA and first drawn reference network |
| F | the same on commit 62bcfc7 | extracted OTA and reference network |
| K | `signoff sim` while designing (commits 50911f2 to 62bcfc7), among them the locked bench at typical on a copy with tests/faults/ota_inputs_crossed.patch applied | extracted OTA and reference network |
| D | diagnostic decks: the locked deck at typical with the output gate's inner nodes saved, and the switched-capacitance testbench with a 0.05 ns step | extracted OTA and reference network |
| P | `make phase-margin`, the block testbenches of the loop's phase margin at the three corners (design notes, Loop phase margin) | extracted OTA and reference network |
| Y | `make model-sweep` before the measured charge-sharing factor | extracted OTA and first drawn reference network |
| H, C, G, V, S, E, M, Q | earlier runs named in the design notes: H, C and G on the drawn blocks before the stored sample states, V on the bench code of commit deb071a, S and E on the first circuit (schematic), M the first model runs, Q the sequencer bench and flow | as named |

| Row (limit) | Figure, run I | Corner | Status |
|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 3.9716 MHz, CLK_OUT checked against CLK over the last window, after READY | typical | met |
| active_power (at most 14 uW) | 7.362 uW, CLK_OUT running into 50 fF | typical | met |
| supply_change (at most 0.4 %) | 0.131, 0.136, 0.171 % (typical at -20, 27, 80 C); 0.167, 0.195, 0.236 % (slow_cold); 0.102, 0.113, 0.138 % (fast_hot) | every point | met |
| mismatch_sigma (at most 0.8 %) | 0.234 % of the mean over 20 samples, each from its own stored state | typical | met |
| frequency_trimmed (at most 0.5 %) | 0.100 % (typical, code 61), 0.226 % (slow_cold, code 28), 0.184 % (fast_hot, code 108) | every corner | met |
| drift (at most 0.5 %) | 0.140 % (typical), 0.252 % (slow_cold), 0.218 % (fast_hot) | every corner | met |
| ready_time (at most 100 us) | 40.6 us (typical, code 61), 54.5 us (slow_cold, code 25), 34.2 us (fast_hot, code 107) | every corner | met |
| ready_accuracy (at most 0.5 %) | 0.088 % (typical), 0.397 % (slow_cold), 0.003 % (fast_hot) | every corner | met |
| powerdown_current (at most 50 nA, 80 C) | 7.16 nA (typical), 3.11 nA (slow_cold), 20.4 nA (fast_hot) | every corner | met |
| loop_stability (at most 25 %) | 5.62 % (typical), 1.19 % (slow_cold), 10.93 % (fast_hot) | every corner | met |
| bias_startup (at most 20 us) | 7.00 us (typical), 15.33 us (slow_cold), 1.06 us (fast_hot) | every corner | met |
| refnet_trim_step (at most 1.0 %, drawn reference network) | 0.641 % (typical), 0.651 % (slow_cold), 0.731 % (fast_hot) | every corner | met |
| ota_gain (at least 66 dB, drawn OTA) | 88.6 (typical), 90.1 (slow_cold), 79.9 dB (fast_hot) at the VCTRL of 4 MHz | every corner | met |
| model_agreement (at most 0.2 %) | 0.034 % (typical, code 61), 0.011 % (slow_cold, code 28), 0.054 % (fast_hot, code 109), worst of -20, 27 and 80 C, model against the whole-loop runs of the same command | every corner | met |
| drift_model (stretch, at most 0.25 %) | 0.139 % (typical), 0.246 % (slow_cold), 0.223 % (fast_hot), model | every corner | met (stretch) |
| jitter_model (stretch, at most 100 ppm) | 35.0, 42.3, 29.5 ppm (typical, slow_cold, fast_hot), Allan deviation over 1 ms, an estimate from .noise | every corner | met (stretch) |
| sequencer_bench (no failure) | 0 failures | Icarus, no corner | met |
| sequencer_slack (at least 0 ns) | 0.123 ns, hold at fast, 5 % derate | slow and fast Liberty | met |
| sequencer_violations (none) | 0 routing and 0 antenna violations | | met |
| sequencer_leakage (stretch) | 17.31 nW from the library | typical Liberty | measured |

Every whole-macro figure above is from a simulation of the extracted OTA and reference network with the other blocks as schematics, except the model rows (the lock model from block testbenches of the same netlist). Sign-off's table words these rows "met on the schematic", because the configuration of kind models lists the four schematic blocks. The planted faults are caught in run I: trim_msbs_swapped, rhigh_short and ota_inputs_crossed by frequency_typical, seq_early_ready by sequencer_bench, and refnet_layout_slip by LVS in the ribflo_refnet configuration. The planted fault ota_inputs_crossed (the OTA inputs crossed at the top level) became a [[fault]] after run U, since the run now has room for it: on a patched copy the locked bench at typical settles at 1.9121 MHz, far outside frequency_typical, in 16.3 CPU minutes (run O). Outside CI, the loop's phase margin is 73.6, 65.0 and 57.1 degrees at slow_cold, typical and fast_hot (run P), and the model's supply change at 27 C is 0.133, 0.189 and 0.094 % at typical, slow_cold and fast_hot (run Z) against 0.136, 0.195 and 0.113 % from the supply bench (runs U and I). The block benches at the crossings of the ranges all pass (run B, doc/crossings.rst); with every block as its schematic the macro locks at 7.4842 MHz and draws 8.58 uW at typical (run J, 42.3 CPU minutes from the short preset), against 3.9716 MHz and 7.36 uW extracted, because the schematic reference network holds the drawn capacitor units without the capacitance of their wiring, about 45 % of C_S at code 64 (238 against 427 fF in the refnet bench at ss_cold_hv, run B). The schematic alone is therefore no figure of the product.

Areas of the drawn blocks (run I): ribflo_ota 13,662 um2, ribflo_refnet 150,570 um2. Pictures are in doc/plots (`make layout-plots`), and the datasheet's curves come from run I (`make plots`).

### Simulation time

Each ngspice run uses one thread. `make signoff` times each configuration with GNU time, and `tools/cpu_table.py` adds each command bench's own ngspice CPU time (its `cpu_minutes` figure). The figures are from run I on eight logical cores, where up to nine ngspice runs shared them.

| Bench or configuration | Simulated time of one run | CPU minutes, run I |
|---|---|---|
| locked, nominal and 20 mismatch samples | nominal 37 us from the short preset; each sample 5 us from its own stored state | 20.5 |
| supply, nine points of two runs | 5 us from stored states | 14.6 |
| trim, three corners | 5 us per stored code, the walk's codes stored too | 11.3 (3.1 typical, 5.1 slow_cold, 3.1 fast_hot) |
| step, three corners | 5 us, then 38 us after the step | 17.7 |
| wake, three corners | one acquisition at the code that the corner wakes at, to 3 us after READY, and two stored-state runs | 36.3 (18.5 typical, 9.6 slow_cold, 8.3 fast_hot) |
| model, three corners | block and charge-sharing testbenches, then three stored-state runs | 32.1 (10.5 typical, 10.4 slow_cold, 11.2 fast_hot) |
| flow (stock OpenROAD flow, one thread) | | 1.2 |
| powerdown, powerup, extraction, the four faults and the rest of the ribflo configuration | | 41.1 |
| ribflo configuration | | 174.8 |
| ribflo_ota configuration | | 0.4 |
| ribflo_refnet configuration (with its layout fault) | | 4.7 |
| all configurations | | 179.8 |

Run I took 180 CPU minutes, within the 240 that a two-core machine allows inside CI's 7,200 s, down from 303 in run L and 652 in the CI run of commit d07fd47; run U took 185 without the crossed-OTA fault, while the model bench at fast_hot ran code 109 without a stored state (20.6 against 11.2 CPU minutes). The cuts since run L: every mismatch sample starts from its own stored state on the second array, the codes that the trim walk and the model pass are stored, the wake bench acquires once per corner at the code it wakes at, the start-up run ends where RST_N rises and the power-down run takes a 5 ns step limit (design notes, Sign-off time and presets).

## Use

Two commands do all set-up on a fresh machine (Python packages from PyPI, make, rsync and GNU time from Debian). They need xschem, ngspice with d_cosim, Icarus Verilog, Magic, KLayout and `signoff` on the PATH, as the project's machine image has them.

| Command | What it does |
|---|---|
| `make setup locked` | netlists the schematics, draws the OTA and the reference network, compiles the sequencer and runs the locked bench at typical, printing `freq_mhz` and `power_uw` |
| `make setup test` | builds everything, runs the tests (pytest) and `signoff run` on every configuration in signoff/ (ribflo_ota, ribflo_refnet, then ribflo), then prints signoff/pending and the CPU minutes of the run |

The checkout's path must hold no capital letter, because ngspice lowercases the path of the compiled sequencer in its co-simulation model (design notes, Sign-off time and presets); `make setup` stops with that reason where it has one.

`signoff` is the project's sign-off tool, and the project needs it installed. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending, which CI prints.

The whole-loop benches are plain decks in benches/ (locked.sp, step.sp and wake.sp), and the lock model's and the phase margin's testbenches are decks in benches/model and benches/margin. The bench commands write two includes beside each copied deck: circuit.inc with the sign-off header, the cells and the macro, and condition.inc with the .temp, .param, .csparam, .ic and .options lines of one condition. The whole-loop benches start from the stored lock states in ribflo/presets (one table per corner and one per mismatch sample: every node's voltage for each temperature, supply and code, the frequency that the run settled at with its distance bound, and a key of all the circuit text that the run simulates, from the sign-off header to the sequencer's RTL). `make presets` writes them from settled runs of the supply, trim, wake and model benches at the three corners, and `make presets-samples` writes one table for each mismatch sample of the locked bench (ribflo/presets/typical_seedN.csv). A table taken on another circuit is not used, and the benches then start from the short preset and run longer. `make plots` draws the datasheet curves in doc/plots from the spec folder of a whole sign-off run (RUN=build/signoff/ribflo/spec by default).

Block benches run with `make bench-NAME CORNER=typical` (bias, ota, refnet, vco, phases, outbuf) and write to build/blocks/NAME/CORNER. Outside CI, `make crossings` runs them and the whole loop at the crossings of the ranges, `make phase-margin` prints the loop's crossover and phase margin at the three corners (73.6, 65.0 and 57.1 degrees at slow_cold, typical and fast_hot in run P), `make trim-table` writes ribflo/trim_table.py from the extracted reference network at typical, and `make layout-plots` draws the layout pictures in doc/plots. `make sequencer` runs the sequencer's testbench in build/seq, and `make flow` takes the sequencer through the stock OpenROAD flow in build/flow and prints its slack, violations and leakage.

## Layout of the project

| Path | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| layout/ | Magic Tcl scripts of the drawn OTA and reference network, and their make rules |
| spice/ribflo.spice | the macro: leaf cells, sequencer (d_cosim, Icarus) and the wires between them |
| rtl/ribflo_seq.sv | ready sequencer |
| benches/ | sign-off decks, block benches under benches/blocks |
| ribflo/ | frequency measurement, the whole-loop bench commands, the lock model and its block benches, the trim search and the sequencer's bench and flow commands (Python) |
| ribflo/presets/ | stored lock states of the whole loop, generated by `make presets` (tools/make_presets) |
| tools/ | set-up, CPU table, trim-table generator, crossings, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| flow/ | the sequencer's ORFS configuration, constraints, flow script and figure script |
| tests/ | pytest tests, cases in tests/cases, the sequencer testbench in tests/seq, planted faults in tests/faults |
| doc/ | datasheet, design notes and design review |
