# RIBFLO

RIBFLO is a 4 MHz wake-up timer macro for IHP SG13G2 sensor nodes, built from sg13_lv devices for 1.1 to 1.3 V and -20 to 80 C. A frequency-locked loop tunes a current-starved ring VCO until two switched capacitors, clocked by the VCO in antiphase, draw the same current at the same voltage as a temperature-compensated rppd and rhigh resistor. The loop then holds

    f = (I_N / I_P) (1 - e) / (2 C_S R (1 + V_OS / V_P)),   e = C_S (1 - t_gap / T_half)^2 / (2 (C_VN + C_S))

with V_P = I_P R of about 0.3 V, so one millivolt of OTA offset moves f by 0.33 %. The resistive frequency-locked principle follows "Design of an oscillator in 65 nm CMOS technology for Internet of Things applications" (Politecnico di Torino, 2020), section 4.1.6. A 7-bit static trim of both capacitors takes out the process spread at one temperature.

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

The OTA and the reference network are drawn (Magic Tcl scripts under layout/) and pass DRC and LVS. Every whole-loop bench simulates both extracted (capacitance only), with the other four blocks as schematics, and starts from stored lock states (ribflo/presets). The lock model and its block testbenches are built. Rows that are not met stand in signoff/pending with their reason.

No whole sign-off run of the final commit has reached its end. The runs named below are these.

| Run | What was run | Circuit |
|---|---|---|
| H | `.ci/run` on commit af52066 in a clean clone with an empty HOME, stopped after 42 minutes. Build, pytest (131 passed, 1 xfailed), ribflo_ota SIGNOFF PASS and ribflo_refnet SIGNOFF OPEN (refnet_trim_step) ended. In the models configuration the supply bench had ended at all nine points and the trim bench at typical and fast_hot up to the trimmed point at 27 C. The locked bench had failed (READY never came from the stored state, design notes), five mismatch samples were still running, and step, wake, powerdown, powerup, model and the faults had not started | extracted OTA and reference network |
| C | `signoff sim` of single benches on commits c925c5d and af52066 while designing: step at typical, powerdown at fast_hot, powerup at slow_cold, the model at slow_cold up to its transistor runs at -20 and 27 C, and the locked bench at typical, once with a 37 us stop (CLK_OUT left out one pulse at 34 us, so the check failed) and once with the final 41 us stop | extracted OTA and reference network |
| G | `.ci/run` on commit 9610bf2, stopped after 57 minutes (the previous design state of the benches) | extracted OTA and reference network |
| V | `signoff sim` of trim and step on the bench code of commit deb071a | extracted OTA and reference network |
| S | benches of commit deb071a on the earlier circuit (first OTA, schematic reference network) | schematic |
| E | the whole run of the landing before the drawn blocks (commit e832284) | schematic, first circuit |
| M | the model's block testbenches and the model at the three corners, by a driver on the headers and netlists of run V, without the command's whole-loop runs; one whole-loop run at slow_cold, 27 C and code 28; the locked bench on a copy with tests/faults/rhigh_short.patch applied | extracted OTA and reference network |
| Q | `signoff sim` of the sequencer bench and of the flow, and the sequencer bench on a copy with tests/faults/seq_early_ready.patch applied | sequencer RTL and its routed netlist |
| P | `make phase-margin`, the block testbenches of the loop's phase margin at the three corners (design notes, Loop phase margin) | extracted OTA and reference network |

| Row (limit) | Figure | Corner | Status | Run |
|---|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 3.9677 MHz, CLK_OUT checked against CLK from 37 to 41 us | typical | met | C |
| active_power (at most 14 uW) | 7.29 uW over 37 to 41 us, CLK_OUT running into 50 fF, extracted core | typical | met | C |
| supply_change (at most 0.4 %) | 0.132, 0.149, 0.175 % (typical at -20, 27, 80 C); 0.140, 0.190, 0.232 % (slow_cold); 0.096, 0.110, 0.135 % (fast_hot) | every point | met | H |
| mismatch_sigma (at most 0.8 %) | not re-run to its end on this circuit (0.30 % over 20 samples on the first circuit) | typical | not re-run | E |
| frequency_trimmed (at most 0.5 %) | 0.395 % (code 61), 0.176 % (code 108); slow_cold not finished | typical, fast_hot | met | H |
| drift (at most 0.5 %) | 0.141 % (typical, code 61), 0.223 % (fast_hot, code 108) in run V; slow_cold not finished | typical, fast_hot | met | V |
| ready_time (at most 100 us) | 56.9 us (mid code), 52.8 us (trimmed code 20) at slow_cold, N_READY = 120 | slow_cold | met on the earlier circuit | S |
| ready_accuracy (at most 0.5 %) | 0.0008 % (mid code) and 0.18 % (code 20) at slow_cold | slow_cold | met on the earlier circuit | S |
| powerdown_current (at most 50 nA) | 20.4 nA at fast_hot, 80 C, extracted core | fast_hot | met | C |
| loop_stability (at most 25 %) | 5.67 % at typical (3.9677 to 3.8255 MHz); 1.08 % at slow_cold in run V | typical, slow_cold | met | C, V |
| bias_startup (at most 20 us) | 15.33 us | slow_cold | met | C |
| refnet_trim_step (at most 1.0 %, drawn reference network) | 2.49, 2.53, 2.55 % | typical, slow_cold, fast_hot | missed, pending | H |
| ota_gain (at least 66 dB, drawn OTA) | 88.6, 90.1, 79.9 dB at the VCTRL of 4 MHz | typical, slow_cold, fast_hot | met | H, G |
| model_agreement (at most 0.2 %) | 0.093 % (typical, 80 C) and 0.092 % (fast_hot, -20 C) against earlier trim runs (run M); at slow_cold, code 28, the model reads 3.9929 and 4.0009 MHz at -20 and 27 C against 3.9985 and 4.0080 MHz on the transistors (0.14 and 0.18 %), and 80 C had not settled | every corner | met where measured; the model command has not run to its end | M, C |
| drift_model (stretch, at most 0.25 %) | 0.161 % (typical), 0.201 % (slow_cold), 0.275 % (fast_hot), model | every corner | measured | M |
| jitter_model (stretch, at most 100 ppm) | 35, 42, 29 ppm (typical, slow_cold, fast_hot), Allan deviation over 1 ms, estimate from .noise | every corner | measured | M |
| sequencer_bench (no failure) | 0 failures in 1,573 checks | Icarus, no corner | met | Q |
| sequencer_slack (at least 0 ns) | 0.123 ns, hold at fast (setup 15.23 ns at slow and 15.68 ns at fast, hold 0.292 ns at slow), 20 ns clock with a 5 % derate | slow and fast Liberty | met | Q |
| sequencer_violations (none) | 0 routing and 0 antenna violations | | met | Q |
| sequencer_leakage (stretch) | 17.31 nW from the library | typical Liberty | measured | Q |

