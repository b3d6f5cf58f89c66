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

RESULTS_TABLE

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
