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
- The supply bench steps VDDA from 1.1 to 1.3 V in 5 us. In run E the frequency first rises by about 1 %, then falls by up to 7 % for about 15 us, and is still moving by 0.04 to 0.2 % between the windows that end 40 us after the step, so the bench makes a figure at one of the nine points only (0.111 % at fast_hot and 27 C). The 4 us windows just before the step and at the end of the run differ by about 0.16 % at typical and 27 C, a figure that the settling check does not accept. The cause of the large dip is not found yet, and the bench was shortened in the same change that made the loop faster, which left too little time after the step.