Every figure above is from a simulation of the extracted OTA and reference network unless the run says otherwise. The planted fault trim_msbs_swapped fails frequency_typical (run E). The planted model fault rhigh_short (the rhigh segment drawn and netlisted 7.52 um long instead of 75.2 um) raises the locked frequency at typical to 4.2324 MHz, so frequency_typical fails (run M). The planted layout fault refnet_layout_slip is caught by LVS in runs G and H. The planted logic fault seq_early_ready gives 10 failures on the sequencer bench (run Q). The planted case ota_inputs_crossed is listed in signoff/pending.

Areas of the drawn blocks (run H): ribflo_ota 13,662 um2, ribflo_refnet 148,160 um2. Pictures are in doc/plots (`make layout-plots`).

### Simulation time

Each ngspice run uses one thread. `make signoff` times each configuration with GNU time and `tools/cpu_table.py` adds each command bench's own ngspice CPU time (its `cpu_minutes` figure). The figures below were measured with ten or more ngspice runs sharing eight logical cores, so each is higher than on a free core.

| Bench | Simulated time of one run | CPU minutes | Run |
|---|---|---|---|
| locked, typical | 41 us from the short preset | 12.2 | C |
| locked, each of 20 mismatch samples | 44 us from the typical stored state | not measured at 44 us; samples 1 and 2 took 28 us and a 52 us retry | H |
| supply, each point (two runs side by side) | 2 x 9 us from stored states | 4.7 to 5.3 (typical, fast_hot); 22.6 to 38.5 at slow_cold, whose 1.3 V and 80 C states were missing in run H | H |
| trim, per corner | 9 us per stored point, 28 us from a neighbouring state | not finished in run H | H |
| step | 9 us, then 38 us after the step | 12.7 (typical) | C |
| wake, per code | acquisition from power-down to 3 us after READY (about 55 us), and a 9 us stored-state run | not measured | |
| powerdown | 38 us deck | 7.6 (fast_hot, with the extraction of both blocks) | C |
| powerup | 34 us deck | 9.5 (slow_cold, with the extraction of both blocks) | C |
| model, per corner | block testbenches, then three stored-state runs | 5.5 to 5.6 for the block testbenches | C |
| phase margin, per corner | six block testbenches, two at a time | 2.08 to 2.22 | P |
| ribflo_ota configuration | | 0.5 | G |
| ribflo_refnet configuration (with its layout fault) | | 6.5 | G |
| sequencer (Icarus testbench) | 391 us | under 0.1 | Q |
| flow (stock OpenROAD flow, one thread) | | 1.7 | Q |

From these figures the whole sign-off run of the final commit is estimated at about 450 to 550 CPU minutes, of which the 20 mismatch samples take about 200 and the six wake runs about 100. That is far above the 240 CPU minutes that a two-core machine allows, and about 70 to 90 minutes of wall time on eight cores. The shortfall stands in signoff/pending (ci-time).

## Use

Two commands do all set-up on a fresh machine (Python packages from PyPI, make, rsync and GNU time from Debian). They need xschem, ngspice with d_cosim, Icarus Verilog, Magic, KLayout and `signoff` on the PATH, as the project's machine image has them.

| Command | What it does |
|---|---|
| `make setup locked` | netlists the schematics, draws the OTA and the reference network, compiles the sequencer and runs the locked bench at typical, printing `freq_mhz` and `power_uw` |
| `make setup test` | builds everything, runs the tests (pytest) and `signoff run` on every configuration in signoff/ (ribflo_ota, ribflo_refnet, then ribflo), then prints signoff/pending and the CPU minutes of the run |

`signoff` is the project's sign-off tool, and the project needs it installed. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending, which CI prints.

The whole-loop benches start from the stored lock states in ribflo/presets (one table per corner, every node's voltage for each temperature, supply and code, with a hash of the netlist's device lines). `make presets` writes them from settled runs of the supply and trim benches at the three corners, one run of 18 to 55 us for each condition, and `make presets-samples` writes one table for each mismatch sample of the locked bench (ribflo/presets/typical_seedN.csv), from a 53 us run of that sample. A table taken on another netlist is not used, and the benches then start from the short preset (or a sample from the nominal state) and run longer. `make plots` draws the datasheet curves in doc/plots from the spec folder of a whole sign-off run (RUN=build/signoff/ribflo/spec by default).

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
