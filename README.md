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

The OTA and the reference network are drawn (Magic Tcl scripts under layout/) and pass DRC and LVS. Every whole-loop bench now simulates both extracted (capacitance only), with the other four blocks as schematics. The lock model and its block testbenches are built, and their figures come from run M alone. Rows that are not met stand in signoff/pending with their reason.

The runs named below are these.

| Run | What was run | Circuit |
|---|---|---|
| G | `.ci/run` on commit 9610bf2 in a clean clone with an empty HOME. Both drawn configurations ended (ribflo_ota SIGNOFF PASS, ribflo_refnet SIGNOFF OPEN). The models configuration was stopped after 57 minutes, when it had finished the locked run at typical, one mismatch sample, the supply bench at all nine points and the trim bench at fast_hot up to its hot point, because its end would have fallen after the time available. Its trim bench failed at typical and fast_hot on the settling check. The final commit has longer first trim runs, new presets and a longer step run for that, which no whole run has tried yet. | extracted OTA and reference network |
| V | `signoff sim signoff/ribflo.toml BENCH --corner C` for trim at typical and fast_hot and step at the three corners, on the bench code before the last change of the step length. The step run at slow_cold stopped on a rounding fault of the end check (its waveform ended at 84 us, which read as before a window end of 84 us); the figure below is the same waveform measured with the mended check. Trim at slow_cold and wake at typical and fast_hot had not finished when this table was written | extracted OTA and reference network |
| S | the same benches of the final commit's bench code on the earlier circuit (first OTA, schematic reference network): wake and supply at slow_cold, powerup at slow_cold, powerdown at typical | schematic |
| E | the whole run of the previous landing (commit e832284) | schematic, first circuit |
| M | the model's block testbenches and the model, by a driver that sets the sign-off variables to the headers and netlists of run V at each corner, without the command's three whole-loop runs; one whole-loop run at slow_cold, 27 C and code 28 from the model's preset, whose sequencer was not built (CLK, which feeds the output gate, was measured); the locked bench and the model's block testbenches on a copy with tests/faults/rhigh_short.patch applied | extracted OTA and reference network |
| Q | `signoff sim signoff/ribflo.toml sequencer` and `signoff sim signoff/ribflo.toml flow`, once each, and the sequencer bench on a copy with tests/faults/seq_early_ready.patch applied | sequencer RTL and its routed netlist |

| Row (limit) | Figure | Corner | Status | Run |
|---|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 3.9677 MHz (3.9560 MHz on the schematic before the layouts) | typical | met | G |
| active_power (at most 14 uW) | 7.35 uW, CLK_OUT running into 50 fF, extracted core | typical | met | G |
| supply_change (at most 0.4 %) | 0.131, 0.156, 0.179 % (typical at -20, 27, 80 C); 0.169, 0.191, 0.234 % (slow_cold); 0.102, 0.110, 0.135 % (fast_hot) | every point | met | G |
| mismatch_sigma (at most 0.8 %) | 0.30 % over 20 samples on the first circuit; one sample of 20 ran on this circuit (3.9694 MHz) | typical | not re-run on this circuit | E, G |
| frequency_trimmed (at most 0.5 %) | 0.399 % (code 61), 0.167 % (code 108); slow_cold had not finished | typical, fast_hot | met | V, G |
| drift (at most 0.5 %) | 0.141 % (typical, code 61), 0.223 % (fast_hot, code 108); slow_cold had not finished (0.281 % on the first circuit, run E) | typical, fast_hot | met | V |
| ready_time (at most 100 us) | 56.9 us (mid code), 52.8 us (trimmed code 20) at slow_cold with N_READY = 120; typical and fast_hot not finished in run V | slow_cold | met | S |
| ready_accuracy (at most 0.5 %) | 0.0008 % (mid code) and 0.18 % (code 20) at slow_cold | slow_cold | met | S |
| powerdown_current (at most 50 nA) | 4.43 nA at 80 C on the first circuit; the drawn OTA adds about 7 nA at fast_hot (OTA block bench, 11.1 against 3.8 nA) | typical | not re-run on this circuit | S |
| loop_stability (at most 25 %) | 1.08 % at slow_cold (3.4021 to 3.2766 MHz). At typical and fast_hot the windows 26 us after the step were still 0.034 % and 0.025 % apart, with an undershoot of about 6 % and 9 % read off the waveforms, and the final commit waits 16 us longer there, which was not run | slow_cold; typical, fast_hot | met at slow_cold; expected at typical and fast_hot, not run | V |
| bias_startup (at most 20 us) | 15.34 us | slow_cold | met | S |
| refnet_trim_step (at most 1.0 %, drawn reference network) | 2.49, 2.53, 2.55 % | typical, slow_cold, fast_hot | missed, pending | G |
| ota_gain (at least 66 dB, drawn OTA) | 88.6, 90.1, 79.9 dB at the VCTRL of 4 MHz | typical, slow_cold, fast_hot | met | G |
| model_agreement (at most 0.2 %) | 0.093 % (typical, 80 C), 0.092 % (fast_hot, -20 C) against the trim bench's runs; 0.18 % at slow_cold, 27 C, code 28, the only slow_cold point at the trimmed code; not yet run by the model command | typical, fast_hot, slow_cold at 27 C | pending | M, V |
| drift_model (stretch, at most 0.25 %) | 0.161 % (typical), 0.201 % (slow_cold), 0.275 % (fast_hot), model | every corner | measured | M |
| jitter_model (stretch, at most 100 ppm) | 35, 42, 29 ppm (typical, slow_cold, fast_hot), Allan deviation over 1 ms, estimate from .noise | every corner | measured | M |
| sequencer_bench (no failure) | 0 failures in 1,573 checks | Icarus, no corner | met | Q |
| sequencer_slack (at least 0 ns) | 0.123 ns, hold at fast (setup 15.23 ns at slow and 15.68 ns at fast, hold 0.292 ns at slow), 20 ns clock with a 5 % derate | slow and fast Liberty | met | Q |
| sequencer_violations (none) | 0 routing and 0 antenna violations | | met | Q |
| sequencer_leakage (stretch) | 17.31 nW from the library | typical Liberty | measured | Q |

