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

Every figure comes from the schematic (xschem netlists with junction areas and estimated wire loads), simulated by the runs named below. No layout is drawn yet, and the model is not built yet. Rows that are not met stand in signoff/pending with their reason.

Run A is the whole `signoff run signoff/ribflo.toml` of `.ci/run` on commit 4fee6fb in a clean clone, at reltol 1e-4 and 1 ns steps. It had not printed its verdict when this table was written, so the statuses here are read from its run folders. Run C is the wake run at the trimmed code 23 at slow_cold, made by `ribflo.wake` with the header and netlist of run A. The wake bench in CI runs the mid code only, and `make wake-trimmed CORNER=...` adds the trimmed code.

| Row (limit) | Figure | Corner | Status | Run |
|---|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 4.0173 MHz | typical | met | A |
| active_power (at most 14 uW) | 5.95 uW, CLK_OUT running into 50 fF | typical | met | A |
| mismatch_sigma (at most 0.8 %) | 0.39 % over 20 samples (sample standard deviation) | typical | met in its runs | A |
| frequency_trimmed (at most 0.5 %) | 0.006 % (code 65), 0.102 % (code 121); no figure at slow_cold | typical, fast_hot, slow_cold | missed, pending | A |
| drift (at most 0.5 %) | 0.142 %, 0.242 %; no figure at slow_cold | typical, fast_hot, slow_cold | missed, pending | A |
| supply_change (at most 0.4 %) | no figure: the loop is not settled to 0.02 % in the bench's windows | every point | missed, pending | A |
| ready_time (at most 100 us) | 65.5 us, 94.8 us, 47.6 us at the mid code; 90.8 us at the trimmed code 23 of slow_cold (run C) | typical, slow_cold, fast_hot | met at the mid code | A, C |
| ready_accuracy (at most 0.5 %) | 0.073 %, 0.25 %, 0.074 % at the mid code; 0.81 % at the trimmed code 23 of slow_cold (run C, outside CI, pending as wake-trimmed) | typical, slow_cold, fast_hot | met at the mid code, missed at the trimmed code | A, C |
| powerdown_current (at most 50 nA) | 4.41 nA, 1.79 nA, 15.19 nA at 80 C | typical, slow_cold, fast_hot | met | A |
| loop_stability (at most 25 %) | 3.60 % (typical, 4.0169 to 3.8844 MHz), 6.64 % (fast_hot); no figure at slow_cold, unsettled before the step | typical, fast_hot, slow_cold | missed at slow_cold, pending | A |
| bias_startup (at most 20 us) | 7.28 us, 15.58 us; no figure at fast_hot (run stalled at 9.1 us) | typical, slow_cold, fast_hot | missed at fast_hot, pending | A |
| model_agreement, drift_model, jitter_model | model not built | | pending | |
| sequencer_bench, sequencer_slack, sequencer_violations, sequencer_leakage | bench and flow not built | | pending | |

### Simulation time

Each ngspice run uses one thread. The CPU minutes below are the wall time of each typical run in run A, where eight runs shared eight cores.

| Bench | Simulated time | CPU minutes, typical |
|---|---|---|
| locked (also each of the 20 mismatch samples) | 70 us | 11.3 |
| supply, each temperature | 110 us | 17.8 |
| trim (four runs in turn) | 4 x 70 us | 45.2 |
| wake (mid code) | 160 us | 27.8 |
| step | 120 us | 22.1 |
| powerup | 40 us | 5.3 |
| powerdown (two entries in one transient) | 52 us | 4.9 |

A locked run of 60 us takes about 9.7 CPU minutes, four times the 2.5 minutes that the plan allowed. The whole run A had taken more than 95 minutes of wall time on eight cores when this was written and had not finished, against the 30 minutes that CI aims at and close to the 120 minutes that CI allows.

## Use

Two commands do all set-up on a fresh machine (Python packages from PyPI, make and rsync from Debian). They need xschem, ngspice with d_cosim, Icarus Verilog and `signoff` on the PATH, as the project's machine image has them.

| Command | What it does |
|---|---|
| `make setup locked` | netlists the schematics, compiles the sequencer and runs the locked bench at typical, printing `freq_mhz` and `power_uw` |
| `make setup test` | builds everything, runs the tests (pytest) and the whole `signoff run signoff/ribflo.toml`, then prints signoff/pending |

`signoff` is the project's sign-off tool, and the project needs it installed. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending, which CI prints.

Block benches run with `make bench-NAME CORNER=typical` (bias, ota, refnet, vco, phases, outbuf) and write to build/blocks/NAME/CORNER.

## Layout of the project

| Path | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ribflo.spice | the macro: leaf cells, sequencer (d_cosim, Icarus) and the wires between them |
| rtl/ribflo_seq.sv | ready sequencer |
| benches/ | sign-off decks, block benches under benches/blocks |
| ribflo/ | frequency measurement, bench figures and the trim search (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design notes and design review |
