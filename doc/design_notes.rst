Design notes
============

Each note keeps a design failure with its cause and the fix taken, and a figure that names no corner or extracted core is from the schematic at the typical corner.

gm_stage
--------

Match against gain at 1.8 V
   A plain self-biased lvt inverter gives about 10.8 mS per mA, so a 50 ohm match with 17 dB into the 270 ohm loop needed about 26 mW. Both pFET sources now sit on one node fed from vdd by a shared poly resistor, which the differential signal sees as ground. The lower local supply moves the inverters towards moderate inversion and gives 18.3 dB at 16.4 mW in the block bench.

Standard pFET inverter at slow_cold
   With the standard pFET the trip point fell below threshold at 1.7 V and -40 C and the stage current collapsed to 14 uA. The pFETs are lvt devices.

Two stages
   Two stages needed 90 to 100 mS against 85 mS for one, because a second stage with shunt feedback loads the first and needs a high gm for a low output impedance. One stage is kept.

Gain in the chain below the block bench
   In the chain the bandstop's switched input loads X at about 120 to 170 ohm, since the capacitance to ground of each switched node is recharged when its switch closes, and the first chain lost about 3 dB of pins-to-X gain against the block bench. The bandstop's capacitance was cut (Switched-node capacitance costs passband gain) and the stage widened (Passband gain of the resized chain). The block bench now loads the stage with 170 ohm, the bandstop input measured in a sub-chain deck.

Common-mode kicks at X
   The bpf_in gate edges put about 0.1 V of common-mode spikes on the pins at multiples of 4 x LO, and they reached 0.11 V at X. A shared ground resistor beside the shared supply resistor degenerates the common mode of both devices, and 1 pF from each X to ground filters the rest, which leaves 0.045 V (scratch sub-chain deck at tt, not kept).

Capacitive bpf_in at LO + 1 MHz
   With the larger C1 the pins look like 31 - j42 ohm at LO + 1 MHz, and with the first stage the pins sat 2.0 dB below available. R_F was raised, which raises the stage's input resistance, and the 1 pF at X makes the gain lag, which offsets part of the input capacitance. The pins sit 1.0 dB below available (sub-chain deck at tt).

Passband gain of the resized chain
   After the back end was resized the chain gave 11.75 dB at tt (passband bench, schematic), under the specification's 12 dB. The parasitic-capacitance fixes of the bandstop brought it to 13.09 dB, and inverters 1.3 times wider (620 um, 16 ohm supply and ground resistors) with R_F of 1.17 kohm to 14.17 dB at 54.6 mW for the whole chain (passband bench, tt, schematic).

Compression at fast_hot
   At 0.25 V peak on X the stage compresses the small tone by 0.54 dB at fast_hot in its block bench, against 0.3 dB planned, from current density rather than headroom. A 0.7 um pFET reached 0.27 dB but cost 0.5 dB of chain gain, so the 0.35 um device stays and the chain's compression is judged by the blocker bench.

clkbuf
------

Over-skewed first chain
   Skewing each stage gave a duty of 19 to 20 % and a 135 ps rise on ga. Only the bpf_in branch is skewed now, with a stronger pull-up in its last stage.

Overlap of bpf_in gates
   A balanced chain let neighbouring ga phases cross at 0.83 V, above the threshold of switches at 0 V. A weak pull-down in the third stage of the ga branch narrows the pulse by about 17 ps and moves the crossing to 0.64 V, with 85 mV of margin.

Duty at 500 MHz
   The narrowing first gave 23.99 % at 500 MHz at tt and fast_hot, outside the 1 % band. The last ga stage pull-up was widened to 220 um and the third stage set to 14.5 um.

ga branch for the 340 um switches
   Scaling only the last two stages of the ga branch loaded the shared input pair and slowed ga to 55/76 ps, and the duty error reached 1.0 to 1.1 % at 500 MHz. The input pair was scaled by 1.5 as well, which raises the lo pin load from about 10 to 15 fF and keeps gb and gc within 0.05 % of their previous duty (clkbuf bench, three corners).

