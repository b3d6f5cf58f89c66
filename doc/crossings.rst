Crossings of the ranges
=======================

The three sign-off corners pair slow process with cold and low supply, and fast process with hot and high supply. The ranges also allow the other pairings, and we ran each block bench once at four of them, outside CI. The whole locked loop runs at two of them in the sign-off's supply bench. The block benches take the OTA and the reference network extracted (capacitance only) and the other blocks as schematics with their wire estimates; the switch-leakage section is an earlier schematic run, as it says.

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

``benches/blocks/run`` knows these corners by name, together with fast_room (fast_hot at 27 C) for the leakage runs. ``tools/crossings`` (``make crossings``) extracts the drawn blocks and runs every block bench at the four crossings, two simulations at a time, in ``build/crossings``; ``tools/crossings loop`` runs the schematic locked deck at ss_cold_hv and ff_hot_lv. It prints one table with the status of every run. A run fails if ngspice exits with an error, stalls, or leaves a figure of its deck missing or unreadable. ``tools/crossings leakage`` runs the leakage deck at fast_hot and fast_room and the refnet bench at fast_hot. The refnet bench at fast_hot also ran on the export of ae5e622.

Design state
------------

Run B made the block benches on the present circuit: the refnet, OTA and bias benches on commit f000e46 with the changes to ``benches/blocks/run``, ``tools/crossings`` and the Makefile that let the block benches take extracted cells, and the phases, output-gate and VCO benches on commit 9c0eed1 with stored lock states, documents and the setup script changed in the working tree; their schematics are those of f000e46. ``tools/crossings`` first runs ``signoff extract`` on the sign-off configuration and gives the extracted OTA and reference network to every block bench in place of their schematics (``DRAWN`` in ``benches/blocks/run``), so the refnet bench simulates the drawn array with its wiring, and the bias bench the drawn OTA as its IOTA load. The other four blocks are schematics with their estimated wire loads. Each run folder keeps ``git status --short`` and the hash of every netlist, extracted ones too, in ``state.txt``.

A first pass of run B gave the schematic reference network to every bench, as the tool did before. The schematic holds only the drawn array's units, without the wiring that the drawn array adds, so it gives C_S = 238 fF at code 64 at ss_cold_hv against 427 fF extracted, and the locked deck there rose from 2.97 to 6.17 MHz in 58 us towards a lock near 6.2 MHz without settling. That is why the block benches now take the extracted cells. The refnet bench figures of that pass are not used.

Block benches
-------------

Every block bench ran to the end at all four crossings, and every figure of every deck was printed. The output-gate bench logs 16 failed measures at each corner, because its pulse loop asks for more edges than the bench makes. That is the same at the sign-off corners.

.. list-table:: Main block figures at the crossings (run B; OTA and reference network extracted)
   :header-rows: 1

   * - Figure
     - Limit or budget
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
     - 20 (bias_startup)
     - 14.16
     - 1.27
     - 8.27
     - 3.86
   * - OTA gain (dB)
     - 66 (ota_gain)
     - 95.6
     - 76.6
     - 93.0
     - 76.4
   * - OTA gm (uS)
     -
     - 3.66
     - 4.44
     - 3.90
     - 4.11
   * - OTA offset, 1.1 / 1.3 V (uV)
     -
     - 2.8 / 0.8
     - 80.6 / 70.3
     - 3.4 / 1.3
     - 87.8 / 76.2
   * - OTA offset at the low / high common mode (uV)
     -
     - 0.8 / 0.7
     - 82.0 / 79.1
     - 3.4 / 3.3
     - 77.6 / 74.6
   * - OTA output swing, low / high (V)
     -
     - 0.094 / 1.006
     - 0.135 / 0.937
     - 0.097 / 1.001
     - 0.131 / 0.942
   * - VCO f at VCTRL = 0, 1.1 V (MHz)
     - about 2
     - 1.47
     - 2.34
     - 2.11
     - 1.64
   * - VCO f at the top of VCTRL, corner supply (MHz)
     - about 7
     - 5.75
     - 10.38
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
   * - C_S at code 0 / 64 / 127 (fF)
     -
     - 316.8 / 426.6 / 536.9
     - 297.9 / 387.6 / 477.5
     - 298.7 / 388.3 / 477.8
     - 316.0 / 425.9 / 536.4
   * - Locked f at code 64 from the refnet bench (MHz)
     -
     - 3.397
     - 4.649
     - 4.652
     - 3.410
   * - Code for 4 MHz
     - 0 to 127
     - 25
     - 107
     - 108
     - 26
   * - Largest rise / fall between adjacent codes (%)
     - 1.0 (refnet_trim_step)
     - 0.676 / 0.838
     - 0.631 / 0.868
     - 0.649 / 0.772
     - 0.682 / 0.885
   * - Step at the 4 MHz code (%)
     -
     - 0.560
     - 0.424
     - 0.291
     - 0.593
   * - Shift of I_N from code 0 to 127 (ppm)
     -
     - 35
     - 187
     - 12
     - 706
   * - C_VN (pF)
     -
     - 5.68
     - 4.69
     - 4.68
     - 5.68