The rows of the final commit were not all run on it: the whole models configuration has not run to its end on the drawn circuit in one run. The planted fault trim_msbs_swapped fails frequency_typical (run E). The planted model fault rhigh_short (the rhigh segment drawn and netlisted 7.52 um long instead of 75.2 um) raises the locked frequency at typical to 4.2324 MHz, so frequency_typical fails (run M, extracted reference network). The planted layout fault refnet_layout_slip (bit-2 plates on the bit-3 net) is caught by LVS in run G. The planted case ota_inputs_crossed is not caught and is listed in signoff/pending. The planted logic fault seq_early_ready (the count compared one cycle early) gives 10 failures on the sequencer bench, against none without it (run Q).

Areas of the drawn blocks (run G): ribflo_ota 13,662 um2 with 1,357 fF of wiring, ribflo_refnet 148,160 um2. Pictures are in doc/plots (`make layout-plots`).

### Simulation time

Each ngspice run uses one thread. `make signoff` times each configuration with GNU time and `tools/cpu_table.py` adds each command bench's own ngspice CPU time (its `cpu_minutes` figure). The figures below are CPU minutes from run G, where ten or more ngspice runs shared eight logical cores, so each is higher than on a free core.

| Bench | Simulated time of one run | CPU minutes |
|---|---|---|
| locked, typical (each mismatch sample the same) | 37 us | 13.0 (sample 1: 13.8) |
| supply, each of nine points (two runs side by side) | 2 x 34 us (46 us at slow_cold) | 24 to 33, 251 for nine |
| trim, per corner | 34 us from the table preset, then 26 us per point (46 and 38 us at slow_cold) | not finished in run G |
| step | 76 us (100 us at slow_cold) | 21.6 (typical) and 28.3 (fast_hot) for 60 us in run V |
| wake | 2 x 70 us (2 x 100 us at slow_cold) | 42.4 at slow_cold (run S) |
| ribflo_ota configuration (DRC, LVS, extraction, gain at three corners) | | 0.5 |
| ribflo_refnet configuration (with its layout fault) | | 6.5 |
| sequencer (Icarus testbench) | 391 us | under 0.1 |
| flow (sequencer through the stock OpenROAD flow, one thread, run Q) | | 1.7, in 1.7 minutes of wall time |

At these rates the whole models configuration costs about 1,100 CPU minutes under full load, far above the 240 that a two-core machine allows, and about 100 to 115 minutes of wall time on eight cores. That estimate rests on the partial run G and on the previous landing's 6,992 s for 1.5 times the simulated time with a lighter circuit. The extracted blocks and the gain-boosted OTA cost about 25 % more per simulated microsecond than the schematics. The shortfall stands in signoff/pending (ci-time).

## Use

Two commands do all set-up on a fresh machine (Python packages from PyPI, make, rsync and GNU time from Debian). They need xschem, ngspice with d_cosim, Icarus Verilog, Magic, KLayout and `signoff` on the PATH, as the project's machine image has them.

| Command | What it does |
|---|---|
| `make setup locked` | netlists the schematics, draws the OTA and the reference network, compiles the sequencer and runs the locked bench at typical, printing `freq_mhz` and `power_uw` |
| `make setup test` | builds everything, runs the tests (pytest) and `signoff run` on every configuration in signoff/ (ribflo_ota, ribflo_refnet, then ribflo), then prints signoff/pending and the CPU minutes of the run |

`signoff` is the project's sign-off tool, and the project needs it installed. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending, which CI prints.

The whole-loop benches start from the stored lock states in ribflo/presets (one table per corner, every node's voltage for each temperature, supply and code, with a hash of the netlist's device lines). `make presets` writes them from settled runs of the supply and trim benches at the three corners, one run of 18 to 55 us for each condition. A table taken on another netlist is not used, and the benches then start from the short preset and run longer.

Block benches run with `make bench-NAME CORNER=typical` (bias, ota, refnet, vco, phases, outbuf) and write to build/blocks/NAME/CORNER. Outside CI, `make crossings` runs them and the whole loop at the crossings of the ranges, `make trim-table` writes ribflo/trim_table.py from the extracted reference network at typical, and `make layout-plots` draws the layout pictures in doc/plots. `make sequencer` runs the sequencer's testbench in build/seq, and `make flow` takes the sequencer through the stock OpenROAD flow in build/flow and prints its slack, violations and leakage.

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
