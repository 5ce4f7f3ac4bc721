Best code on transistors
========================

Records of ``make best-code``, the stand-in for the tester procedure until the model exists. Every run is on the chain with the extracted bandstop core (the other blocks schematic), 400 MHz LO, the leakage at -3 dBm, no mismatch. Written from the runs' logs; failures are kept. No locked row is met by these records. Those under R_O of 80 ohm and R_L of 8 kohm predate the plain benches: the store, nice levels and time-outs that they mention are gone, and their chain runs stepped at a 100 ps ceiling, which reads fast_hot under the leakage about half a dB off (design notes, Step control of the chain transients).

Method: the bandstop bench's notch offset at code 16 and at a second code, the code k that puts the notch at LO + 40 MHz (linear between the two), then the chain's notch bench at k - 1, k and k + 1 side by side, moved one code towards the higher rejection where the best is at an edge, and the blocker bench at the best code.

Stronger gb drivers
-------------------

``make best-code CORNER=slow_cold`` and ``make best-code CORNER=slow_cold TEMP=85`` on the netlist of commit 1913e80 (the gb branch of Bandstop gates at slow_hot, design notes), 2026-12-23, at the 10 ps ceiling of the plain benches. The previous netlist was run again at the two best codes for comparison (notch and blocker benches in scratch copies with the earlier clkbuf, signoff sim, same day).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - rejection by code
     - best code, codes to either end
     - compression and peak at X at the best code
     - previous netlist at that code
   * - slow_cold, -40 C
     - 17: 41.44, 18: 41.69, 19: 41.84, 20: 41.85, 21: 41.70 dB
     - 20; 20 and 11
     - 0.39 dB, 0.234 V (rejection of the leakage 42.24 dB)
     - 42.21 dB
   * - slow_cold, 85 C
     - 24: 37.06, 25: 37.24, 26: 37.31, 27: 37.34, 28: 37.33 dB
     - 27; 27 and 4
     - 0.62 dB, 0.283 V (rejection of the leakage 37.96 dB)
     - 37.47 dB; 0.68 dB, 0.285 V

The best codes are those of the previous netlist, and the faster gb edges cost 0.36 dB of rejection at slow_cold and 0.13 dB at slow_cold 85 C, which stays under the 38 dB aimed for. The other corners and crossings were not run again on this netlist.

R_O of 80 ohm and R_L of 8 kohm
-------------------------------