The full table, with every figure of every bench, is printed by ``tools/crossings table``.

What fails or is close
~~~~~~~~~~~~~~~~~~~~~~

- No block misses a row or a budget of its own at any crossing.
- The refnet block bench builds its table of the 128 codes from single-bit weights (codes 1, 2, 4 to 64, each measured alone) and reads the steps from that table. Its largest fall, 0.77 to 0.89 %, is from code 63 to 64, where the weights of TRIM0 to TRIM5 add up to 3.6 to 3.8 fF more than TRIM6's. The superposed table overstates C_S at code 127 by 3.0 to 3.1 fF, because it leaves out the coupling between bit nodes that only counts while one bit of a pair is on (design notes, Reference network layout). The sign-off refnet bench, which measures every code itself, gives 0.34 % down at that step at typical (signoff/pending, trim-monotonic). The 128-code bench was not run at the crossings. Even the superposed estimate stays under the 1.0 % of refnet_trim_step in magnitude at every crossing.
- VP at ss_rc_bcs is 0.220 V at -20 C, 20 mV above the bottom of the OTA's input range. The OTA offset does not move between the low and high common mode there (3.4 and 3.3 uV).
- The bias takes 14.2 us to start after the ramp at ss_cold_hv (20 us is the row's limit), and 8.3 us at ss_rc_bcs.
- At ff_hot_lv the 4 MHz point needs VCTRL = 0.26 V at 1.1 V, and the OTA output reaches down to 0.135 V there with 76.6 dB of gain, so the trimmed loop keeps its gain at the bottom of its range (R6 of the design review).
- The OTA draws 10.5 and 11.0 nA in power-down at the two ff crossings at 80 C, the largest share of the macro's power-down current (below).
- The VCO reaches only 5.75 MHz at the top of VCTRL at ss_cold_hv. The loop needs 3.40 MHz there at code 64 and 4 MHz after the trim (VCTRL near 0.61 V), so the range is enough.

Power-down at 80 C, per block
-----------------------------

.. list-table:: Power-down current at ff and 80 C, block benches, run B (nA)
   :header-rows: 1

   * - Block
     - ff_hot_lv
     - ff_rc_wcs
   * - bias
     - 1.59
     - 1.79
   * - reference network (extracted)
     - 2.09
     - 3.32
   * - OTA (extracted)
     - 10.51
     - 10.98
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
     - 18.9
     - 21.1

Both crossings stay far below the 50 nA of powerdown_current. These are separate block benches added up; the sign-off powerdown bench of the whole macro holds the row at the three corners.

Whole loop at the crossings
---------------------------

The supply bench of the sign-off runs the locked loop at code 64 at both supplies and three temperatures at every corner, from stored lock states, with the OTA and the reference network extracted. Two of its points are the whole-loop crossings: slow_cold at -20 C and 1.3 V is ss_cold_hv, and fast_hot at 80 C and 1.1 V is ff_hot_lv. In run U (README) the loop locks at both, at 3.4065 MHz at ss_cold_hv and 4.6776 MHz at ff_hot_lv, within 0.3 and 0.6 % of the refnet bench's estimates at the same crossings (3.3965 and 4.6487 MHz, run B), and these points meet supply_change (0.167 % at slow_cold and -20 C, 0.138 % at fast_hot and 80 C).

The schematic locked deck of ``tools/crossings loop`` (``benches/leakage.sp``) probes schematic devices by name, so it runs the schematic reference network, whose locked frequency is not the drawn one's (above); it is kept for the switch-leakage probes and was not used for the crossings of the present circuit.

Hot switch leakage
------------------

The figures of this section were taken on commit ae5e622, before the drawn blocks and the gain-boosted OTA, with the schematic reference network and the locked deck of that commit. The switches and trim stacks on VN and the dummies on VP have kept their sizes since, but these runs were not repeated on the present circuit, whose reference network locks near 6 MHz as a schematic (above).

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

- No trimmed whole-loop run was made at a crossing, and the wake and power-up benches were not run there. The whole loop at the crossings is the supply bench's locked run at code 64.
- The refnet bench that measures every one of the 128 codes (the sign-off bench) was not run at the crossings.
- The switch-leakage decks were not run on the present circuit (above).
