Crossings of the ranges
=======================

The three sign-off corners pair slow process with cold and low supply, and fast process with hot and high supply. The ranges also allow the other pairings, and we ran each block bench once at four of them, outside CI. The whole locked loop was run at two of them. All figures come from the schematics (no extraction, wire estimates as drawn).

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - R and C
     - Temperature
     - VDDA
   * - ss_cold_hv
     - ss
     - wcs
     - -20 C
     - 1.3 V
   * - ff_hot_lv
     - ff
     - bcs
     - 80 C
     - 1.1 V
   * - ss_rc_bcs
     - ss
     - bcs
     - -20 C
     - 1.1 V
   * - ff_rc_wcs
     - ff
     - wcs
     - 80 C
     - 1.3 V

``benches/blocks/run`` knows these corners by name, together with fast_room (fast_hot at 27 C) for the leakage runs. ``tools/crossings`` runs every block bench at the four crossings and the locked loop at ss_cold_hv and ff_hot_lv, two simulations at a time, in ``build/crossings``. It prints one table with the status of every run. A run fails if ngspice exits with an error, stalls, or leaves a figure of its deck missing or unreadable. ``tools/crossings leakage`` runs the leakage deck at fast_hot and fast_room and the refnet bench at fast_hot. The refnet bench at fast_hot also ran on the export of ae5e622.

Design state
------------

Every block run was made on commit ae5e622. The working tree then held changes to the Makefile, ``benches/blocks/run`` and ``tools/crossings``, and from 16:51 on to the OTA and reference network schematics. The block benches read the netlists of ae5e622 with one exception: the bias bench at ff_hot_lv, ss_rc_bcs and ff_rc_wcs loaded an OTA netlist rebuilt from the edited OTA schematic at 16:58. The OTA only loads IOTA in that bench.