Chain windows on the netlist of commit 725c9c9 (extracted core of layout 4, R_O of 80 ohm, R_L of 8 kohm), ``make best-code CORNER=... [TEMP=...] CENTRE=k [CROSSED=1]``, 2026-12-21 and 22, started around the best code on layout 4 with R_O of 107 ohm and, at the crossings, around the code that the crossed bandstop bench's notch points to plus one. The first windows ran at nice 19 beside the clean-clone CI run; three of them (slow_cold, slow_cold 85 C, fast_hot -40 C) passed the notch bench's 150-minute time-out waiting for a core and were started again, reading the runs that the store already held. At slow_rc_low and fast_rc_high the first centres (17 and 16) lay far from the notch (the crossed bandstop bench puts it at LO + 49.5 and 32.9 MHz at code 16), so those windows were stopped and started again at 10 and 26. Written from each run's command log; a window or blocker run not finished when this record was written is marked so.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - rejection by code
     - best code, codes to either end
     - compression and peak at X at the best code
   * - tt, 27 C
     - 16: 41.86, 17: 41.99, 18: 41.97 dB
     - 17; 17 and 14
     - 0.49 dB, 0.324 V (rejection of the leakage 42.48 dB)
   * - slow_cold, -40 C
     - 19: 42.13, 20: 42.15, 21: 42.00 dB
     - 20; 20 and 11
     - 0.47 dB, 0.257 V (rejection of the leakage 42.62 dB)
   * - fast_hot, 85 C
     - 14: 39.33, 15: 39.17, 16: 39.41, 17: 39.24 dB
     - 16; 16 and 15
     - 0.74 dB, 0.314 V (rejection of the leakage 40.16 dB)
   * - slow_cold, 85 C
     - 26: 37.44, 27: 37.48, 28: 37.45 dB
     - 27; 27 and 4
     - 0.72 dB, 0.294 V (rejection of the leakage 38.20 dB)
   * - fast_hot, -40 C
     - 8: 46.57, 9: 46.82, 10: 46.41 dB
     - 9; 9 and 22 (the window's highest; best_code.py had not ended)
     - not run
   * - slow_hot (ss, 1.7 V, 85 C, RC high)
     - 25: 37.34, 26: 37.44, 27: 37.48, 28: 37.45 dB
     - 27; 27 and 4 (the window's highest; best_code.py had not ended)
     - not run
   * - fast_cold (ff, 1.9 V, -40 C, RC low)
     - 7: 46.07, 8: 46.57, 9: 46.82 dB
     - not decided: highest so far 9, at the edge of the codes run
     - not run
   * - fast_hot_low_supply (ff, 1.7 V, 85 C, RC low)
     - 13: 38.02, 14: 37.51, 15: 38.26, 16: 37.68 dB
     - 15; 15 and 16 (the window's highest; best_code.py had not ended)
     - not run
   * - slow_cold_high_supply (ss, 1.9 V, -40 C, RC high)
     - 18: 44.02, 19: 44.15, 20: 44.26, 21: 44.03 dB
     - 20; 20 and 11
     - 0.55 dB, 0.302 V (rejection of the leakage 44.82 dB)
   * - slow_rc_low (ss, 1.8 V, 27 C, RC low)
     - 9: 40.07, 10: 40.43, 11: 40.24, 17: 36.36 dB
     - 10; 10 and 21
     - 0.39 dB, 0.387 V (rejection of the leakage 40.82 dB)
   * - fast_rc_high (ff, 1.8 V, 27 C, RC high)
     - 16: 40.18, 25: 43.44, 26: 43.52, 27: 43.64, 28: 43.60 dB
     - 27; 27 and 4 (the window's highest; best_code.py had not ended)
     - not run

At the best code of its window tt reads 41.99 dB (code 17), slow_cold 42.15 dB (code 20) and fast_hot 39.41 dB (code 16): the three locked corners keep at least 38 dB. slow_cold at 85 C reads 37.48 dB at code 27, under the 38 dB aimed for, with 4 codes to the upper end; layout 4 with R_O of 107 ohm gave 38.37 dB there, and the 0.9 dB is the price of the gain rows (design notes, Rejection after the gain change). fast_hot at -40 C reads 46.82 dB at code 9, 9 codes from the lower end. At the crossings slow_cold_high_supply reads 44.26 dB (code 20), fast_rc_high 43.64 dB (code 27), slow_rc_low 40.43 dB (code 10), fast_hot_low_supply 38.26 dB (code 15), fast_cold 46.82 dB at the upper edge of its window (code 9), and slow_hot 37.48 dB at code 27: slow_hot misses the 38 dB aimed for. Every decided code keeps at least 4 codes from either end. The rejection is not monotonic near the best code at fast_hot (code 15) and fast_hot_low_supply (code 14), see the design notes. The passband tone compresses 0.49 dB at tt, 0.47 dB at slow_cold, 0.74 dB at fast_hot and 0.72 dB at slow_cold 85 C (over the 0.7 dB aimed for, under the compression row's 1 dB), 0.55 dB at slow_cold_high_supply and 0.39 dB at slow_rc_low. The window at fast_cold and the blocker bench at fast_hot -40 C and at four crossings were stopped unfinished when this record was written; the table marks them.

Blocker bench over the eight seeds
----------------------------------

``make blocker-seeds`` on commit 725c9c9 (R_O of 80 ohm, R_L of 8 kohm, extracted core of layout 4), tt, 400 MHz LO, code 16, 2026-12-22: its signoff sim command with -j 8 in place of -j 2, in the folder of that commit's clean-clone CI run, so that the eight notch runs were read from the CI's store (the same run keys) and only the eight passband runs were simulated. Written from seed_figures.py's table. No seed misses the compression row's 1 dB.

.. list-table::
   :header-rows: 1

   * - seed
     - compression, dB
     - rejection of the leakage, dB
     - least switch gate drive, V
     - peak at X, V
     - peak at a switched node, V
   * - 1
     - 0.4595
     - 42.29
     - 0.9286
     - 0.2861
     - 0.1789
   * - 2
     - 0.4512
     - 42.24
     - 0.9238
     - 0.2909
     - 0.1795
   * - 3
     - 0.4597
     - 42.35
     - 0.9244
     - 0.2891
     - 0.1791
   * - 4
     - 0.4584
     - 42.35
     - 0.9247
     - 0.2888
     - 0.1792
   * - 5
     - 0.4613
     - 42.36
     - 0.9254
     - 0.2931
     - 0.1797
   * - 6
     - 0.4642
     - 42.35
     - 0.9363
     - 0.2926
     - 0.1794
   * - 7
     - 0.4501
     - 42.23
     - 0.9273
     - 0.2903
     - 0.1795
   * - 8
     - 0.4538
     - 42.20
     - 0.9298
     - 0.2936
     - 0.1791

Layout 4, R_O of 107 ohm and R_L of 4 kohm
------------------------------------------

Chain windows on the extracted core of layout 4 (``make best-code CORNER=... [TEMP=...] CENTRE=k``, 2026-12-21), each started one code above the first core's coarse pick, since under the leakage the best code lay above it there. Runs that waited for a core while the clean-clone CI run had the machine passed the notch bench's 150-minute time-out; those windows were started again around their best code, and a run that the store already held was read from it. The notch run at code 16 is also the CI run's own notch deck at that corner (the same run key).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - rejection by code
     - best code, codes to either end
     - compression and peak at X at the best code
   * - tt, 27 C
     - 15: 42.37, 16: 42.74, 17: 42.94, 18: 42.81, 19: 42.62 dB
     - 17; 17 and 14
     - not reached: the run at code 16 (a move back from the window's lower edge) and the blocker bench were still running when the session ended; the CI run's notch deck gives 42.74 dB at code 16
   * - slow_cold, -40 C
     - 19: 43.01, 20: 43.08, 21: 42.91 dB
     - 20; 20 and 11
     - 0.47 dB, 0.258 V (blocker bench, rejection of the leakage 43.55 dB)
   * - fast_hot, 85 C
     - 13: 39.84, 14: 40.06, 15: 40.11, 16: 40.09 dB
     - 15; 15 and 16
     - 1.02 dB, 0.312 V (rejection of the leakage 41.13 dB): over the compression row's 1 dB; 0.76 dB at code 16 (clean-clone CI run of 5a47ee0)
   * - slow_cold, 85 C
     - 25: 38.25, 26: 38.34, 27: 38.37, 28: 38.34 dB
     - 27; 27 and 4
     - 0.72 dB, 0.295 V (rejection of the leakage 39.09 dB)
   * - fast_hot, -40 C
     - 7: 46.87, 9: 47.39 dB; codes 8 and 10 still running when the session ended
     - not decided
     - not run

Every corner and temperature extreme run gives at least 38 dB at its best code: fast_hot keeps 40.1 dB and slow_cold at 85 C 38.4 dB, the least; fast_hot at -40 C is not decided. The rejection varies by less than 0.6 dB over three codes around the best one, so the pick is flat. At slow_cold 85 C the best code leaves 4 codes to the upper end, more than the 3 aimed for. At fast_hot the passband tone compresses 1.02 dB at code 15 against 0.76 dB at code 16 with the same swing at X (0.31 V): code 15 switches on groups 0 to 3 and code 16 group 4 alone, and the cause of the difference was not looked into. It misses both the 0.7 dB aimed for and the compression row's 1 dB, and slow_cold at 85 C reads 0.72 dB. The crossed corners, the blocker at tt and the window at fast_hot -40 C were not finished on layout 4.

Coarse pick, first drawn core
-----------------------------

Bandstop bench, extracted core.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - notch at code 16
     - second code, notch
     - code of LO + 40 MHz
     - codes to either end
   * - tt, 27 C
     - LO + 40.47 MHz
     - 20, 44.42 MHz
     - 15.53
     - 15.5 and 15.5
   * - slow_cold, -40 C
     - LO + 37.89 MHz
     - 20, 41.62 MHz
     - 18.26
     - 18.3 and 12.7
   * - fast_hot, 85 C
     - LO + 43.81 MHz
     - 12, 39.62 MHz
     - 12.36
     - 12.4 and 18.6
   * - slow_cold, 85 C
     - LO + 32.62 MHz
     - 25, 39.87 MHz
     - 25.16
     - 25.2 and 5.8
   * - fast_hot, -40 C
     - LO + 52.02 MHz
     - 7, 40.56 MHz
     - 6.56
     - 6.6 and 24.4

The notch moves 0.81 MHz a code at slow_cold 85 C, 0.99 at tt and 1.27 at fast_hot -40 C, inside the 1.7 MHz allowed, and both temperature extremes keep more than 3 codes from either end.

Chain at the codes around the pick, first drawn core
----------------------------------------------------

Notch bench, extracted core: rejection of the leakage tone against the passband tone in one run.

.. list-table::
   :header-rows: 1

   * - corner
     - codes run
     - rejection
     - result
   * - slow_cold, -40 C
     - 17, 18, 19
     - 42.44, 42.75, 43.04 dB
     - best at the window's upper edge; the run at code 20 was stopped unfinished
   * - fast_hot, 85 C
     - 11, 12, 13
     - 39.56, 39.91, 40.15 dB
     - best at the window's upper edge; the run at code 14 was stopped unfinished
   * - tt, slow_cold 85 C, fast_hot -40 C
     - 15 to 17, 24 to 26, 6 to 8
     - none
     - failed: each run passed the notch bench's 45-minute time-out with about twenty runs on eight cores

Under the leakage the rejection still rises at the window's upper edge at slow_cold and fast_hot, so the best code lies at least one code above the small-signal pick, as the design review's case S2 predicts. The blocker bench was run by hand at the windows' best codes so far (signoff sim, extracted core, 2026-12-20): at fast_hot code 13 the passband tone compresses 0.86 dB with 0.29 V peak at X and the leakage itself is rejected by 41.0 dB; at slow_cold code 19, 0.43 dB, 0.23 V and 43.4 dB. fast_hot misses the 0.7 dB aimed for. The blocker bench at a best code from the full method was not reached. The records at tt and at the temperature extremes, the moves past the window edges and the crossed corners stay open on the pending list.