Bandstop gates at slow_hot
   The chain gave 7.87 dB at LO + 1 MHz at slow transistors, 1.7 V and 85 C (slow_cold at 85 C) with a 500 MHz LO, and 7.31 dB at code 27, that crossing's best code then, under the specification's 8 dB (passband bench, extracted core, signoff sim on commit 9f30d53). A scratch copy of the passband deck that also reads X, X' and Y put 5.79 dB of loss from X' to Y at code 16 against 3.43 dB at tt (500 MHz, extracted core, signoff sim, 2026-12-23), and at code 27 the gb gates rose in 156 ps (10 to 90 %) against 76 ps on ga (the same deck's gate waveforms). The bandstop is a series section, so between two gb phases no path from X' to Y conducts, and a slow rise on a switch with its source at vsw leaves each path open for part of its quarter period. The bandstop block bench drives its gates from 40 ps sources and did not show it.

   The gb branch was resized in scratch copies (budget deck at slow_hot, 500 MHz, code 27, extracted core, signoff sim, 2026-12-23; sizes in um, nfet and pfet).

   .. list-table::
      :header-rows: 1

      * - xb3, xb4
        - also changed
        - gain
        - X' to Y
      * - 4/10, 16/32 (before)
        - 
        - 7.31 dB
        - -5.89 dB
      * - 8/20, 32/64
        - 
        - 7.91 dB
        - -4.70 dB
      * - 12/30, 48/96
        - 
        - 8.11 dB
        - -4.34 dB
      * - 16/40, 64/128
        - 
        - 8.21 dB
        - -4.19 dB
      * - 8/20, 32/96
        - 
        - 8.26 dB
        - -4.11 dB
      * - 12/30, 48/144
        - 
        - 8.39 dB
        - -3.89 dB
      * - 16/40, 64/192
        - 
        - 8.45 dB
        - -3.80 dB
      * - 12/30, 48/96
        - xi2 1.2 times wider
        - 8.06 dB
        - -4.25 dB
      * - 12/30, 48/120
        - xi2 1.2 times wider
        - 8.22 dB
        - -3.98 dB
      * - 16/40, 64/128
        - xi2 1.25 times wider
        - 8.15 dB
        - -4.06 dB
      * - 8/20, 48/120 (kept)
        - 
        - 8.24 dB
        - -4.24 dB

   Three changes elsewhere fell short on their own: the gc branch twice as strong read 7.10 dB, R_L of 16 kohm 7.32 dB, and xa3 at wn 20 um 7.50 dB. The larger xb3 loads x2 and narrows ga, which lifts bpf_in's gain but moves ga's duty error at slow_hot and 400 MHz from 1.13 to 1.21 % (clkbuf bench, signoff sim, 2026-12-23, as for the margins below). A wider xi2 held ga's duty but cut its crossing margin at slow_cold from 64 to 22 mV, and pfets three times the nfets put the gb crossing 50 mV under the switches' threshold at fast_hot. xb3 of 8/20 um and xb4 of 48/120 um keep ga's crossing margin above its old value and gb's at 168 mV or more at the three corners and the six crossings, rise in 76 ps at slow_hot and give 13.72, 10.56 and 8.81 dB at 250, 400 and 500 MHz at code 16 and 13.00, 9.95 and 8.24 dB at code 27, still that crossing's best code (passband bench, signoff sim, 2026-12-23; Best code on transistors). At tt the chain gains 12.69 dB for 56.52 mW against 12.17 dB and 55.15 mW, the rejection at code 16 falls from 42.01 to 41.84 dB (notch bench), and at fast_hot the compression reads 0.81 dB against 0.83 dB (blocker bench). The clean-clone CI run of commit 1913e80 read the same figures at code 16.

bpf_in and bpf_out
------------------

Rejection below the estimate
   With differential capacitors between opposite nodes, each node is connected twice a period, so the baseband time constant is half that of grounded capacitors of the same value. C1 was raised to 203 pF per pair.

Loss against switch width
   Switches wider than about 200 um lose more in band than their lower resistance gains, because drain and channel capacitance at the line is recharged each quarter period. bpf_in keeps 200 um switches.

Rejection above the 4-path estimate
   The depth limit of 1/(1 - 8/pi^2) quoted in the plan holds for a lossless section fed only from its source resistance. A scratch run with 724 pF and 600 um switches gave 19.9 dB. The rejection of a shunt section is set by C1, the switch resistance and the line capacitance.

Rejection against in-band loss of bpf_in
   The rejection floor at LO + 40 MHz is R_sw/(R_sw + 25 ohm), and a larger C1 narrows the band at LO + 1 MHz. Switch width, C1 and the non-overlap gap all move rejection and loss along one curve, and even an ideal switch with no line capacitance needs 1.73 dB of loss for 15.5 dB at tt. bpf_in now has 340 um switches (34 fingers of 10 um, the line on the shared inner drains) and 407 pF a pair as cap_mim_m3_2 stacked over cap_mim_m3_1, for 15.4 to 16.8 dB of rejection and 2.2 to 2.6 dB of loss over the corners and LO frequencies (bpf_in bench).

Junction areas of wide switches
   The single-finger ad and pd values counted a 200 um finger's whole sidewall on the line. With fingers and the line on shared inner drains the same rejection costs about 0.1 dB less.

bpf_out source impedance
   bpf_out was first sized against a 150 to 250 ohm source, which needed 51 pF and 80 um switches and lost 3.1 dB in band. With R_L raised to about 1 kohm (Gain of the first chain), C3 and the switches were scaled down.

bandstop and gmbias
-------------------

Fixed sinks took the whole current
   The replica of the tails in gmbias uses narrow devices that carry about 1/4.7 of a unit tail, not 1/8, and the fixed sinks pulled the switched nodes to 0.15 V. The sink diode is now seven units.

Common mode follows the code
   The first chain's current-mode CMFB had a loop transconductance of only 1 to 2 mS and took its fixed sinks from a replica of the tails, so the switched-node common mode moved from 0.39 to 0.47 V over the code range. Each gm unit now carries a pair of sinks whose gate line is switched with its tail line, to the CMFB output when the group is on and to vss when it is off. The CMFB diode then carries two unit currents at any code, and the common mode moves 0.04 mV from code 0 to 31 (gmbias bench, tt). This CMFB first sat 16 mV above vcm because the pair's two drains sat at different voltages. A matched diode load on the other drain, a pair twice as wide and a tail 3 % above four unit tails centre it within 4 mV at each corner and at -40 and 85 C (scratch operating-point deck of one gm cell and gmbias, schematic).

Gain of the first chain
   With R_L at 254 ohm the notch was 85 MHz wide at half depth and cost 2.3 dB at LO + 1 MHz (bandstop block bench), and the first chain gave 8.9 dB against the specification's 12 dB (passband bench, tt, 400 MHz). gm current injected into a node while its switch is on flows into the loop rather than into C_n, which widens the notch beyond the 38 MHz of the section without gm cells. A sweep in a scratch sub-chain deck without the clock buffers (tt, not kept) chose R_L of 1.5 kohm, which raises the divider at Y, R_F of 600 ohm, which raises the gain and improves the match, and bpf_out with 22 pF and 60 um switches behind the higher source impedance. It gave 13.2 dB in the sub-chain and 32.0 dB of untrimmed rejection.

Notch width
   With R_L at 1.5 kohm the first chain's bandstop block bench gave a notch 95 MHz wide at half depth, 9.8 dB deep, with 1.65 dB of loss at LO + 1 MHz. The width is set by the resistance around the bandstop's loop times C_n, and that resistance is a few hundred ohm, from the gm stage's output, the switches, R_O and bpf_out at LO + 40 MHz. A larger C_n narrows it (Switched-node capacitance costs passband gain). A notch of 30 MHz would need about three times the C_n and the gm current.

Rejection set by depth
   The first chain's rejection was 4 to 7 dB short at each corner and could not be trimmed up. Whatever raises the resistance outside the bandstop's switches raises its re-radiation too. In scratch decks with the real switches and bpf_out and ideal gm cells, R_O of 100 to 300 ohm with C3 of 33 to 50 pF gave 26 to 29 dB for the pair against 20 dB with neither, at about 0.5 dB of loss at LO + 1 MHz for each 100 ohm of R_O. The chain took R_O of 107 ohm, R_L of 4 kohm, C3 of 50 pF a pair and 70 um bpf_out switches, for 14.7 dB of depth in the bandstop block bench (now with coupling, R_L, R_O, bpf_out and the LNA load) and 42 to 43 dB of rejection at codes 12 to 16 (notch bench, tt, schematic).

Switched-node capacitance costs passband gain
   Each switched node floats with Y through C_n while its switch is open, and its capacitance to ground is recharged when the switch closes. In a scratch deck with ideal gm cells, 0.4 pF to ground on each switched node cost 2.6 dB at LO + 1 MHz against none. The gm units' input devices were narrowed to 4 um and their sinks to 3.5 um, which halves the sinks' drain junctions at 0.24 V of overdrive, and C_n was raised from 6.6 to 10 pF, which makes the nodes' capacitance weigh less and the notch narrower. The degeneration was shortened to keep G per pF. Together this raised the chain's gain at tt from 11.75 to 13.09 dB (passband bench, schematic).

Output conductance of the gm cells
   The first gm cell loaded each switched node with 0.23 mS (4.3 kohm), half from the 0.35 um input devices and half from the short sinks. Inputs of l=0.5 um and sinks of l=1 um halve it.

G under the leakage
   With tails of 20 uA a unit side, G fell 1.9 % at 0.5 V peak between opposite nodes at tt and 2.7 % at fast_hot (scratch large-signal deck of one gm cell). The tails carry 30 uA, and with the narrower inputs G falls 1.6 to 1.9 % at 0.4 V peak and 2.7 to 3.1 % at 0.5 V over the corners. The leakage leaves about 0.36 V peak between opposite nodes in the chain.

Extracted bandstop ten times slower
   Magic writes one device for each gate finger, resistor strip and MIM unit, about 1900 devices against 260 in the schematic, and a 0.2 us run of the bandstop block bench took 680 s against 64 s on an equivalent schematic with each unit written out. layout/merge.py folds parallel copies of a FET or MIM with the same nets and sizes into one line with m, which changes no figure, and the sign-off configurations simulate that netlist.

m on the kit's fixed-width poly resistors
   Folding the degeneration resistors into sky130_fd_pr__res_high_po_0p35 lines with m moved the bandstop's response completely. ngspice drops m on that subcircuit in some decks (a lone instance with m=24 read 30.8 kohm, the same instance beside a res_high_po with m read 1.28 kohm). The merge leaves resistors as drawn.

Narrow fingers in the first layout
   The first layout drew the CMFB tail as ten fingers of 4.96 um instead of four of 12.4 um, and the extracted switched nodes sat 27 mV below vcm. Each bias device is drawn with the schematic's finger width.

Capacitance of the first layout
   The first layout put 600 to 627 fF on each switched node, 188 fF of it to vss, and 451 fF of MIM bottom plate from Y to vss. On the extracted core the bandstop block bench lost 4.8 dB from X to Y at LO + 2 MHz against 2.0 dB on the schematic, and the depth fell from 14.7 to 13.0 dB. C_n is now cap_mim_m3_2 stacked over cap_mim_m3_1 with the switched node on the shielded met4, which halves Y's bottom plate, and the layout was compacted.

Sinks out of saturation under the leakage
   With the switched nodes at vcm (vdd/4) the leakage's trough took each gm unit's sinks out of saturation, and the chain compressed the passband tone by 1.10 dB at fast_hot (blocker bench at code 8, schematic). The switched nodes now sit at vsw, 0.3 vdd from a separate tap of the gmbias divider, while Y and the output stay at vcm. This gave 0.89 dB at fast_hot (code 7) and 0.42 dB at slow_cold (code 18), with 0.27 V peak at X (blocker bench, schematic).

Compression of the back end
   Three further attempts left the compression above the 0.7 dB aimed for at fast_hot. Tails of 45 uA a unit side raised it in a scratch deck of the bandstop and bpf_out with the chain's source (1.23 dB against 1.10 dB). Switched nodes at 0.65 V, or sinks of w=5 um, left the back end at 0.58 and 0.68 dB in that deck. The same deck with ideal G cells reads 0.04 dB, so about 0.57 dB comes from the transistor gm cells under the leakage and about 0.33 dB from the gm stage. None of the three was kept.

CMFB phase margin of the drawn core
   With the drawn core the CMFB loops read 31.6 deg at fast_hot and 36.7 deg at tt against 45 deg (stability bench, extracted), from two poles near the crossing, at the sense node (two 100 kohm resistors and the 24 um pair's gate) and on the sink-gate line. In scratch loop decks cut from the stability bench (extracted, each corner and crossing), 50 to 150 fF across each sense resistor gave 49 to 62 deg at fast_hot but coupled opposite switched nodes, and a pair of 8 um turned the phase past -180 deg near 70 kHz with 15 dB of gain at slow_cold. Sense resistors of 50 kohm and a pair of 12 um give 53.1 deg (fast_cold) to 81.6 deg (slow_cold) with 23 to 29 dB of low-frequency loop gain.

Passband gain of the drawn core
   With the extracted core the chain gave 11.31 dB at tt and 400 MHz against 14.31 dB with the schematic core (passband bench, 2026-12-20), under the specification's 12 dB. The bandstop bench lost 2.23 dB at LO + 2 MHz against about 1.0 dB on the schematic, with as deep a notch. Cutting the switched nodes' wiring left the gain where it was, and most of the loss is the wiring on the gm cells' source nodes (the next three notes). The gain rows were met after the bandstop (Gain after the bandstop).

Switched-node wiring of the drawn core
   Three layouts cut each switched node's wiring to vss and to the other switched nodes, each on top of the one before. Capacitance per switched node from the extraction in fF (quadrature to each neighbour, Y to vss for yp). Bandstop bench and passband bench at tt, 400 MHz, code 16, extracted core, 2026-12-21, the first row from 2026-12-20.

   .. list-table::
      :header-rows: 1

      * - layout
        - to vss
        - opposite
        - quadrature
        - to Y
        - Y to vss
        - depth, loss at LO + 2 MHz, notch
        - passband gain
      * - first drawn core
        - 74 to 78
        - 60 to 67
        - 24
        - 314 to 326
        - 230
        - 14.95 dB, 2.23 dB, LO + 40.5 MHz
        - 11.31 dB
      * - 1: yp lines on met3 between and outside the four tracks
        - 67 to 73
        - 13 to 18
        - 25
        - 425 to 432
        - 286
        - 14.98 dB, 2.27 dB, LO + 40.4 MHz
        - 11.27 dB
      * - 2: and met1 only at the top of each gm unit drain, li-only sources and vss stripe
        - 60 to 65
        - 14 to 19
        - 23
        - 425 to 432
        - 289
        - not run
        - 11.35 dB
      * - 3: and met1 yp lines between neighbouring stubs of different nets
        - 56 to 62
        - 11 to 12
        - 13
        - 461 to 483
        - 323
        - 14.98 dB, 2.23 dB, LO + 40.5 MHz
        - 11.32 dB

   Layout 1 as first drawn put the outer yp lines 1.3 um from the C_n rows and failed capm.11, capm.2b_a and cap2m.11, and its row is from that layout. The rows now keep 2 um, and layouts 2 and 3 pass DRC and LVS. In copies of the bandstop bench's deck at tt with the first core's extraction (plain ngspice with signoff's start-up settings, 2026-12-21), removing all capacitors from the switched nodes to vss moved the loss from 2.23 to 2.20 dB, and removing those between switched nodes moved it to 2.26 dB, so this wiring is not what costs the gain. Layout 3 is kept, with about half the first core's switched-node wiring other than to Y and 93 fF more from yp to vss.

Source-node wiring of the gm cells
   In the same copies the first core's extraction lost 0.85 dB at LO + 2 MHz with no wiring capacitance, 1.22 dB with all capacitors on the gm units' source nodes (sp and sn of each group) removed, 1.43 dB with only their capacitance to vss kept and 1.96 dB with only that removed, against 2.23 dB with all of it. The chain with no capacitors on sp and sn gives 13.10 dB at tt and 400 MHz (passband bench, extracted core, 2026-12-21). Each group's sp and sn join its units on a met2 line of the group band, about 465 um long and 0.5 um from the next line. In layout 3 the base group's sp carries 295 fF, 89 fF of it to vss, and group 0's sp 112 fF, 96 fF of it from the lines (Source lines of the gm groups). The schematic has only the devices' capacitance there.

Source lines of the gm groups
   Four layouts of the source-node wiring, each from layout 3 of the switched-node wiring. Capacitance in fF of the p side's i cell, the other cells the same (extractions of 2026-12-21). The base group and group 4 are on together at code 16, and the lines between them carry little current.

   .. list-table::
      :header-rows: 1

      * - layout
        - base sp: total; vss, vdd, ptail, other source lines
        - base sn: total; other source lines
        - group 4 sp
        - group 0 sp
        - passband gain, tt, 400 MHz
      * - before: met2 lines in the group band, 0.5 um pitch
        - 295; 89, 39, 18, 48 to group 0's sp, 49 to sink4
        - 273; 51 to group 4's sp, 48 to group 0's sn
        - 230
        - 112
        - 11.32 dB
      * - 1: no source lines, each unit's sp and sn in a separate column
        - 167; 76, 38, 18, none
        - 146; none
        - 111
        - 7
        - stopped unfinished
      * - 2: met3 lines over the tails, 0.8 um pitch
        - 238; 92, 40, 19, 41 to group 4's sp
        - 226; 40 to group 4's sn
        - 201
        - 92 (39 to its sn)
        - stopped unfinished
      * - 3: met3 sp lines between the tails and the group band at 1.18 um pitch, sn lines over the tails at 1.6 um
        - 258; 99, 39, 41 to tail lines, 29 to group 4's sp
        - 219; 22 to group 4's sn
        - 192
        - 64
        - not run
      * - 4: as 2 at 0.98 um pitch, each line only over its group's units, none for group 0 (one unit)
        - 228; 92, 40, 19, 32 to group 4's sp
        - 215; 31 to group 4's sn
        - 183
        - 7
        - 11.85 dB

   Layout 1 treats the units of a group as sitting at the same voltages and needs no lines. With the units folded back into one a group (488 devices) signoff refuses the netlist as no extraction of a schematic of single units (444 pfet_01v8 there, 52 in the netlist). Unfolded it holds 1272 devices, and its passband run at tt was stopped unfinished after 1394 CPU seconds. It is kept on the branch source-fix-units, not merged.

   Layouts 2 to 4 keep the schematic's groups and need the lines, and met3 lines couple about 0.08 fF/um to a neighbour 0.5 um away. Layout 4 is kept, with about 65 fF less on the base group's sp, none of it to a sink line or an opposite source node. It passes DRC and LVS, its planted layout fault is caught and the bandstop's sign-off passes (signoff/bandstop.toml, 2026-12-21), and it loses 1.80 dB at LO + 2 MHz at tt against 2.23 dB. In the chain it gives 11.85 dB at tt and 400 MHz against 11.42 dB with layout 3's source lines, and 7.93 dB at slow_cold and 500 MHz against 7.61 dB (passband bench, signoff sim, extracted core, 2026-12-21), still 0.15 and 0.07 dB under the gain rows (clean-clone CI run of 5a47ee0). The blocker bench read 0.76 dB of compression at fast_hot and code 16, and 1.02 dB at fast_hot's best code, 15, over the compression row's 1 dB (Best code on transistors, Layout 4). In the CI run of 5a47ee0 the ring-down at fast_hot read 0.057 against 5.9e-6 on the first core (stability bench), inside the 0.5 allowed, and its cause was not looked into.

   Two further attempts were not kept (passband bench at tt and 400 MHz, signoff sim, extracted core, 2026-12-21). Feedback resistors 4 % longer gave 11.90 dB against 11.85 dB, because the load at X sets the gm stage's gain there, and 0.82 dB of compression at fast_hot against 0.76 dB. Layout 4's extraction with all capacitors from sp and sn to vss removed gave 12.48 dB, but input pairs with their body on vdd (layout 5, branch body-vdd) cut little of it. The islands' wells carry only about 1.0 fF a unit, and about half of what left vss moved to vdd (base sp 211 fF against 228 fF). With the body on vdd G drops by gm/(gm + gmb), which moved the notch 1.4 MHz towards the LO at tt and raised the loss at LO + 2 MHz from 1.80 to 2.12 dB (bandstop bench, extracted, 2026-12-21). The chain was not run on layout 5.

Gain after the bandstop
   Both gain rows still missed on layout 4 (11.85 dB at tt and 400 MHz, 7.93 dB at slow_cold and 500 MHz), and gain before the bandstop raises the leakage's swing at X and with it the compression. Six changes after the bandstop were tried, each in a scratch copy (notch bench at tt, 400 MHz, code 16 with the leakage, extracted core of layout 4, signoff sim, 2026-12-21).

   .. list-table::
      :header-rows: 1

      * - change
        - gain at LO + 1 MHz under the leakage
        - rejection
      * - none (R_O 107 ohm, R_L 4 kohm, C3 50 pF, bpf_out switches 70 um)
        - 11.39 dB
        - 42.74 dB
      * - R_L 6 kohm
        - 11.43 dB
        - 42.74 dB
      * - R_L 8 kohm
        - 11.44 dB
        - 42.74 dB
      * - R_O 80 ohm
        - 11.65 dB
        - 41.86 dB
      * - R_O 80 ohm, R_L 6 kohm
        - 11.68 dB
        - 41.87 dB
      * - C3 39 pF
        - 11.55 dB
        - 42.12 dB
      * - bpf_out switches 90 um
        - 11.26 dB
        - 43.66 dB

   R_L costs no rejection, because a higher load raises the divider at Y at LO + 1 MHz. R_O, C3 and the bpf_out switches move along one curve, R_O the best of them at about 0.3 dB of gain for each dB of rejection. The chain now has R_O of 80 ohm and R_L of 8 kohm (Poly resistor values), which give 12.15 dB at tt and 400 MHz, 8.29 dB at slow_cold and 500 MHz and 55.05 mW (passband bench), and at fast_hot and code 16 40.16 dB of rejection and 0.74 dB of compression (blocker bench), against 40.09 and 0.76 dB before (extracted core, signoff sim, 2026-12-21). The lower R_O deepens the bandstop bench's notch by about 0.9 dB, to 15.46 dB at fast_hot on the schematic, its worst corner. notch_depth's limit follows that corner less 0.96 dB, at 14.5 dB, and the planted layout fault fails it at 14.38, 14.23 and 14.02 dB at tt, slow_cold and fast_hot (bandstop bench in a patched copy, extracted, 2026-12-21), where the old limit of 13.4 dB would have passed it.

Rejection after the gain change
   With R_O of 80 ohm the chain rejects about 0.9 dB less at code 16 (41.86, 40.97 and 39.41 dB at tt, slow_cold and fast_hot against 42.74, 41.91 and 40.09 dB, notch bench, extracted core, clean-clone CI runs of 725c9c9 and 5a47ee0). At their best codes slow_cold at 85 C and the crossing slow_hot read about 37.5 dB, under the 38 dB aimed for, where layout 4 with R_O of 107 ohm gave 38.37 dB at slow_cold 85 C (Best code on transistors). No fix was taken. The rejection row asks 35 dB after trim and the gain rows are locked, so R_O stays at 80 ohm. Less loss in the bandstop, most of it the gm groups' source lines, would lift both.

Rejection by code under the leakage
   The rejection is not monotonic in the code near its best. At fast_hot code 15 reads 39.17 dB between 39.33 dB at 14 and 39.41 dB at 16, and at fast_hot_low_supply code 14 reads 37.51 dB between 38.02 and 38.26 dB (notch bench, extracted core, make best-code, 2026-12-22). At fast_hot the passband tone's gain under the leakage falls at code 15 (11.00 dB against 11.25 and 11.30 dB), and at fast_hot_low_supply it rises at code 14 (9.87 dB against 9.69 and 9.66 dB), so there the leakage's output rises by about 0.7 dB. Codes 14 and 15 switch on groups 1 to 3 with and without group 0, code 16 group 4 alone. The cause is not found and no fix was taken. The model's G(code) will need a term for it, or the gm groups a fix.

Slow common mode at start-up
   The startup bench gave 8.05 us at slow_cold, the whole run, against 5 us (extracted core, 2026-12-20). vcm came from a 65 kohm divider tap that also set vsw, and R_L ties Y to it, so a common-mode step on the switched nodes reached Y through C_n and moved vcm and the CMFB reference vsw with it, a loop of gain near one between about 30 and 270 kHz. vsw now has a divider chain that nothing loads. vcm comes from the same chain ten times in parallel (about 6 kohm), and Y and vcm settle through R_L and C_n with a time constant near 0.4 us. The slow_cold deck, rerun in plain ngspice with signoff's start-up file (extracted core, 2026-12-21), settled within 2.05 us, and the clean-clone CI run of 5a47ee0 (layout 4, startup run at reltol 1e-2) read 0.87 us at tt and slow_cold and 0.65 us at fast_hot (startup bench, extracted core). Which of the two changes moved slow_cold from 2.05 to 0.87 us was not separated, because the slow_cold rerun at reltol 3e-3 did not finish.

Poly resistor values
   res_high_po of w=1.41 um and l=1 um is 508 ohm, not the 230 ohm its squares suggest, because the contacts add about 280 ohm. R_L is one strip of w=1.41 um and l=33.7 um (8.0 kohm) and R_O two of w=5.73 um and l=1.54 um in parallel (80 ohm). Until Gain after the bandstop they were 16.2 um (4.0 kohm) and one strip of l=0.6 um (107 ohm).

Mismatch of parallel units
   The kit's device subcircuits divide each mismatch sigma by sqrt(w l mult), where mult is a parameter of the subcircuit, and m on the instance multiplies the device but leaves mult at 1. Every line with m=N (the gm unit groups, their sinks and tails, the degeneration and divider resistors, the MIM arrays, and every folded line of the extracted core) therefore took one draw at one unit's sigma for all N copies, and each of the eight seeds moved such a group as one unit moves: 4 times the spread of 16 units drawn apart, 4.9 times for the base group of 24. The deck of ``make folded-mismatch`` (tests/cases/folded_mismatch.sp, 40 seeds at tt, one line of eight pfet_01v8_lvt units against eight separate lines) reads the sigma of the drain current as 1.04 times one unit's with m=8 alone, 0.29 with m=8 mult=8 and 0.27 with eight lines; over 200 seeds 1.06, 0.35 and 0.34 against 1/sqrt(8) = 0.354. With mismatch off, mult changes no current. Every line with m now carries mult equal to it, in the schematic cells and in the folded extraction (layout/merge.py), so each seed draws a group as its units drawn apart. Resistor strips, which the merge leaves unfolded, drew apart before and after. The mismatch figures of earlier runs are not comparable with those from this change on.

Crossed corners
---------------

Each block bench ran once at the six crossings of the specification's ranges (``make crossed``), outside CI, with the extracted bandstop core and the other blocks schematic. The clkbuf rows are from its bench at each crossing (signoff sim of benches/blocks/crossed.toml, 400 MHz, 2026-12-23) with the gb branch of Bandstop gates at slow_hot. The gmbias and bandstop rows are from the run of 2026-12-22 on commit 725c9c9, and the other rows repeat those of the run of 2026-12-20 to the digits shown.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_hot (ss, 1.7 V, 85 C, RC high)
     - fast_cold (ff, 1.9 V, -40 C, RC low)
     - fast_hot_low_supply (ff, 1.7 V, 85 C, RC low)
     - slow_cold_high_supply (ss, 1.9 V, -40 C, RC high)
     - slow_rc_low (ss, 1.8 V, 27 C, RC low)
     - fast_rc_high (ff, 1.8 V, 27 C, RC high)
   * - clkbuf duty error, %
     - 1.21
     - 0.58
     - 0.97
     - 0.45
     - 0.80
     - 0.78
   * - clkbuf ga crossing margin, mV
     - 158
     - 158
     - 108
     - 78
     - 122
     - 142
   * - bpf_in rejection, loss, dB
     - 15.14, 2.38
     - 17.34, 2.49
     - 15.22, 2.27
     - 17.31, 2.51
     - 15.59, 2.28
     - 17.10, 2.52
   * - bpf_out rejection, loss, dB
     - 14.57, 2.98
     - 17.17, 3.05
     - 15.12, 2.80
     - 17.25, 3.17
     - 15.34, 2.92
     - 17.39, 3.09
   * - gm_stage gain, dB; compression at 0.25 V, dB
     - 20.74; 0.28
     - 21.67; 0.13
     - 20.47; 0.64
     - 22.11; 0.07
     - 21.18; 0.12
     - 21.47; 0.39
   * - gmbias vsw, V; switched nodes at codes 0 and 31, V
     - 0.513; 0.522, 0.522
     - 0.574; 0.576, 0.576
     - 0.513; 0.520, 0.520
     - 0.574; 0.577, 0.577
     - 0.544; 0.549, 0.549
     - 0.544; 0.547, 0.547
   * - bandstop notch at code 16 above the LO, MHz; depth, loss, dB
     - 32.5; 14.57, 3.37
     - 51.8; 17.34, 1.00
     - 43.2; 15.16, 2.39
     - 38.0; 16.34, 1.26
     - 49.5; 16.61, 2.26
     - 32.9; 15.49, 1.62

Four results miss, and each stays open on the pending list with no fix taken. The clkbuf duty error is 1.21 % at slow_hot, outside the 1 % band (1.13 % before Bandstop gates at slow_hot). bpf_out rejects 14.6 to 15.3 dB at slow_hot, fast_hot_low_supply and slow_rc_low, under the 16 dB of the plan. The gm stage compresses 0.64 dB in its block bench at fast_hot_low_supply, where the inverters have the least headroom. The bandstop loses 3.37 dB at LO + 2 MHz at slow_hot (3.75 dB with R_O of 107 ohm). The notch at code 16 lies at LO + 32.5 to 51.8 MHz over the crossings, and each crossing needs a different code (Best code on transistors).

Benches
-------

Run table
   Costs of the clean-clone CI run of commit 01120d8 (2026-12-22, 8 cores, empty HOME): 45.6 minutes of wall time and 274.6 CPU minutes, as .ci/run printed them. A run's time is its folder's span, from its deck's file to its last output, with up to eight runs side by side; each ngspice run holds one thread, so its wall time stands near its CPU time. The chain's configuration ran with eight jobs, the drawn core's beside it with two.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs
        - simulated each
        - seconds a run
        - minutes in all
      * - startup, with its run from the operating point
        - 3
        - 9.05 us at 250 MHz, 200 ps ceiling
        - tt 793, slow_cold 1507, fast_hot 722
        - 50.4
      * - stability (loop cuts and ring-down)
        - 3
        - AC cuts and a 1 us ring-down
        - tt 669, slow_cold 700, fast_hot 663
        - 33.9
      * - passband at 250 and 500 MHz
        - 6
        - 0.7 us
        - 233 to 355
        - 28.2
      * - passband at 400 MHz, with the return-loss tones
        - 3
        - 1.4 us
        - tt 665, slow_cold 557, fast_hot 517
        - 29.0
      * - notch at the corners
        - 3
        - 0.7 us
        - 258 to 299
        - 13.8
      * - notch over the eight seeds, tt
        - 8
        - 1.4 us
        - 484 to 529
        - 67.0
      * - confirm, three codes in one deck
        - 3
        - 3 x 0.425 us
        - 386 to 394
        - 19.5
      * - blocker, two states in one deck
        - 3
        - 2 x 0.7 us
        - 457 to 466
        - 23.0
      * - noise
        - 3
        - .noise
        - under 1
        - 0
      * - planted supply fault (passband at 400 MHz, tt)
        - 1
        - 1.4 us
        - 503 (the fault stage)
        - 8.4
      * - drawn core: DRC, LVS, extraction, 3 bandstop runs, its layout fault
        - 
        - 
        - drc 48, lvs 31, pex 29, spec 238, fault 230
        - about 10

   The chain's runs span about 273 minutes and the drawn core's about 10, against the 274.6 CPU minutes printed, because ten runs shared eight cores for most of the run. The critical path of the wall time: the venv, GDS and extraction took 1.2 minutes, the chain's spec check about 36.6 minutes (2198 s, the last blocker runs starting at 28.4 minutes behind 41 other runs; the slow_cold startup run, 25.1 minutes, started first and did not set it), and the planted fault's passband run 8.4 minutes alone after it. The fault stage is the cheapest place left to save wall time: its one 1.4 us run could be a 0.7 us one without the return-loss tones, which the power row does not need.

   The clean-clone CI run of commit 1913e80 (2026-12-23, 8 cores, empty HOME) took 47.8 minutes of wall time and 287.5 CPU minutes. Its row gain_slow_hot adds three passband runs at slow_cold and 85 C, of 237, 465 and 263 s at 250, 400 and 500 MHz; the chain's spec check took 2345 s and the planted fault 486 s after it.

Step control of the chain transients
   Searched on 0.7 us notch runs (one passband tone and the leakage, code 16, extracted core), read with a 0.3 us Blackman-Harris window over 0.4 to 0.7 us; flatness is the spread of 0.1 us windows from 0.4 us. The runs of 2026-12-22 went through signoff's composed header in plain ngspice, five to eight side by side; their folders were lost with that machine, so the figures are as read then. CPU s is per run.

   .. list-table::
      :header-rows: 1

      * - ceiling, trtol
        - fast_hot 400 MHz: gain, rejection, dB; CPU s
        - fast_hot 500 MHz: gain, rejection, dB
        - tt 400 MHz: gain, rejection, dB
      * - 5 ps, 7
        - not run
        - not run
        - 11.752, 42.020; 1127 s
      * - 10 ps, 7
        - 11.534, 39.741; 905 s
        - 9.930, 38.700
        - 11.751, 42.017; 952 s
      * - 20 ps, 7
        - 11.569, 39.771; 604 s
        - 9.955, 38.713
        - 11.603, 41.870
      * - 20 ps, 20
        - not read
        - not read
        - 11.607
      * - 30 ps, 7 and 20
        - 11.262 and 11.261, 39.449 and 39.465
        - 9.611, 38.352 (trtol 7)
        - not run
      * - 40 ps, 1
        - 11.540, 39.748; 661 s; flatness 0.048 dB
        - 9.914, 38.686; 1021 s
        - 11.731, 41.991; 666 s
      * - 40 ps, 7
        - 11.514, 39.618; 412 s
        - 9.910, 38.560
        - not run
      * - 40 ps, 20
        - 11.502, 39.623; 365 s; flatness 0.012 dB
        - 9.893, 38.565; 441 s; flatness 0.012 dB
        - 11.396, 41.570; 421 s
      * - 50 ps, 20
        - not run
        - not run
        - 11.580
      * - 40 ps, 20, gear
        - 11.473, 39.589; 291 s
        - not run
        - not run

   40 ps with trtol 20 is the cheapest setting that passes R27's test at fast_hot (within 0.04 dB of gain and 0.14 dB of rejection of 10 ps at both LOs, windows flat to 0.012 dB), but at tt it reads 0.355 dB of gain and 0.45 dB of rejection under 5 and 10 ps, which agree to 0.003 dB. The error sits in bpf_in (its budget section reads -1.127 against -0.810 dB): 40 ps steps straddle the clock edges of 48 and 61 ps at the switch gates, and the crossing of ga read 0.72 V against 0.64 V at 10 ps. At 40 ps and trtol 20 the passband bench read gain_typical 11.83 dB at tt (signoff sim, 2026-12-22), under the row's 12 dB, for a numerical reason. 30 ps, 20 ps and 40 ps with trtol 7 read worse, 40 ps with trtol 1 is 0.05 dB flat at fast_hot, and reltol 1e-3 and trtol 2 or 3 wandered. The chain benches therefore run at 10 ps with trtol 7, converged at tt and at fast_hot, at about 2.3 times the cost of 40 ps. Through the committed notch deck at 10 ps (signoff sim, fast_hot, code 16, 2026-12-22, beside the clean-clone CI run) the gain and rejection read 11.530 and 39.737 dB at 400 MHz and 9.927 and 38.697 dB at 500 MHz, within 0.004 dB of the search's 10 ps runs, and the two 0.3 us windows 0.1 us apart agree to 0.003 and 0.005 dB; about 300 CPU s a run. A quarter of the ceiling, 2.5 ps, reads 11.555 and 39.765 dB at 400 MHz and 9.955 and 38.730 dB at 500 MHz (same deck and day, about 860 CPU s a run), so 10 ps agrees within 0.028 dB of gain and 0.033 dB of rejection and passes R27's test.

Clock edge at the bpf_in gates, not taken
   clkbuf's xa3 at wn 20 instead of 24.5 um moves the ga crossing to 0.43 V and the converged gain up by 0.11 dB at tt and 0.15 dB at fast_hot (10 ps, trtol 7: 11.865 dB at tt, 11.688 at fast_hot, 10.037 at slow_cold, notch deck, 2026-12-22), but 40 ps then missed R27 at fast_hot by 0.157 dB. With the ceiling at 10 ps the change is not needed for convergence, and it was reverted so that this landing changes benches only.

Window table
   Every figure of one 1.4 us notch run read over 0.4 to 1.4 us with a single-frequency DFT (long) and over 0.4 to 0.7 us with the Blackman-Harris window (short), and the short window read again 0.1 us earlier (early), at 40 ps with trtol 20, extracted core (signoff sim into scratch folders, 2026-12-22). Differences are short less long and early less short, in dB.

   .. list-table::
      :header-rows: 1

      * - run
        - gain long, short, difference
        - rejection long, short, difference
        - early, gain and rejection
      * - slow_cold 250 MHz code 0
        - 14.571, 14.561, -0.010
        - 37.067, 37.065, -0.003
        - +0.100, +0.103
      * - slow_cold 250 MHz code 31
        - 12.219, 12.211, -0.008
        - 38.443, 38.441, -0.002
        - +0.069, +0.071
      * - slow_cold 500 MHz code 0
        - 8.754, 8.743, -0.011
        - 33.492, 33.488, -0.004
        - -0.002, +0.001
      * - slow_cold 500 MHz code 31
        - 7.094, 7.084, -0.010
        - 35.075, 35.071, -0.004
        - +0.010, +0.012
      * - fast_hot 250 MHz code 0
        - 14.325, 14.235, -0.091
        - 36.074, 35.984, -0.090
        - +0.006, +0.004
      * - fast_hot 250 MHz code 31
        - 13.481, 13.494, +0.013
        - 35.979, 35.994, +0.014
        - -0.351, -0.340
      * - fast_hot 500 MHz code 0
        - 9.505, 9.506, +0.001
        - 32.893, 32.896, +0.003
        - -0.008, -0.007
      * - fast_hot 500 MHz code 31
        - 9.655, 9.655, 0.000
        - 33.303, 33.306, +0.003
        - -0.004, -0.003
      * - tt 400 MHz code 16, no mismatch
        - 11.395, 11.393, -0.002
        - 41.565, 41.566, +0.001
        - 0.000, +0.001
      * - tt 400 MHz code 16, seed 1
        - 11.383, 10.998, -0.385
        - 41.530, 41.149, -0.381
        - +0.146, +0.146
      * - tt 400 MHz code 16, seed 2
        - 11.422, 11.958, +0.535
        - 41.475, 42.011, +0.536
        - +0.043, +0.045

   The short window stands where the chain benches run it in CI today (400 MHz under the leakage at code 16, and the passband tone alone at 250 to 500 MHz). Under mismatch it does not: the passband tone's image at LO - 1 MHz, 2 MHz away, lies inside the window's main lobe, so seeded notch and blocker runs simulate 1.4 us and read the 1 us DFT on the 1 MHz grid. At 250 MHz at codes 0 and 31, which no CI run uses yet, the early window misses by up to 0.35 dB at fast_hot and 0.10 dB at slow_cold, and fast_hot at code 0 reads 0.09 dB under the long window, so 0.4 us of settling is short there; the trimmed runs of the model issue meet this wherever their code lies far from 16, and the two-window check fails such a run. Confirm's leakage-alone runs at code 16 over 1.4 us read losses of 0.597 dB at slow_cold and 0.085 dB at fast_hot with the 1 us DFT, and the 0.1 us and 25 ns windows on the same runs agree within 0.0005 dB (confirm bench, 1 us window, signoff sim, 2026-12-22). The bench reads 25 ns from commit a89840c on, one period of 40 MHz and ten of the 400 MHz LO, and its post fails a window that holds no whole number of periods of either.

Seed 6 and the tt blocker run at the 10 ps ceiling
   In the clean-clone CI run of commit 166128d two of the 32 chain runs stopped with 'timestep too small' on vvdd's branch: the notch run of seed 6 at 207.6 ns and the blocker run at tt at 516.975 ns, in its run under the leakage. Both times lie on a clock edge where one phase's fall and the next phase's rise start together, and both runs fail again from their decks in plain ngspice. ngspice merges breakpoints closer than minbreak, by default 5e-5 of the step ceiling (as public descriptions of its dctran.c give it; the ngspice 45 source was not read), so 0.5 fs at 10 ps against 5 fs at the earlier 100 ps and 10 fs in the startup deck's 200 ps. The cause is not traced in ngspice's code. On the two decks (scratch folders, tt, 2026-12-22):

   .. list-table::
      :header-rows: 1

      * - change
        - seed 6 notch: gain, rejection, dB
        - tt blocker: compression, dB
      * - none
        - stops at 207.6 ns
        - stops at 516.975 ns
      * - rshunt=1e12
        - stops at 207.6 ns
        - 0.4237
      * - itl4=100
        - stops at 207.6 ns
        - stops at 516.975 ns
      * - xmu=0.45; tmax 9 ps; reltol 2e-3
        - 11.719, 42.018; 11.729, 42.033; 11.729, 42.032
        - not run
      * - Sparse 1.3 in place of KLU
        - 11.734, 42.036; 638 s
        - 0.4237; 604 s
      * - minbreak=1e-14
        - 11.735, 42.036; 477 s
        - 0.4242; 454 s
      * - minbreak=1e-13
        - 11.732, 42.034
        - 0.4292

   Every change that runs through agrees within 0.02 dB, so the runs that stop are not near a different answer. The chain decks now set minbreak=1e-14, which merges clock breakpoints within 10 fs against 40 ps edges, agrees with the Sparse solver to 0.001 dB on both decks and costs nothing. In the clean-clone CI run of commit 01120d8 every chain run ran through, seed 6 at 42.036 dB of rejection and the tt blocker at 0.424 dB of compression; other decks, codes and seeds may still meet such a stop, and none was searched for.

Fault patch behind the netlist
   The planted supply fault of the clean-clone CI run of commit 166128d did not apply, because the patch still matched the gm stage's strips as m=16 after mult had been written beside m; the fault stage errored and the chain's verdict was SIGNOFF FAIL. The patch matches m=16 mult=16 now, and a unit test dry-runs every planted patch against the tree.

Main job refused on a fresh clone
   ``make sim`` on a fresh clone of commit a89840c exited 2 after 39 s: the main job called signoff sim once for the passband and notch benches with rltones=0, and signoff refuses a parameter that a bench's deck never uses, which the notch deck does not. The main job now runs one signoff sim a bench side by side, each into its own folder, and a unit test checks that only the passband call carries rltones. On a fresh clone of commit 01120d8 it exited 0 after 344 s (venv, GDS and extraction included), with gain 12.17 dB, power 55.15 mW and rejection 42.01 dB at tt, beside a confirm run.

Startup deck at the wrong LO
   The first startup deck set flo=250e6 before including the drive, whose own flo=400e6 then won, so the run switched at 400 MHz and its switched node wandered past 7.9 us (startup bench, tt, 2026-12-22). The deck's parameters now follow the include, and its settings echo the LO that ran: 0.872 us at tt at 250 MHz (startup bench, signoff sim, 10 ps not used: the startup deck keeps its 200 ps ceiling, 2026-12-22).

One state against separate runs
   At tt, code 16, 40 ps with trtol 20 (signoff sim, 2026-12-22): the blocker deck's tone alone read 11.833 dB and a separate passband run without the return-loss tones 11.833 dB; its tone under the leakage 11.393 dB and a separate notch run 11.393 dB. The confirm deck's three codes read -29.823, -30.176 and -30.442 dB at codes 15, 16 and 17 (loss 0.266 dB), and separate leakage-alone notch runs at those codes read the same to 0.001 dB over the same window.

Simulator start-up file
   The same passband deck gave 13.21 dB through signoff and 12.65 dB in a plain ngspice call, because signoff's start-up file sets the kit's HSPICE compatibility mode (ngbehavior=hsa). The benches run through signoff and use that mode.

Wiring capacitors left out of the merged netlist
   The merge once left out the extraction's wiring capacitors under 0.1 fF (946 of 2446, 36 fF of 19300 fF, none to vss). The clean-clone CI run of commit 7a4a47c on that netlist failed three passband runs (slow_cold at 500 MHz, fast_hot at 400 and 500 MHz) with 'timestep too small' at 59 ns on vvdd, and its startup bench read 2.89 us at tt against 0.87 us. The slow_cold deck, rerun from that run's files, fails with the capacitors left out and runs with them in. The likely cause, not checked net by net, is nets left with too little capacitance for the trapezoidal steps. The merge keeps all capacitors again, and that run's chain figures are not used.

Confirm window with the passband tones
   In the clean-clone CI run of commit 1222a9e the confirm bench gave the neighbours of its centre code the three passband tones, read on a 0.5 us window. LO + 1 and LO + 3 MHz are not on that window's 2 MHz grid, and their spill into the LO + 40 MHz bin moved the loss at code 16 to 0.29 dB at tt and 0 dB at fast_hot, against 0 and 0.24 dB with the leakage alone (confirm bench, extracted core, CI runs of 1222a9e and bf2c1b1). The confirm bench runs with the leakage alone again, and the loss from that run is void.

Step ceiling of the chain transients
   With trtol 20, step ceilings above 20 ps read the chain's gain low (9.58 dB at 100 ps against 10.84 dB at 20 ps), and the settings tried left about 0.15 to 0.3 dB of numerical uncertainty on the gain, most likely on the low side (notch deck at tt, extracted core, plain ngspice without signoff's start-up file, 2026-12-21). trtol 7 under a 100 ps ceiling was the control of the chain transients until the plain benches, and the step control is now chosen by the search in Step control of the chain transients. Smooth tanh clock edges left the switched nodes' period averages in the startup run wandering by 3 %, above the row's 2 % band, so the clocks stayed trapezoids.

ngspice traps
   A parameter named ``ln`` clashes with the ``ln()`` function. ``compose`` reads a list of negative offsets as one subtraction, so each negative value is put in parentheses. ``let`` vectors are lost when the current plot changes, so values are kept in ``set`` variables or addressed as ``ac1.name``. Deck parameters are not visible in ``.control`` without ``.csparam``. ngspice repeats a time point at a breakpoint, and the waveform reader keeps the later sample.

Loop probe on a latched loop
   The double-injection probe reads the loop gain around the operating point that ngspice finds, and a loop latched at a rail shows no crossing. The stability bench fails a loop with no crossing (design review, R14). A gm stage with its feedback resistors crossed to the other side's output latches, yet the bench passed it. The operating point sat at the metastable symmetric point, and a cut of g_p alone saw the negative common-mode loop together with the positive differential one and read 186.6 deg. The bench now also cuts g_p and g_n together with antiphase injection (gm_stage_dm, counted in the worst margin) and fails any loop whose low-frequency gain lies more than 135 deg in phase from 0. On a scratch copy with the crossed resistors the differential loop reads 25.4 dB at 180 deg at 1 kHz and the bench fails, and on the product it reads 87.1 deg of margin (stability bench, signoff sim, schematic gm stage with the extracted core, tt, 2026-12-21). The first planted fault (CMFB sense inverted) was aimed at the passband gain, which missed its row on the drawn core without any fault. The planted fault is now the gm stage's supply and ground resistors written with 32 strips instead of 16, which raises the gm stage from 23.1 to 34.9 mW (gm_stage bench, tt) and the chain above its 60 mW power row.
