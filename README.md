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

The OTA and the reference network are drawn (Magic Tcl scripts under layout/) and pass DRC and LVS. Every whole-loop bench simulates both extracted (capacitance only), with the other four blocks as schematics, and starts from stored lock states (ribflo/presets) that are keyed to all the circuit text of the run. Rows that are not met, and the review's parts that are not built yet, stand in signoff/pending.

The figures below come from run C3, the whole `.ci/run` of commit b5deaec in a clean clone with an empty HOME, which ended SIGNOFF PASS in all three configurations (ribflo_ota, ribflo_refnet, ribflo). The sequencer_leakage row comes from run Q of the same sequencer. Every settled figure of the whole loop carries a bound on its distance from the final value, which must stay within 0.03 % (the largest printed bound in C3 is 0.0257 %, mismatch sample 7). The lock states that C3 starts from were stored in run G2, and those of slow_cold and of the supply conditions at typical again in run S3.

| Run | What was run | Circuit |
|---|---|---|
| C3 | `.ci/run` on commit b5deaec, clean clone, empty HOME, eight cores | extracted OTA and reference network, other blocks as schematics |
| S3 | `tools/make_presets supply:slow_cold trim:slow_cold supply:typical`: 18 states stored again from their own exact starts, run to 36 us with READY low | as C3 |
| G2 | `tools/make_presets` for supply, trim, wake and model at the three corners, and locked:typical (the nominal run and the 20 mismatch samples), which stored the other lock states | as C3 |
| K2 | the step deck at typical and slow_cold for 125 us after a trim step, to find the loop's slowest time constant | as C3, without the sequencer's pin loads |
| F3 | supply, trim and step at typical and the locked bench with two mismatch samples (`signoff sim`), on a copy with tests/faults/ota_inputs_crossed.patch applied and the clean circuit's stored states present | as C3, OTA inputs crossed |
| N2 | the lock model's and the phase margin's testbenches at typical, old Python-string decks against the plain decks | as C3 |
| Q | `make flow` on commit 2b0452c: the sequencer through the stock OpenROAD flow, with its leakage read from the typical library view | routed sequencer on sg13g2_stdcell |

| Row (limit) | Figure, run C3 | Corner | Status |
|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 3.9715 MHz, CLK_OUT checked against CLK over the last window, after READY | typical | met |
| active_power (at most 14 uW) | 7.342 uW, CLK_OUT running into 50 fF | typical | met |
| supply_change (at most 0.4 %) | 0.130, 0.146, 0.173 % (typical at -20, 27, 80 C); 0.165, 0.195, 0.235 % (slow_cold); 0.094, 0.112, 0.135 % (fast_hot) | every point | met |
| mismatch_sigma (at most 0.8 %) | 0.235 % of the mean over 20 samples | typical | met |
| frequency_trimmed (at most 0.5 %) | 0.098 % (typical, code 61), 0.224 % (slow_cold, code 28), 0.184 % (fast_hot, code 108) | every corner | met |
| drift (at most 0.5 %) | 0.141 % (typical), 0.252 % (slow_cold), 0.219 % (fast_hot) | every corner | met |
| ready_time (at most 100 us) | 40.6 us (typical), 54.7 us (slow_cold), 34.3 us (fast_hot), each at its 27 C trim code | every corner | met |
| ready_accuracy (at most 0.5 %) | worst 2 us window over the 20 us after READY: 0.099 % (typical), 0.424 % (slow_cold), 0.013 % (fast_hot) | every corner | met |
| loop_stability (overshoot at most 25 %) | 5.69 % (typical), 1.10 % (slow_cold), 11.00 % (fast_hot); the step moved by 1.027, 1.068 and 0.983 times the trim table's prediction, with a tail time constant, from 10 to 1 % of the step, of 5.02, 5.09 and 4.01 us | every corner | met |
| powerdown_current (VDDA, at most 50 nA) | VDDA current at 80 C of 7.16 nA (typical), 3.11 nA (slow_cold) and 20.42 nA (fast_hot). The sequencer runs as logic in the simulation and draws nothing from VDDD | every corner | met |
| sequencer_leakage (stretch, no limit) | 17.31 nW on VDDD (14.4 nA at 1.20 V), from the typical library view (typ, 1.20 V, 25 C) of sg13g2_stdcell, run Q. The kit's library has no 80 C view | typical library | reported, gates nothing |
| bias_startup (at most 20 us) | 7.00 us (typical), 15.34 us (slow_cold), 1.06 us (fast_hot) | every corner | met |
| model_agreement (at most 0.2 %) | 0.036 % (typical, code 61), 0.011 % (slow_cold, code 28), 0.059 % (fast_hot, code 109) | every corner | met |
| drift_model (stretch, at most 0.25 %) | 0.140 % (typical), 0.246 % (slow_cold), 0.224 % (fast_hot), model | every corner | met (stretch) |
| jitter_model (stretch, at most 100 ppm) | 35.0, 42.3, 29.5 ppm (typical, slow_cold, fast_hot), an estimate from .noise | every corner | met (stretch) |
| ota_gain (at least 66 dB, drawn OTA) | 92.9, 93.9, 81.8 dB (typical, slow_cold, fast_hot) at the corner's locked VP, loaded with the running VCO | every corner | met |
| refnet_trim_step (at most 1.0 %, drawn reference network) | largest step 0.64 to 0.73 % over the corners, 0.73 % at fast_hot | every corner | met |
| sequencer_bench, sequencer_slack, sequencer_violations | 0 failures; 0.123 ns (hold, fast Liberty, 5 % derate); 0 violations | Icarus, slow and fast Liberty | met |

