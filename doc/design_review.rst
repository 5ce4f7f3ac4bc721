Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (S1 and S2). Each finding is kept below with its failing case, its severity, the fix and the test or run that covers it. Runs are named by their bench and corner; figures come from the schematic.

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
     - The blocker bench prints the peak drain-current swing of a gm unit over its tail current (gm_peak_current_ratio) and the compression at every corner. The peak drain-current swing of the base unit under the leakage is 0.53 of its resting current at tt, 0.55 at slow_cold and 0.48 at fast_hot, so each tail carries about twice its peak output current.
   * - R5
     - A DAC linear in G over 0.65 to 1.45 steps the notch 1.5 MHz a code at the low end, and a 3 MHz notch loses up to 4.8 dB for half a code.
     - medium
     - The code switches unit groups so that G follows 30 + code (S1). From the law, a step is 1/46 of G at code 16, about 0.85 MHz, and 1/30 at code 0, about 1.3 MHz (computed, not simulated); the bandstop block bench gives 0.77 MHz a code on average from code 0 to 31 at tt. The notch is far wider than 5 MHz at half depth.
     - Bandstop block bench at codes 0, 16 and 31 at tt. The sweep of all codes on transistors at each corner is not built yet.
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
     - The supply ramps in 1 us and the run goes on for 8.5 us more. Each node is averaged over LO periods, its final value is the mean of the last microsecond, and a node whose two halves of that microsecond differ by more than 0.5 % gives the run length as its figure.
     - The startup bench, and the settling tests of the measurement code (a known settling time, a node still moving, a run too short). The planted slow bias node is not built yet. The settling time is 1.23 us at tt, 1.20 us at slow_cold and 1.33 us at fast_hot. vcm and the output common mode are the slowest nodes, and no node drifts in the last microsecond.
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