By 17:50 the working tree no longer held a consistent whole loop (``benches/locked.sp`` and ``ribflo/post.py`` were removed, the presets and the sequencer's N_READY had changed, and the OTA schematic was being redesigned with cascode boosters). The whole-loop runs were therefore made on an export of ae5e622 (``git archive``) with its own netlists and sequencer built by ``make all``, to which only ``benches/blocks/run`` and ``benches/leakage.sp`` were added (``tools/crossings --design DIR``). The locked loop runs as ``benches/leakage.sp``, which is the 58 us locked deck of ae5e622 with the off-switch probes added. Each run folder keeps ``git status --short`` and the hash of every netlist in ``state.txt``. Commit 9610bf2, which came after these runs, holds the decks and scripts named here but a different OTA, reference network, preset and sequencer, so none of these figures holds for it without a new run.

Block benches
-------------

Every block bench ran to the end at all four crossings, and every figure of every deck was printed. The output-gate bench logs 16 failed measures at each corner, because its pulse loop asks for more edges than the bench makes. That is the same at the sign-off corners.

.. list-table:: Main block figures at the crossings
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_bcs
     - ff_rc_wcs
   * - IREF (uA)
     - 0.25
     - 0.191
     - 0.336
     - 0.207
     - 0.307
   * - VP from the bias, run temperature (V)
     - 0.2 to 0.45
     - 0.255
     - 0.359
     - 0.220
     - 0.408
   * - Bias start after the ramp (us)
     - 5
     - 14.2
     - 1.3
     - 8.3
     - 3.9
   * - OTA gain (dB)
     - above 70
     - 80.0
     - **69.98**
     - 79.7
     - 70.6
   * - OTA gm (uS)
     -
     - 3.64
     - 4.38
     - 3.87
     - 4.07
   * - OTA offset change 1.1 to 1.3 V (mV)
     - below 0.5
     - 0.016
     - 0.056
     - 0.016
     - 0.036
   * - OTA offset at 0.2 V common mode, change from 0.3 V (mV)
     -
     - 0.00
     - -0.82
     - 0.00
     - -1.20
   * - OTA low swing at 1.1 V (V)
     -
     - 0.158
     - 0.271
     - 0.168
     - 0.254
   * - VCO f at VCTRL = 0, 1.1 V (MHz)
     - about 2
     - 1.47
     - 2.34
     - 2.11
     - 1.64
   * - VCO f at VCTRL = 0.85 V, corner supply (MHz)
     - about 7
     - 5.75
     - 10.4
     - 8.33
     - 6.26
   * - VCTRL for 4 MHz, 1.1 / 1.3 V (V)
     -
     - 0.599 / 0.610
     - 0.260 / 0.291
     - 0.442 / 0.436
     - 0.432 / 0.495
   * - K_V/f, 1.1 / 1.3 V (1/V)
     - 1.5 to 3
     - 1.90 / 1.78
     - 2.32 / 1.96
     - 2.56 / 2.36
     - 1.83 / 1.53
   * - VCO current at 4 MHz (uA)
     - 1.5
     - 1.25
     - 1.29
     - 0.86
     - 2.00
   * - Phase gap, rising / falling CLK (ns)
     - 1 to 3
     - 1.60 / 1.60
     - 1.89 / 1.89
     - 2.36 / 2.36
     - 1.47 / 1.47
   * - CLK_OUT pulses, shortest (ns)
     - whole pulses
     - 20, 124.9
     - 20, 124.9
     - 20, 124.9
     - 20, 124.9
   * - C_S at code 64 (fF)
     -
     - 446.3
     - 370.6
     - 370.4
     - 446.5
   * - Locked f at code 64 from the refnet bench (MHz)
     -
     - 3.241
     - 4.868
     - 4.884
     - 3.246
   * - Code for 4 MHz
     - 22 to 118
     - 19
     - 116
     - 117
     - 19
   * - Largest trim step (%)
     - below 0.6
     - 0.574
     - 0.574
     - 0.593
     - 0.571
   * - Step at the 4 MHz code (%)
     - below 0.6
     - 0.518
     - 0.344
     - 0.346
     - 0.524
   * - Shift of I_N from code 0 to 127 (ppm)
     -
     - 36
     - 188
     - 12
     - 707
   * - C_VN (pF)
     -
     - 5.64
     - 4.66
     - 4.64
     - 5.65

The full table, with every figure of every bench, is printed by ``tools/crossings table``.

What fails or is close
~~~~~~~~~~~~~~~~~~~~~~

- The OTA gain at ff_hot_lv is 69.98 dB, 0.02 dB under the 70 dB of the supply budget. At ff_rc_wcs (ff, 80 C, 1.3 V) it is 70.6 dB, and at the slow crossings about 80 dB, so the loss comes with fast process and 80 C, and 1.1 V takes a little more. We did not isolate the device. The likely cause is the output resistance at 80 C, where the PMOS cascodes MPCA and MPCB have L = 1 um. A longer cascode, or the cascode boosters that the working tree now adds, would restore the margin. The fix was not tried here, and the bench must be run again on the new OTA.
- At 0.2 V input common mode the OTA offset moves by 0.8 mV (ff_hot_lv) and 1.2 mV (ff_rc_wcs), which is 0.27 % and 0.40 % of frequency. The bias puts VP at 0.24 V or more at ff (0.243 V at -20 C and 1.1 V), so the loop does not reach that point at these crossings. The common-mode range of 0.2 to 0.45 V in the architecture holds for the offset only at ss. We propose to state the range at ff as 0.24 to 0.45 V, or to lower the folding nodes, and to run the OTA bench at VP's lowest ff value.
- At ss_rc_bcs, VP is 0.220 V at -20 C, 20 mV above the bottom of the OTA's input range.
- The bias takes 14.2 us to start after the ramp at ss_cold_hv, against the 5 us that the wake-up budget gives it (8.3 us at ss_rc_bcs). The wake-up budget keeps 25 us of margin, and the start-up row (20 us) is still met on this bench. The wake bench has not been run at this crossing.
- At ff_hot_lv the 4 MHz point needs VCTRL = 0.26 V at 1.1 V, while the OTA output reaches only 0.27 V at 1 mV of overdrive. Untrimmed, code 64 locks near 4.87 MHz (VCTRL near 0.35 V), which is inside the swing. After the trim to code 116 the loop would sit at the bottom of the OTA's swing, where its gain falls. A trimmed locked run at ff_hot_lv has not been made. Raising the VCO's offset current at ff, or the trim making the VCO run nearer mid-swing, would move that point up.
- The code for 4 MHz is 19 at the wcs crossings, below the 22 that the architecture expects. It is still inside the 7-bit range, and the step there is 0.52 %.
- The largest trim step is 0.593 % at ss_rc_bcs (code 7), 0.007 % under the 0.6 % budget. That code is not one that the corners need.
- The VCO meets K_V/f everywhere, with the lowest value (1.53 per volt) at ff_rc_wcs and 1.3 V. Its current at 4 MHz at ff_rc_wcs is 2.0 uA, 0.5 uA over its share of the power budget. Power is a row at typical only.
- The VCO reaches only 5.75 MHz at VCTRL = 0.85 V at ss_cold_hv, against about 7 MHz in the architecture. The loop needs 3.24 MHz there at code 64 and 4 MHz after the trim (VCTRL near 0.61 V), so the range is enough.

Power-down at 80 C, per block
-----------------------------

.. list-table:: Power-down current at ff and 80 C, block benches (nA)
   :header-rows: 1

   * - Block
     - ff_hot_lv
     - ff_rc_wcs
   * - bias
     - 1.59
     - 1.79
   * - reference network
     - 2.19
     - 3.49
   * - OTA
     - 3.48
     - 3.78
   * - VCO
     - 2.66
     - 2.81
   * - phases
     - 0.81
     - 0.82
   * - output gate
     - 1.26
     - 1.40
   * - total
     - 12.0
     - 14.1

The analog blocks (bias, reference network, OTA and VCO) draw 9.9 and 11.9 nA against their 15 nA share, the phases and the output gate 2.1 and 2.2 nA against 10 nA. Both crossings are far below the 50 nA limit. The sign-off corner fast_hot (bcs, 1.3 V) sits between the two crossings for every block except the reference network, whose bench leaks more with wcs capacitors. The whole-macro power-down deck was not run at fast_hot here (see below).

Whole loop at the crossings
---------------------------

The locked loop ran for 58 us from the locked preset of ae5e622, at the mid code (64), and its frequency was taken as the locked bench takes it (the last 8 us window, accepted where the window before it agrees within 0.02 %).

.. list-table:: Locked loop at code 64
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
   * - Status
     - failed (CLK_OUT held low)
     - ok
   * - CLK, last window (MHz)
     - 3.2497
     - 4.8973
   * - CLK_OUT, last window (MHz)
     - no clock
     - 4.8973
   * - Refnet bench estimate, f_lock_e (MHz)
     - 3.2409
     - 4.8683
   * - Power, last 8 us (uW)
     - 5.57
     - 8.38
   * - 5 us windows from 30 to 55 us (MHz)
     - 3.2481 to 3.2497
     - 4.8966 to 4.8974
   * - Branch current I_N (uA)
     - 0.732
     - 1.261

- The loop locks at both crossings, approaching from the preset without a stall, and settles to 0.01 % within about 40 us. The locked frequency lies within 0.3 % and 0.6 % of the estimate that the refnet bench gives from C_S, R and e at the same crossing.
- At ss_cold_hv CLK_OUT stays low for the whole run, so the run fails the locked bench's own check that CLK_OUT carries the clock in the last window. CLK makes 189 rising edges in 58 us, and the sequencer of ae5e622 waits N_READY = 160 cycles after RST_N rises, which comes after the bias start (14.2 us on the bias bench at this crossing). READY therefore rises after about 63 us. This is a limit of the bench length and not of the circuit, and the wake-up limit of 100 us is not reached. The working tree has since set N_READY to 120 and shortened the locked run, which makes this case tighter at this crossing. We propose that the locked run at a slow corner end only after READY, or that the wake bench be run at ss_cold_hv.
- Untrimmed, the mid code runs at 3.25 and 4.90 MHz, as the R and C corners set it. The trim brings both to 4 MHz (codes 19 and 116 from the refnet bench). Trimmed whole-loop runs were not made at the crossings.

A first attempt at 17:52 ran the same deck at fast_hot and fast_room on the working tree of that moment (OTA redesign in progress, new presets, N_READY = 120). In both runs CLK rose to 7.85 and 7.87 MHz, near the top of the VCO range, and stayed there, and CLK_OUT never switched. Those runs were discarded. The reference-network schematic was then being changed to the drawn unit array, whose fixed part of C_S is smaller because the drawn wiring supplies the rest, so a schematic run of that state locks near 7 MHz. The same decks must be run again on the next commit.

Hot switch leakage
------------------

While the loop runs, each C_S node spends one half period on VN. In that half the off discharge switch of that capacitor (MB1 or MB2) and one off stack per trim bit draw from VN, and the off connect switch of the other capacitor (MA2 or MA1) draws from VN into the node that its discharge switch holds at VSS. The PD discharge stack MDNA draws from VN at all times. VP carries the matching PD stack MDPA and the two dummies MLP1 and MLP2A/B. ``benches/leakage.sp`` saves the channel current of each of these devices and averages it over the last 8 us. A switch counts only while the other phase is fully high, so packet currents and edges stay out of the average. Junction and gate currents of these devices are in the fA range at 80 C and are left out.

The frequency moves by the net off current on VN less that on VP, taken as a share of the branch current. A positive net current on VN lowers the frequency.

.. list-table:: Off-switch currents in the locked loop, code 64 (nA)
   :header-rows: 1

   * - Current
     - fast_hot
     - fast_room
     - ff_hot_lv
     - ss_cold_hv
   * - VN, PD stack MDNA
     - 0.107
     - 0.010
     - 0.106
     - 0.0001
   * - VN, off MA and MB switches
     - 0.484
     - 0.045
     - 0.465
     - 0.0000
   * - VN, off trim stacks
     - 1.047
     - 0.111
     - 1.022
     - 0.0000
   * - VN, total
     - 1.638
     - 0.166
     - 1.593
     - 0.0001
   * - VP, PD stack MDPA
     - 0.107
     - 0.010
     - 0.106
     - 0.0001
   * - VP, dummies MLP1 and MLP2A
     - 1.361
     - 0.128
     - 1.334
     - 0.0000
   * - VP, total
     - 1.468
     - 0.138
     - 1.440
     - 0.0001
   * - Net, VN less VP
     - 0.170
     - 0.028
     - 0.152
     - 0.0000
   * - Share of 1 uA (% of f)
     - -0.017
     - -0.003
     - -0.015
     - 0.000
   * - I_N (uA)
     - 1.383
     - 1.131
     - 1.261
     - 0.732
   * - Share of I_N (% of f)
     - -0.012
     - -0.003
     - -0.012
     - 0.000
   * - Locked f (MHz)
     - 4.88885
     - 4.90012
     - 4.89730
     - 3.24973

fast_hot is ff, bcs, 80 C and 1.3 V, fast_room the same at 27 C.

- The VP dummies take up 90 % of the off current on VN at 80 C. The residue is 0.17 nA at fast_hot. On VN the off switches (0.48 nA) and the off trim stacks (1.05 nA) draw 1.53 nA, against 1.36 nA in the two VP dummies. The dummies were not probed one by one, so it is not known which of them falls short.
- From 27 to 80 C at fast process the locked frequency falls by 0.230 % (4.90012 to 4.88885 MHz, untrimmed, code 64). The net off current changes by 0.141 nA, which is 0.014 % of frequency against the 1 uA branch (0.010 % against the 1.38 uA that the branch carries at fast_hot). Switch leakage is therefore about 6 % of the frequency change between 27 and 80 C at this corner, and well inside the 0.2 % that the temperature budget leaves for offset drift, t_gap and this residue.
- At ss_cold_hv the off currents are in the fA range and do not matter.
- The mirror outputs I_N and I_P agree within 2 pA in every run, so the leakage cannot be read from their difference. The cascoded outputs hold their currents whatever is drawn from VN and VP.
- About 12 % more off width in the VP dummies (for example one more finger on MLP2A/B) would bring the residue near zero at code 64. The trim stacks leak according to the code, so the cancellation can be exact at one code only. We did not try this change.

The refnet bench at fast_hot gives the part of the VN leakage that follows the trim code. From code 0 to code 127 the current that VN draws at 0.3 V rises by 0.774 nA, which is 457 ppm of that bench's I_N (1.69 uA) and 0.077 % of frequency against a 1 uA branch. VP carries no trim, so this part is not cancelled and shows up as a code-dependent error of up to 0.08 % at 80 C on fast process. It is 188 ppm at ff_hot_lv and 707 ppm at ff_rc_wcs on the same bench. The codes that fast_hot needs (about 116) sit near the top of that range.

Runs not made
-------------

- The power-down deck of the whole macro was not run at fast_hot, and the six block benches were not run at fast_hot. The per-block power-down figures above come from the two ff crossings at 80 C.
- No trimmed whole-loop run was made at a crossing, and the wake and power-up benches were not run there.
- The block benches ran on the netlists of ae5e622, before the OTA redesign and the refnet changes of the working tree. The OTA bench in particular must be run again at ff_hot_lv on the new OTA.