The planted faults of C3 were each caught by their row: ota_inputs_crossed by frequency_typical at 1.912 MHz (the loop runs away to the VCO's offset frequency, mean VN about 305 mV above VP), trim_msbs_swapped at 4.530 MHz, rhigh_short at 4.237 MHz, and seq_early_ready by sequencer_bench with 10 failures.

Every whole-macro figure above is from a simulation of the extracted OTA and reference network with the other blocks as schematics, except the model rows (the lock model from block testbenches of the same netlist). Sign-off's table words these rows "met on the schematic", because the configuration of kind models lists the four schematic blocks. With the OTA inputs crossed (run F3), the stored states of the clean circuit were refused ("taken on another circuit") and every run started from the short preset; the figures of that run are in the design notes (Figures that can fail).

Areas of the drawn blocks: ribflo_ota 13,662 um2, ribflo_refnet 150,570 um2. Pictures are in doc/plots (`make layout-plots`); the datasheet's curves are drawn from run C3 (`make plots RUN=...`).

### Simulation time

Each ngspice run uses one thread. `make signoff` times each configuration with GNU time, and `tools/cpu_table.py` adds each command bench's own ngspice CPU time (its `cpu_minutes` figure). The whole signoff run must stay within 240 CPU minutes, which a two-core machine needs to finish inside CI's 7,200 s. Run C3 took 186.8 CPU minutes and 2,453 s on eight cores:

| Configuration or bench | Simulated time of one run | CPU minutes, run C3 |
|---|---|---|
| locked, nominal and 20 mismatch samples | nominal 46 us from the short preset; each sample 5 us from its own stored state | 21.5 |
| supply, nine points of two runs | 5 us from stored states | 13.3 |
| trim, three corners | 5 us per stored code | 10.6 |
| step, three corners | 5 us, then 48 us after the step | 27.2 |
| wake, three corners | the trim at 27 C, one acquisition to 21 us after READY, one stored-state run | 44.4 |
| model, three corners | block testbenches, then three stored-state runs | 25.5 |
| flow | the sequencer's synthesis and timing | 1.0 |
| ribflo, all of it | the benches above, power-down, start-up, netlists and extraction, and the four planted faults | 182.9 |
| ribflo_ota | DRC, LVS, extraction and the OTA's gain at three corners | 0.3 |
| ribflo_refnet | DRC, LVS, extraction, the trim step bench and its fault | 3.6 |
| all configurations | | 186.8 |

No exact start of C3 fell back to the long form. In the run before the states of S3 were stored, nine exact starts at slow_cold and one at typical did, and the command benches alone took 190 CPU minutes.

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
