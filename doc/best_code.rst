Best code on transistors
========================

Records of ``make best-code``, the stand-in for the tester procedure until the model exists. Every run is on the chain with the extracted bandstop core (the other blocks schematic), 400 MHz LO, the leakage at -3 dBm, no mismatch. Written from the runs' logs; failures are kept. No locked row is met by these records.

Method: the bandstop bench's notch offset at code 16 and at a second code, the code k that puts the notch at LO + 40 MHz (linear between the two), then the chain's notch bench at k - 1, k and k + 1 side by side, moved one code towards the higher rejection where the best is at an edge, and the blocker bench at the best code.

Layout 4
--------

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
