Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (S1 and S2). Each finding is kept below with its failing case, its severity, the fix and the test or run that covers it. Runs are named by their bench and corner, and each figure says whether it comes from the schematic or from the extracted bandstop core. R1 to R9 and S1, S2 are the review of the plan with the first chain's figures (schematic); R10 to R21 are the review of the first chain, with the resized chain's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - Bandstop switches DC-coupled to the inverters' trip point have almost no overdrive at slow_cold, and a 0.32 V blocker crest turns them off.
     - high
     - X is AC-coupled to the bandstop. The switched nodes, Y and bpf_out sit at 0.45 V, held by the gm cells' CMFB and by R_L to vcm. The switches are lvt devices.
     - The blocker bench prints the lowest gate-source voltage of a conducting bandstop switch under the leakage (switch_vgs_min_v) and the compression at every corner. At code 16 the lowest gate-source voltage of a conducting switch under the leakage is 0.92 V at slow_cold, 0.96 V at tt and 1.04 V at fast_hot. The bench prints no threshold yet, so the 0.3 V overdrive is not shown directly. The compression is 1.08 dB at slow_cold, 1.71 dB at tt and 1.78 dB at fast_hot, above the 1 dB of the specification, and open (signoff/pending).
   * - R2
     - With C_n from each switched node to Y, the notch moves by G/(2 pi C_n), twice the first plan's figure.
     - high
     - C2 of the specification is C_n/2, so 40 MHz needs 0.25 mS of G per pF of C_n. The sign for the upper side is wired into the bandstop.
     - Transient tone sweep of the bandstop block bench at tt, code 16. The notch sits at LO + 40.6 MHz at code 16, above the LO as wired (``make sweep-notch``).
   * - R3
     - Switch, gm cell and wiring capacitance on the switched nodes moves the notch by one to two codes, so a model of C_n and G alone picks the wrong code.
     - high
     - The model fits the total switched-node capacitance from the bandstop's own notch offset at two codes per corner, and trim_confirmed bounds the loss at the chosen code against codes k - 1 and k + 1.
     - Not built yet: the model, its characterisation and the confirm bench at the trimmed code. The confirm bench runs at code 16 now and prints loss_untrimmed_db.
   * - R4
     - A tail-fed pair cannot carry the notch current of a -3 dBm blocker within the planned power.
     - high
     - The loop is raised above 300 ohm so that C_n is about 5 pF, and the gm cells are degenerated units with a tail of about twice their peak current (S1).
     - On the first chain the blocker bench printed the peak drain-current swing of a gm unit over its tail current: 0.53 of its resting current at tt, 0.55 at slow_cold and 0.48 at fast_hot (schematic), so each tail carried about twice its peak output current. The resized units carry 30 uA a side; the blocker bench now prints the swing on a switched node (node_peak_v) and at X (x_peak_v) instead, and the compression at every corner.
   * - R5
     - A DAC linear in G over 0.65 to 1.45 steps the notch 1.5 MHz a code at the low end, and a 3 MHz notch loses up to 4.8 dB for half a code.
     - medium
     - The code switches unit groups so that G follows 30 + code (S1). From the law, a step is 1/46 of G at code 16, about 0.85 MHz, and 1/30 at code 0, about 1.3 MHz (computed, not simulated); the bandstop block bench gives 0.77 MHz a code on average from code 0 to 31 at tt. The notch is far wider than 5 MHz at half depth.
     - Bandstop block bench at codes 0, 16 and 31 at tt (first chain, schematic). The resized core is judged by ``make best-code``, which runs the chain at three neighbouring codes around a coarse pick, not by a sweep of all codes (Best code on transistors).
   * - R6
     - The locked corners pair cold with capacitors high and hot with capacitors low, which hides the spread of gm/C2.
     - medium
     - G follows the poly resistors of the degenerated units, so the spread is that of R_poly times C_MIM. trim_range and notch_centre run at -40, 27 and 85 C on the model.
     - Not built yet: the model-only trim bench. The crossed corners are run once outside CI with the corner work.
   * - R7
     - The locked rows need about 72 chain transients, and one may take 8 CPU minutes.
     - medium
     - Chain transients are 1.5 us, notch runs once with both tones, confirm reads a 0.5 us window, and the count is redone from the measured time.
     - One transient of 1.5 us at tt takes about 7 CPU minutes on an idle core with ngspice's default tolerances and 6.3 with the looser ones now used (plain ngspice runs), and 12 to 15 minutes of wall time with eight runs side by side. A CI run holds 9 passband, 11 notch, 6 blocker and 3 ring-down transients of 1.5 us, 9 confirm transients of 1 us, 3 startup runs of 9.05 us at 250 MHz (about 20 to 30 minutes each), 36 .ac runs and one passband run for the planted fault, about 45 transients of 1.5 us in all. The clean-clone CI run took 65 minutes on 8 cores (3887 s for ``make test``), inside 120 but above the 30 aimed for. On a 2-core machine it would take about four times as long, so the model must take over the long records as it is built.
   * - R8
     - A startup run that takes its final value from its own end cannot fail.
     - medium
     - The supply ramps in 1 us and the run goes on for 8.05 us more. Each node is averaged over LO periods, its final value is the mean of the last microsecond, and a node whose two halves of that microsecond differ by more than 0.5 % gives the run length as its figure.
     - The startup bench, and the settling tests of the measurement code in tests/test_measure.py: a known settling time with ripple (test_settle_known_time_and_ripple_ignored), a node still moving (test_settle_reports_a_node_still_moving) and a run too short (test_settle_needs_eight_microseconds). The planted slow bias node is not built (design review R19). Startup bench, extracted core: 8.05 us at slow_cold before the vcm fix (design notes, Slow common mode at start-up); the clean-clone CI run judges the fix.
   * - R9
     - The bpf_out loss and bpf_in's matched in-band gain were left out of the gain table.
     - low
     - The gain table reads 0 dB for bpf_in and -2 dB for bpf_out.
     - gain_typical and gain in the passband bench. The gain is 13.1 dB at tt and 400 MHz, and the lowest of all corners and LO frequencies is 10.9 dB (fast_hot, 500 MHz). bpf_in and the match lose about 1 dB and gm_stage gives about 3 dB less in the chain than in its block bench (design notes).
   * - S1
     - Trimming a square-law pair by its tail current cannot hold G within 2 % at 0.3 V per node and also span 2.5:1, because I/G is the overdrive and leaves no headroom with inputs at 0.45 V.
     - high
     - Each gm cell is an array of source-degenerated lvt PMOS units, a base group of 30 and binary groups of 1 to 16, and the code turns groups on by their tail-gate lines. G follows the poly degeneration at roughly constant overdrive. The law is linear in 30 + code, not geometric.
     - Bandstop block bench at codes 0, 16 and 31 and with a blocker at tt. The notch moves from LO + 28.8 MHz at code 0 to LO + 52.7 MHz at code 31 (0.71 to 1.30 of code 16). With R_L at 254 ohm a blocker of 0.29 V peak per node moved the notch by 1.0 MHz, so G does not yet hold within 2 % at that swing; this stays open with the compression row.
   * - S2
     - Rejection was never judged at the leakage's own level, where the gm cells can detune the notch.
     - high
     - The notch and confirm benches apply the LO + 40 MHz tone at -3 dBm, with the passband tone at -40 dBm in the same run. The blocker bench prints the blocker's own rejection.
     - notch, confirm and blocker benches at every corner. At code 16 the rejection with the leakage at -3 dBm is 30.1 dB at tt. Under the leakage the output at LO + 40 MHz falls from code 15 to code 17 at every corner, so the best code is above 16 although the small-tone sweep puts the notch at 40.6 MHz there: the detuning that this case predicts. The tester procedure will use the same level.
   * - R10
     - Rejection is set by the sections' depth and was 4 to 7 dB short at code 16; no code recovers it.
     - high
     - bpf_in with 340 um switches and 407 pF, R_O of 80 ohm, R_L of 8 kohm (107 ohm and 4 kohm until Gain after the bandstop, design notes), C_n of 10 pF, bpf_out with 70 um switches and 50 pF; bandstop, R_O and bpf_out benched together (R20).
     - Notch bench at each corner's best code (Best code on transistors, the best-code records). At code 16 the chain gives 42.5 dB at tt, 41.8 dB at slow_cold and 40.3 dB at fast_hot (notch bench, extracted core, clean-clone CI run of 2026-12-20). Chain windows (notch bench, extracted core): 39.6 to 40.1 dB at fast_hot codes 11 to 13 and 42.4 to 43.0 dB at slow_cold codes 17 to 19; 43.8 dB at tt, code 16, on the schematic core. On commit 725c9c9 (R_O of 80 ohm, R_L of 8 kohm) at each corner's best code: 41.99 dB at tt (code 17), 42.15 dB at slow_cold (20), 39.41 dB at fast_hot (16), 37.48 dB at slow_cold 85 C (27) and 37.48 dB at slow_hot, under the 38 dB aimed for; the other crossings 38.26 to 46.82 dB, fast_cold's window unfinished (Best code on transistors, 2026-12-22).
   * - R11
     - The gm stage compresses under the leakage: 1.71 dB at tt, 1.08 at slow_cold, 1.78 at fast_hot at code 16.
     - high
     - Switched nodes at vsw (0.3 vdd) so the gm units' sinks stay saturated at the leakage's trough; bpf_in's rejection raised to 15.4 to 16.8 dB, which holds X near 0.27 V peak.
     - Blocker bench at each corner's best code (best-code records), with the peak swing at X; ``make blocker-seeds`` over the eight seeds. At code 16 on the extracted core 0.42 dB at tt, 0.40 dB at slow_cold and 0.81 dB at fast_hot, with 0.28, 0.22 and 0.29 V peak at X (blocker bench, clean-clone CI run of 2026-12-20); 0.89 dB at fast_hot code 7 and 0.42 dB at slow_cold code 18 on the schematic core, above the 0.7 dB aimed for at fast_hot after four recorded attempts (design notes); on the extracted core the blocker bench at a best code was not reached (Best code on transistors), and ``make blocker-seeds`` was not run then. On commit 725c9c9 (R_O of 80 ohm, R_L of 8 kohm) the eight seeds at tt, code 16, compress 0.450 to 0.464 dB with 0.286 to 0.294 V peak at X (blocker bench over the seeds, extracted core, 2026-12-22; Best code on transistors).
   * - R12
     - The trim span missed slow_cold at 85 C.
     - high
     - Base of 24 units and groups of 1 to 16, so G follows 24 + code.
     - Best-code records at slow_cold 85 C and fast_hot -40 C on the extracted core; trim_range when the model exists. From the bandstop bench's notch at two codes (extracted core), LO + 40 MHz lies at code 25.2 at slow_cold 85 C and at code 6.6 at fast_hot -40 C: 5.8 and 6.6 codes from the ends.
   * - R13
     - CI took twice its aim and would not land on 2 cores.
     - medium
     - .ci/run prints its wall time and its CPU time; the levers of R19.
     - The CPU time printed by .ci/run. The clean-clone CI run prints both.
   * - R14
     - The stability bench passed a loop with no unity-gain crossing.
     - medium
     - A loop with no crossing fails the bench with its reason, and each CMFB loop prints its low-frequency gain. A loop whose feedback is positive at low frequency fails too, and the gm stage is also probed in its differential mode (both gates cut, antiphase injection), since a cut of one gate mixes in the common-mode loop.
     - tests/test_loops.py (test_phase_margin_fails_a_loop_that_never_crosses, test_low_frequency_gain, the two-net cut, the differential loop gain and the sign check) and the stability bench; a copy with the gm stage's feedback resistors crossed fails it with the differential loop's reason (25.4 dB at 180 deg at 1 kHz, signoff sim, tt, 2026-12-21), where the single-gate cuts read 186.6 deg. The stability bench on the extracted core: low-frequency CMFB loop gain 26.7 dB at tt, 28.4 dB at slow_cold, 25.0 dB at fast_hot; worst phase margin 63.6, 81.5 and 57.4 deg.
   * - R15
     - The switched nodes' common mode followed the code (0.39 to 0.47 V).
     - medium
     - Each gm unit carries its own sinks, switched with its tail; the CMFB diode carries two unit currents whatever the code.
     - Bandstop bench at codes 0, 16 and 31 (node_cm_mv, against vsw). 4.0 mV at tt, 10.0 mV at slow_cold, 2.0 mV at fast_hot, the same to 0.04 mV at codes 0, 16 and 31 (bandstop bench, extracted core).
   * - R16
     - The noise estimate left out most of the chain.
     - low
     - LTI stand-ins of bpf_in, R_O, R_L and bpf_out at LO + 1 MHz around the gm stage; the bench lists what it still leaves out (switch noise and folding, the gm cells).
     - Noise bench at tt (rf_share_pct shows the poly feedback resistor's noise). 3.08 dB at tt; the poly feedback resistor gives 1.6 % of the output noise (rf_share_pct).
   * - R17
     - A 1.9:1 span leaves fewer than 2 codes at each end.
     - high
     - G spans 55/24 = 2.29:1 with a base of 24 units.
     - Best-code records at slow_cold 85 C and fast_hot -40 C, and the bandstop bench's notch at two codes a corner. The bandstop bench's notch at codes 16 and 20 at tt (extracted core): 40.47 and 44.42 MHz, 0.99 MHz a code; at slow_cold 85 C 32.62 and 39.87 MHz at codes 16 and 25 (0.81 MHz a code), at fast_hot -40 C 52.02 and 40.56 MHz at codes 16 and 7 (1.27 MHz a code). Under the leakage on commit 725c9c9 the chain's best code is 27 at slow_cold 85 C (4 codes from the end) and 9 at fast_hot -40 C (46.82 dB, 9 codes from the end) (make best-code, 2026-12-22).
   * - R18
     - The gain budget did not add up.
     - high
     - A node-to-node budget from one chain run: the notch bench reads the pins, X, Y and the output at LO + 1 MHz and LO + 40 MHz.
     - gain_typical, and the budget table in the README (notch bench, tt). gain_typical 11.85 dB at tt on the extracted core of layout 4 against 14.31 dB on the schematic core (passband bench, clean-clone CI run of 5a47ee0); with R_O of 80 ohm and R_L of 8 kohm 12.15 dB at tt and 8.29 dB at slow_cold and 500 MHz, the lowest gain before (passband bench, extracted core, signoff sim, 2026-12-21); the budget table in the README (notch bench, tt, code 16, extracted core, the same run) adds up to the chain's gain and rejection.
   * - R19
     - The locked rows alone need about 315 CPU minutes.
     - high
     - KLU for the chain transients, a 200 ps ceiling for the startup run, R8's startup fault not built, confirm on a 0.5 us window; one store of chain transients shared by the benches, and every chain run started at once with the startup runs ahead; the store went with the plain benches (R24, R25).
     - KLU: 23 % less CPU time for the same figures (notch bench, tt, schematic); startup ceiling 200 ps with KLU: settling moved by at most 0.02 us, 54 % less CPU time (startup bench, tt, schematic). The store leaves 8 chain transients a corner instead of 10 (the CI narratives of that time, since replaced by the run table of the design notes). Startup at reltol 1e-2: 12 % less CPU time, settling moved by 0.012 us at tt; short runs on every core that no startup run holds. The CPU time printed by .ci/run: 659.7 CPU minutes and 132.6 minutes of wall time for commit 5a47ee0 on a shared machine. Chain transients settling 0.4 us (7 % less, figures within 0.03 dB) and the bandstop bench on the chain's step control (about a third of the time, depth within 0.02 dB): 93.8 minutes and 551.5 CPU minutes for commit 7a4a47c, which also left out wiring capacitors under 0.1 fF and so failed three passband runs; they are kept again. reltol 5e-3 moved the confirm loss by 0.08 dB and looser startup tolerances gave no saving, so neither is used. Commit 725c9c9: 111.3 minutes and 607.0 CPU minutes, with best-code runs at nice 19 beside it (ci_time stays open).
   * - R20
     - R_O lowers the bandstop's depth, so booking its gain to bpf_out alone overstates it.
     - medium
     - The bandstop bench drives the core with coupling, R_L, R_O, bpf_out and the LNA load, and signoff/bandstop.toml holds its depth as a row on the extracted core.
     - notch_depth of signoff/bandstop.toml at every corner. With R_O of 80 ohm and R_L of 8 kohm 16.15 dB at tt, 15.92 dB at slow_cold, 15.66 dB at fast_hot (layout 4) against a limit of 14.5 dB, the schematic's worst corner (15.46 dB at fast_hot) less 0.96 dB; the planted layout fault reads 14.02 to 14.38 dB and fails it (bandstop bench through signoff sim, 2026-12-21). With R_O of 107 ohm the row read 15.23, 15.07 and 14.67 dB against 13.4 dB (signoff run of signoff/bandstop.toml, 2026-12-21).
   * - R21
     - One capacitance fitted at two codes misses the notch by codes.
     - medium
     - The model fits the switched-node capacitance against code from at least three codes and refits at k - 1 and k + 1 after a first pick.
     - Not built: the real-number model and its characterisation come with the next issue, and model_agreement, trim_confirmed and notch_centre cover it there.
   * - R22
     - 0.4 us of settling was shown at tt only, and fast_hot rings six times longer.
     - high
     - Every chain run reads a second window 0.1 us earlier and fails when the two differ by more than 0.05 dB (0.3 dB for rejection, 0.02 dB for confirm's loss); the window table at slow_cold and fast_hot, 250 and 500 MHz, codes 0 and 31 and two seeds.
     - tests/test_measure.py (two windows on a settled and a settling tone, windows outside the data) and the window table (design notes): at the locked CI conditions short and long agree within 0.011 dB; at 250 MHz and codes 0 and 31 the early window misses by up to 0.35 dB at fast_hot, and under mismatch the short window misreads by up to 0.54 dB, so seeded runs keep the 1 us DFT.
   * - R23
     - Every command run would repeat the model's characterisation, uncounted.
     - high
     - The characterisation from .op and .ac only, with the model issue.
     - Not built: the model and its characterisation come with the next issue.
   * - R24
     - The slow_cold startup run and the fault stage set the wall time.
     - medium
     - The startup and loop rows first in the locked file and the startup bench first in nicnotch.toml; no store.
     - The wall time printed by .ci/run and the run table of the design notes.
   * - R25
     - The run table priced every corner at tt, and 2 cores cannot hold CI.
     - medium
     - The run table with costs measured by bench and corner in the clean-clone CI run; JOBS defaults to the machine's cores.
     - The run table of the design notes.
   * - R26
     - The startup row passed a circuit that powers up into the wrong state.
     - medium
     - The startup deck runs the chain from its operating point first, and a node whose final period average differs from that run's by more than 2 % gives the run length.
     - tests/test_measure.py (test_settle_stuck_in_a_wrong_state, test_post_startup_known_answer_and_wrong_state); startup bench 0.872 us at tt (signoff sim, 2026-12-22).
   * - R27
     - The chain runs' step control was not converged at fast_hot under the leakage.
     - high
     - A 10 ps ceiling with trtol 7: 40 ps with trtol 20 passed R27's test at fast_hot but read 0.355 dB low at tt (design notes, Step control of the chain transients).
     - The step-control table of the design notes (0.7 us notch runs, 2026-12-22) and the two-window check in every run; 10 ps against 2.5 ps at fast_hot: within 0.028 dB of gain and 0.033 dB of rejection at 400 and 500 MHz (notch bench, signoff sim, 2026-12-22).
   * - R28
     - Gain at slow_cold and 85 C, 500 MHz: 7.87 dB at code 16, under 8 dB.
     - medium
     - Stronger gb drivers: a slow gb rise left the series bandstop open between phases (design notes, Bandstop gates at slow_hot).
     - Row gain_slow_hot, passband bench.
   * - R29
     - The best code moves with temperature (20 at slow_cold, 27 at slow_cold and 85 C), so one code found at 27 C cannot hold the notch over -40 to 85 C.
     - low
     - The README sets the code for the die's temperature.
     - Best code on transistors.
