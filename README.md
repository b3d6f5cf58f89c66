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

Every figure comes from the schematic (xschem netlists with junction areas and estimated wire loads). No layout is drawn yet, and the model is not built yet. Rows that are not met stand in signoff/pending with their reason.

Run E is the whole `.ci/run` (build, pytest, `signoff run signoff/ribflo.toml`) on commit e832284 in a clean clone with an empty HOME, at reltol 1e-4 and 1 ns steps. Its three trim commands were killed at their start by a process kill meant for single-bench runs on the same machine, so the trim rows of run E have no figure and its verdict is SIGNOFF FAIL on those two rows alone. Run F is the trim bench alone on the same commit (`signoff sim signoff/ribflo.toml trim --corner C`, one per corner), and gives the trim rows below. Run W is the wake command at the mid and the trimmed code at three corners, with the faster loop but before the reset-delay keeper and with N_READY = 200; N_READY = 160 was chosen from it. Figures of run A (commit 4fee6fb, the first loop) are kept in the design notes for comparison.

| Row (limit) | Figure | Corner | Status | Run |
|---|---|---|---|---|
| frequency_typical (3.88 to 4.12 MHz) | 3.9560 MHz | typical | met | E |
| active_power (at most 14 uW) | 6.84 uW, CLK_OUT running into 50 fF | typical | met | E |
| mismatch_sigma (at most 0.8 %) | 0.30 % over 20 samples | typical | met | E |
| frequency_trimmed (at most 0.5 %) | 0.202 % (code 61), 0.186 % (code 21), 0.199 % (code 116) | typical, slow_cold, fast_hot | met | F |
| drift (at most 0.5 %) | 0.166 %, 0.281 %, 0.076 % | typical, slow_cold, fast_hot | met | F |
| supply_change (at most 0.4 %) | 0.111 % at fast_hot and 27 C; no figure at the other eight points, where the loop is still settling 40 us after the supply step | every point | missed, pending | E |
| ready_time (at most 100 us) | mid code 49.9, 69.2 and 36.0 us; trimmed code 49.5 us (code 61), 62.7 us (code 20) and 43.0 us (code 117) | typical, slow_cold, fast_hot | met | E |
| ready_accuracy (at most 0.5 %) | mid code 0.004, 0.004 and 0.001 %; trimmed code 0.005, 0.044 and 0.0001 % | typical, slow_cold, fast_hot | met | E |
| powerdown_current (at most 50 nA) | 4.44, 1.80 and 15.29 nA at 80 C | typical, slow_cold, fast_hot | met | E |
| loop_stability (at most 25 %) | 5.27 % (3.9560 to 3.8231 MHz), 8.87 % (4.8888 to 4.7249 MHz); no figure at slow_cold, not settled 40 us after the step | typical, fast_hot, slow_cold | missed at slow_cold, pending | E |
| bias_startup (at most 20 us) | 7.00, 15.34 and 1.06 us | typical, slow_cold, fast_hot | met | E |
| model_agreement, drift_model, jitter_model | model not built | | pending | |
| sequencer_bench, sequencer_slack, sequencer_violations, sequencer_leakage | bench and flow not built | | pending | |

The planted fault trim_msbs_swapped (the two upper trim pins swapped at the reference network) locks at 4.5909 MHz in run E and fails frequency_typical. The planted case ota_inputs_crossed is not caught and is listed in signoff/pending.

### Simulation time

Each ngspice run uses one thread. The minutes below are the wall time of each typical run in run E, where eight or more runs shared eight cores, so they are CPU minutes under full load.

| Bench | Simulated time | Minutes, typical |
|---|---|---|
| locked (also each of the 20 mismatch samples) | 58 us | 9 |
| supply, each temperature | 92 us | 15 |
| trim (four or five runs in turn) | 56 us each | 51 for four runs (run F) |
| wake (mid code, then the trimmed code) | 2 x 100 us | 26 for the mid code |
| step | 92 us | 24 |
| powerup | 40 us | 8 |
| powerdown (two entries in one transient) | 52 us | 8 |

A locked run of 60 us takes about 9 CPU minutes, almost four times the 2.5 minutes that the plan allowed, because every time point evaluates 288 PSP devices about 3.5 times. Looser simulator settings that were tried stall (Design notes, section Whole loop). Run E took 128 minutes of wall time on eight cores (7018 s for the specification rows, 680 s for the fault), against the 30 minutes that CI aims at. That figure is too high, because single-bench runs of up to nine more ngspice processes shared the cores for about an hour of it. The sum of the run times suggests about 100 minutes on eight free cores, which is close to the 120 minutes that CI allows.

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
