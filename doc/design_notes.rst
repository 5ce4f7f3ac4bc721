Design notes
============

Each failure met while designing, with its cause and the fix taken. Figures are from the schematic at the typical corner unless a corner is named.

gm_stage
--------

Match against gain at 1.8 V
   A plain self-biased lvt inverter gives about 10.8 mS per mA, so a 50 ohm match with 17 dB into the 270 ohm loop needed about 26 mW. Both pFET sources now sit on one node fed from vdd by a shared poly resistor. The differential signal sees that node as ground, and the lower local supply moves the inverters towards moderate inversion, which gives 18.3 dB at 16.4 mW in the block bench.

Standard pFET inverter at slow_cold
   With the standard pFET the trip point fell below threshold at 1.7 V and -40 C and the stage current collapsed to 14 uA. The pFETs are lvt devices.

Two stages
   A second stage with shunt feedback loads the first and needs a high gm for a low output impedance, so two stages needed 90 to 100 mS against 85 mS for one. One stage is kept.

Gain in the chain below the block bench
   The block bench loads the stage with a fixed resistor, but in the chain the bandstop's switched input loads X at about 120 to 170 ohm, because every switched node's capacitance to ground is recharged each time its switch closes. The first chain lost about 3 dB of pins-to-X gain this way. The bandstop's own capacitance was cut (see the bandstop notes) and the stage was widened (below), and the block bench now loads the stage with 170 ohm, the bandstop input measured in a sub-chain deck.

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
   Skewing every stage gave a duty of 19 to 20 % and a 135 ps rise on ga. Only the bpf_in branch is skewed now, with a stronger pull-up in its last stage.

Overlap of bpf_in gates
   A balanced chain let neighbouring ga phases cross at 0.83 V, above the threshold of switches at 0 V. A weak pull-down in the third stage of the ga branch narrows the pulse by about 17 ps, so the crossing is at 0.64 V with 85 mV of margin.

Duty at 500 MHz
   The narrowing first gave 23.99 % at 500 MHz at tt and fast_hot, outside the 1 % band. The last ga stage pull-up was widened to 220 um and the third stage set to 14.5 um.

ga branch for the 340 um switches
   Scaling only the last two stages of the ga branch loaded the shared input pair and slowed ga to 55/76 ps, and the duty error reached 1.0 to 1.1 % at 500 MHz. The input pair was scaled by 1.5 as well, which raises the lo pin load from about 10 to 15 fF and keeps gb and gc within 0.05 % of their previous duty (clkbuf bench, three corners). The clock buffers draw 15.2 mW at tt and 400 MHz.

bpf_in and bpf_out
------------------

Rejection below the estimate
   With differential capacitors between opposite nodes, each node is connected twice a period, so the baseband time constant is half that of grounded capacitors of the same value. C1 was raised to 203 pF per pair.

Loss against switch width
   Drain and channel capacitance at the line is recharged every quarter period, so switches wider than about 200 um lose more in band than their lower resistance gains. bpf_in keeps 200 um switches.

Rejection above the 4-path estimate
   The depth limit of 1/(1 - 8/pi^2) quoted in the plan holds for a lossless section fed from its own source resistance only. A scratch run with 724 pF and 600 um switches gave 19.9 dB, so the rejection of a shunt section is set by C1, the switch resistance and the line capacitance.

Rejection against in-band loss of bpf_in
   The rejection floor at LO + 40 MHz is R_sw/(R_sw + 25 ohm), and a larger C1 narrows the band at LO + 1 MHz. Switch width, C1 and the non-overlap gap all move rejection and loss along one curve, and even an ideal switch with no line capacitance needs 1.73 dB of loss for 15.5 dB at tt. bpf_in now has 340 um switches (34 fingers of 10 um, the line on the shared inner drains) and 407 pF a pair as cap_mim_m3_2 stacked over cap_mim_m3_1, for 15.4 to 16.8 dB of rejection and 2.2 to 2.6 dB of loss over the corners and LO frequencies (bpf_in bench).

Junction areas of wide switches
   The single-finger ad and pd values counted a 200 um finger's whole sidewall on the line. With fingers and the line on shared inner drains the same rejection costs about 0.1 dB less.

bpf_out source impedance
   bpf_out was first sized against a 150 to 250 ohm source, which needed 51 pF and 80 um switches and lost 3.1 dB in band. With R_L raised to about 1 kohm (below), C3 and the switches were scaled down.

bandstop and gmbias
-------------------

Fixed sinks took the whole current
   The replica of the tails in gmbias uses narrow devices that carry about 1/4.7 of a unit tail, not 1/8, so the fixed sinks pulled the switched nodes to 0.15 V. The sink diode is now seven units.

Common mode follows the code
   The current-mode CMFB of the first chain had a loop transconductance of only 1 to 2 mS, and its fixed sinks came from a replica of the tails, so the switched-node common mode moved from 0.39 to 0.47 V over the code range. Each gm unit now carries its own pair of sinks, whose gate line the code switches with the unit's tail line: to the cell's CMFB output when the group is on, to vss when it is off. The CMFB diode then carries two unit currents at balance whatever the code, so the common mode no longer depends on it (0.04 mV from code 0 to 31 at tt, gmbias bench). The first cut of this CMFB sat 16 mV above vcm because the pair's two drains sat at different voltages. A matched diode load on the other drain, a pair twice as wide and a tail 3 % above four unit tails centre it within 4 mV at every corner and at -40 and 85 C (scratch operating-point deck of one gm cell and gmbias, schematic).

Gain of the first chain
   With R_L at 254 ohm the notch was 85 MHz wide at half depth and cost 2.3 dB at LO + 1 MHz in the bandstop block bench, and the first chain gave 8.9 dB of gain at tt against the 12 dB of the specification (passband bench, tt, 400 MHz). gm current injected into a node while its switch is on flows into the loop rather than into C_n, which widens the notch beyond the 38 MHz of the section without gm cells. A scratch sub-chain deck without the clock buffers (not kept) was swept at tt: R_L of 0.25, 0.5, 1.0, 1.5 and 2 kohm, C3 of 7 to 51 pF, bpf_out switches of 40 to 80 um and R_F of 480 and 600 ohm. The chosen set is R_L of 1.5 kohm (three 508 ohm units in series), C3 of 22 pF with 60 um switches and R_F of 600 ohm, which gave 13.2 dB in the sub-chain and 32.0 dB of untrimmed rejection. The larger R_L raises the divider at Y, the larger R_F raises the gain and improves the match, and bpf_out needs less capacitance behind a higher source impedance.

Notch width
   With R_L at 1.5 kohm the first chain's bandstop block bench gave a notch 95 MHz wide at half depth and 1.65 dB of loss at LO + 1 MHz, and its depth was 9.8 dB. The notch is still wide, because its width is set by the resistance around the bandstop's loop times C_n and that resistance is the gm stage's output, the switches, R_O and bpf_out at LO + 40 MHz, a few hundred ohm. A larger C_n (below) narrows it; a notch of 30 MHz would need about three times the C_n and the gm current.

Rejection set by depth
   The first chain's rejection was 4 to 7 dB short at every corner and could not be trimmed up. The bandstop and bpf_out were benched together with R_O, since whatever raises the resistance outside the bandstop's switches raises its re-radiation too. In scratch decks with the real switches and bpf_out and ideal gm cells, R_O of 100 to 300 ohm with C3 of 33 to 50 pF gave 26 to 29 dB for the pair against 20 dB with neither, and every 100 ohm of R_O cost about 0.5 dB at LO + 1 MHz. The chain now has R_O of 107 ohm, R_L of 4 kohm, C3 of 50 pF a pair and 70 um bpf_out switches, and the bandstop block bench (now with coupling, R_L, R_O, bpf_out and the LNA load) reads 14.7 dB of depth at tt. The chain gives 42 to 43 dB of rejection at codes 12 to 16 at tt (notch bench, schematic).

Switched-node capacitance costs passband gain
   Each switched node floats with Y through C_n while its switch is open, and its capacitance to ground is recharged when the switch closes. In a scratch deck with ideal gm cells, 0.4 pF to ground on each switched node cost 2.6 dB at LO + 1 MHz against none. The gm units' input devices were narrowed to 4 um and their sinks to 3.5 um, which halves the sinks' drain junctions at 0.24 V of overdrive, and C_n was raised from 6.6 to 10 pF, so the nodes' own capacitance weighs less and the notch is narrower. The degeneration was shortened to keep G per pF. Together this raised the chain's gain at tt from 11.75 to 13.09 dB (passband bench, schematic).

Output conductance of the gm cells
   The first gm cell loaded each switched node with 0.23 mS (4.3 kohm), half from the 0.35 um input devices and half from the short sinks. Inputs of l=0.5 um and sinks of l=1 um halve it.

G under the leakage
   With tails of 20 uA a unit side, G fell 1.9 % at 0.5 V peak between opposite nodes at tt and 2.7 % at fast_hot (scratch large-signal deck of one gm cell). The tails carry 30 uA, and with the narrower inputs G falls 1.6 to 1.9 % at 0.4 V peak and 2.7 to 3.1 % at 0.5 V over the corners; the leakage leaves about 0.36 V peak between opposite nodes in the chain.

Extracted bandstop ten times slower
   Magic writes one device for each gate finger, resistor strip and MIM unit, about 1900 devices against 260 in the schematic, and a 0.2 us run of the bandstop block bench took 680 s against 64 s (an equivalent schematic with every unit written out). layout/merge.py folds parallel copies of a FET or MIM with the same nets and sizes into one line with m, which changes no figure, and the sign-off configurations simulate that netlist.

m on the kit's fixed-width poly resistors
   Folding the degeneration resistors into sky130_fd_pr__res_high_po_0p35 lines with m moved the bandstop's response completely. ngspice drops m on that subcircuit in some decks (a lone instance with m=24 read 30.8 kohm, the same instance beside a res_high_po with m read 1.28 kohm). The merge leaves resistors as drawn.

Narrow fingers in the first layout
   The first layout drew the CMFB tail as ten fingers of 4.96 um instead of four of 12.4 um, and the extracted switched nodes sat 27 mV below vcm. Every bias device is drawn with the schematic's own finger width.

Capacitance of the first layout
   The first layout put 600 to 627 fF on each switched node, 188 fF of it to vss, and 451 fF of MIM bottom plate from Y to vss. On the extracted core the bandstop block bench lost 4.8 dB from X to Y at LO + 2 MHz against 2.0 dB on the schematic, and the depth fell from 14.7 to 13.0 dB. C_n is now cap_mim_m3_2 stacked over cap_mim_m3_1 with the switched node on the shielded met4, which halves Y's bottom plate, and the layout was compacted.

Sinks out of saturation under the leakage
   With the switched nodes at vcm (vdd/4) the leakage's trough took each gm unit's sinks out of saturation, and the chain compressed the passband tone by 1.10 dB at fast_hot (blocker bench at code 8, schematic). The switched nodes now sit at vsw, 0.3 vdd from their own tap of the gmbias divider, while Y and the output stay at vcm. This gave 0.89 dB at fast_hot (code 7) and 0.42 dB at slow_cold (code 18), with 0.27 V peak at X (blocker bench, schematic).

Compression of the back end
   Three further attempts left the compression above the 0.7 dB aimed for at fast_hot. Tails of 45 uA a unit side raised it in a scratch deck of the bandstop and bpf_out with the chain's source (1.23 dB against 1.10 dB). Switched nodes at 0.65 V, or sinks of w=5 um, left the back end at 0.58 and 0.68 dB in that deck. The same deck with ideal G cells reads 0.04 dB, so about 0.57 dB comes from the transistor gm cells under the leakage and about 0.33 dB from the gm stage. The figures on the drawn core at each corner's best code are in the best-code records (design review, R11).

CMFB phase margin of the drawn core
   With the drawn core the CMFB loops read 31.6 deg at fast_hot and 36.7 deg at tt against 45 (stability bench, extracted), from two poles near the crossing: the sense node (two 100 kohm resistors and the 24 um pair's gate) and the sink-gate line. In scratch loop decks cut from the stability bench (extracted, every corner and crossing), 50 to 150 fF across each sense resistor gave 49 to 62 deg at fast_hot but adds that capacitance between opposite switched nodes, and a pair of 8 um turned the loop's phase past -180 deg near 70 kHz with 15 dB of gain at slow_cold. Sense resistors of 50 kohm and a pair of 12 um give 53.1 deg (fast_cold) to 81.6 deg (slow_cold) with 23 to 29 dB of low-frequency loop gain.

Passband gain of the drawn core
   With the extracted core in the chain the passband gain at tt and 400 MHz is 11.31 dB against 14.31 dB with the schematic core (passband bench, 2026-12-20), under the specification's 12 dB, and the bandstop bench loses 2.23 dB at LO + 2 MHz against about 1.0 dB on the schematic. The notch is as deep as on the schematic (14.95 dB against 14.81 dB at tt). The loss was first put down to the wiring on the switched nodes (about 78 fF to vss, 67 fF to the opposite node and 24 fF to each quadrature node a node, mostly from the band's met3 tracks). Three layouts that cut that wiring left the gain where it was (Switched-node wiring of the drawn core); most of the loss comes from the wiring on the gm cells' source nodes (Source-node wiring of the gm cells). gain_typical stays on signoff/pending until that wiring is cut.

Switched-node wiring of the drawn core
   Three layouts cut each switched node's wiring to vss and to the other switched nodes, each on top of the one before. Capacitance per switched node from the extraction (p0 to p3, the n side the same; quadrature to each of the two neighbours), fF; Y to vss for yp; bandstop bench and passband bench at tt, 400 MHz, code 16, extracted core, 2026-12-21 (the first row from 2026-12-20).

   .. list-table::
      :header-rows: 1

      * - layout
        - to vss
        - opposite
        - quadrature
        - gm source nodes and sink lines
        - to Y
        - Y to vss
        - depth, loss at LO + 2 MHz, notch
        - passband gain
      * - first drawn core
        - 74 to 78
        - 60 to 67
        - 24
        - 52
        - 314 to 326
        - 230
        - 14.95 dB, 2.23 dB, LO + 40.5 MHz
        - 11.31 dB
      * - 1: yp lines on met3 between and outside the four tracks, band 6.7 um high
        - 67 to 73
        - 13 to 18
        - 25
        - 49
        - 425 to 432
        - 286
        - 14.98 dB, 2.27 dB, LO + 40.4 MHz
        - 11.27 dB
      * - 2: and in each gm unit met1 only at the top of each drain, li-only sources and vss stripe
        - 60 to 65
        - 14 to 19
        - 23
        - 30
        - 425 to 432
        - 289
        - not run
        - 11.35 dB
      * - 3: and met1 yp lines between neighbouring stubs of different nets, stubs 0.14 um wide in the band
        - 56 to 62
        - 11 to 12
        - 13
        - 30
        - 461 to 483
        - 323
        - 14.98 dB, 2.23 dB, LO + 40.5 MHz
        - 11.32 dB

   Layout 1 as first drawn put the outer yp lines 1.3 um from the C_n rows and failed capm.11, capm.2b_a and cap2m.11 (LVS matched); its figures above are from that layout. The rows now keep 2 um from the outer lines, and layouts 2 and 3 pass DRC and LVS (signoff/bandstop.toml, drc and lvs). The wiring between switched nodes and to vss is not what costs the gain: in copies of the bandstop bench's deck at tt with the first core's extraction, removing every capacitor from a switched node to vss moved the loss from 2.23 to 2.20 dB, and removing every capacitor between switched nodes to 2.26 dB (plain ngspice with signoff's start-up settings, 2026-12-21). Layout 3 is kept: its switched-node wiring other than to Y is about half the first core's, its notch is as deep and the gain is unchanged; it adds 93 fF from yp to vss. Its notch_depth row reads 14.98, 14.80 and 14.46 dB at tt, slow_cold and fast_hot, and the layout fault (xcp strap under the C_n array, its patch moved to the new lines) brings it to 13.25, 13.17 and 12.86 dB, so the row still fails it (signoff/bandstop.toml, drc, lvs, spec and faults, 2026-12-21).

Source-node wiring of the gm cells
   In the same copies of the bandstop bench's deck, the first core's extraction with no wiring capacitance lost 0.85 dB at LO + 2 MHz (notch at LO + 42.9 MHz, 14.81 dB), with every capacitor on the gm units' source nodes (sp and sn of each group) removed 1.22 dB, with only their capacitance to vss kept 1.43 dB, with only that capacitance removed 1.96 dB, against 2.23 dB with all of it. The chain with that extraction and no capacitors on sp and sn gives 13.10 dB at tt and 400 MHz (passband bench, 2026-12-21). Each group's sp and sn join its units on a met2 line of the group band, as long as the row (about 465 um) and 0.5 um from the next line: the sink and tail lines, the other groups' lines and the other side's line. With the islands' wells (body on source, about 1.0 fF a unit to the substrate, as the extraction of layout 5 shows) and the tails' vdd stripes, the base group's sp carries 295 fF in layout 3, 89 fF of it to vss, 79 fF to sink and tail lines, 56 fF to the other groups' sp lines, 39 fF to vdd and 22 fF to sn lines; group 0's sp carries 112 fF, 96 fF of it from the lines. The schematic has only the devices' own capacitance there. The attempts on that wiring are in Source lines of the gm groups.

Source lines of the gm groups
   Four layouts of the source-node wiring, each from layout 3 of the switched-node wiring. Capacitance from the extraction of the i cell of the p side (the other cells the same), fF: the base group's sp and sn and group 4's sp (on together at code 16, so the lines between them carry little current), group 0's sp; the switched nodes are 594 to 615 fF each in every layout, 56 to 62 fF of it to vss and 461 to 483 fF to Y, as in layout 3. Extractions of 2026-12-21.

   .. list-table::
      :header-rows: 1

      * - layout
        - base sp: total; vss, vdd, ptail, other source lines
        - base sn: total; other source lines
        - group 4 sp
        - group 0 sp
        - bench
      * - before: met2 lines in the group band, 0.5 um pitch, beside the sink and tail lines
        - 295; 89, 39, 18, 48 to group 0's sp, 49 to sink4
        - 273; 51 to group 4's sp, 48 to group 0's sn
        - 230
        - 112
        - 11.32 dB (passband bench, tt, 400 MHz)
      * - 1: no source lines, each unit's sp and sn in its own column; schematic of single units in doubled groups
        - 167; 76, 38, 18, none
        - 146; none
        - 111
        - 7
        - see below
      * - 2: met3 lines over the tails, 0.8 um pitch, sp lines then sn lines, group band 6 um lower
        - 238; 92, 40, 19, 41 to group 4's sp
        - 226; 40 to group 4's sn
        - 201
        - 92 (39 to its own sn)
        - passband run stopped unfinished
      * - 3: sp lines on met3 between the tails and the group band at 1.18 um pitch, sn lines over the tails at 1.6 um
        - 258; 99, 39, 41 to tail lines, 29 to group 4's sp
        - 219; 22 to group 4's sn
        - 192
        - 64
        - not run
      * - 4: as 2, each line only over its group's units, none for group 0 (one unit), 0.98 um pitch
        - 228; 92, 40, 19, 32 to group 4's sp
        - 215; 31 to group 4's sn
        - 183
        - 7
        - 11.85 dB (passband bench, tt, 400 MHz, 2026-12-21); 7.93 dB at slow_cold, 500 MHz

   Layout 1 is the reading that every unit of a group sits at the same voltages, so that the lines carry no signal current. Magic and the match of signoff extract accept it, and layout/merge.py --units folds the units' copies back into one a group (their nets renamed to the first copy's, the wiring capacitors summed, 488 devices as before). signoff refuses that netlist: it is no extraction of a schematic of single units (444 pfet_01v8 there, 52 in the netlist, parallel ones as one). Unfolded it holds 1272 devices against 488, and its passband run at tt was stopped unfinished after 1394 CPU seconds, already 16 % over the about 20 CPU minutes of a whole run of the first drawn core (Run cost with the extracted core); its whole run was not timed. It is kept on the branch source-fix-units. Layouts 2 to 4 keep the schematic's groups: the lines are needed, and met3 lines couple about 0.08 fF/um to a neighbour 0.5 um away. Layout 4 is kept: its lines put about 65 fF less than those before on the base group's sp, none of it to a sink line or an opposite source node. Layout 4 passes DRC and LVS and its notch_depth row reads 15.23, 15.07 and 14.67 dB at tt, slow_cold and fast_hot, with the notch at LO + 40.52, 37.97 and 43.88 MHz at code 16 and a loss of 1.80 dB at LO + 2 MHz at tt against 2.23 dB; the layout fault is caught (signoff/bandstop.toml, SIGNOFF PASS, 2026-12-21). In the chain it gives 11.85 dB at tt and 400 MHz against 11.42 dB with layout 3's source lines and the same step control, and 7.93 dB at slow_cold and 500 MHz against 7.61 dB (passband bench, signoff sim, 2026-12-21), and 0.76 dB of compression at fast_hot, code 16 (blocker bench); at fast_hot's best code, 15, it reads 1.02 dB with the same swing at X (Best code on transistors, Layout 4), over the compression row's 1 dB. It is the drawn core from this commit on; both gain rows still miss, by 0.15 and 0.07 dB (clean-clone CI run of 5a47ee0: 11.85 dB at tt, 7.93 dB at slow_cold and 500 MHz). In that run the ring-down at fast_hot reads 0.057, against 5.9e-6 on the first core (stability bench), inside the 0.5 allowed; its cause was not looked into.

   Two more attempts at the gain, in copies (passband bench at tt and 400 MHz, signoff sim, 2026-12-21): the gm stage's feedback resistors 4 % longer (l=9.4 um) gave 11.90 dB against 11.85, because the load at X, not R_F, sets the gm stage's gain there, and 0.82 dB of compression at fast_hot against 0.76; not kept. Layout 4's extraction with every capacitor from a gm source node (sp, sn) to vss removed gave 12.48 dB. Input pairs with their body on vdd were tried for it (layout 5, branch body-vdd, not merged): the two islands of a unit share one well with an n-tap column on vdd, DRC and LVS pass, but the islands' wells carry only about 1.0 fF a unit (24 fF of the base group's 92 fF to vss), about half of what left vss moved to vdd (base sp 211 fF against 228 fF), and with the body on vdd each unit's G drops by gm/(gm + gmb): the notch moved 1.4 MHz towards the LO at tt and 2.2 MHz at slow_cold, and the loss at LO + 2 MHz rose from 1.80 to 2.12 dB at tt (bandstop bench, extracted, 2026-12-21). Not kept; the chain was not run on it. The rest of the capacitance to vss is the source lines' own, so the 12.48 dB is not reached by the wells alone.

Gain after the bandstop
   Both gain rows still missed on layout 4 (11.85 dB at tt and 400 MHz, 7.93 dB at slow_cold and 500 MHz), and gain before the bandstop raises the leakage's swing at X and with it the compression. Six changes after the bandstop, each in a scratch copy, notch bench at tt, 400 MHz, code 16 with the leakage, extracted core of layout 4, signoff sim, 2026-12-21:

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

   R_L costs no rejection: a higher load raises the divider at Y at LO + 1 MHz. R_O, C3 and the bpf_out switches move along one curve, R_O the best of them at about 0.3 dB of gain for each dB of rejection. The chain now has R_O of 80 ohm (two strips of w=5.73 um and l=1.54 um in parallel, since res_high_po comes in fixed widths) and R_L of 8 kohm (w=1.41 um, l=33.7 um): 12.15 dB at tt and 400 MHz, 8.29 dB at slow_cold and 500 MHz, 55.05 mW (passband bench); at fast_hot, code 16, 40.16 dB of rejection and 0.74 dB of compression with 0.31 V peak at X (blocker bench), against 40.09 and 0.76 dB before (extracted core, signoff sim, 2026-12-21). In the bandstop bench the notch deepens by about 0.9 dB with the lower R_O: 16.15, 15.92 and 15.66 dB at tt, slow_cold and fast_hot on the extracted core, 15.93, 15.80 and 15.46 dB on the schematic. notch_depth's limit follows the schematic's worst corner: 14.5 dB, 0.96 dB under it. The planted layout fault reads 14.38, 14.23 and 14.02 dB there and fails it (bandstop bench in a patched copy, extracted, 2026-12-21); against the old limit of 13.4 dB it would have passed. The noise estimate reads 3.02 dB at tt against 3.08.

Rejection after the gain change
   With R_O of 80 ohm the chain rejects about 0.9 dB less at code 16 (41.86, 40.97 and 39.41 dB at tt, slow_cold and fast_hot against 42.74, 41.91 and 40.09; notch bench, clean-clone CI runs of 725c9c9 and 5a47ee0), and the best-code windows put slow_cold at 85 C and the crossing slow_hot (ss, 1.7 V, 85 C) at about 37.5 dB, under the 38 dB aimed for, where layout 4 with R_O of 107 ohm gave 38.37 dB at slow_cold 85 C (Best code on transistors). The locked rejection row asks 35 dB after trim; the 38 dB is the design target, and the gain rows are locked, so R_O stays at 80 ohm. The recorded trades on this curve are the six changes of Gain after the bandstop: R_O, C3 and the bpf_out switches each buy rejection with passband gain at 0.15 to 0.3 dB of gain a dB, and R_L buys gain alone. What would lift both is less loss in the bandstop itself, most of which is the source-line wiring of the gm groups on layout 4 (Source-node wiring of the gm cells).

Rejection by code under the leakage
   The rejection is not monotonic in the code near its best: at fast_hot code 15 reads 39.17 dB between 39.33 at 14 and 39.41 at 16, and at fast_hot_low_supply code 14 reads 37.51 dB between 38.02 and 38.26 (notch bench, make best-code, 2026-12-22). At fast_hot the passband tone's gain under the leakage falls at code 15 (11.00 dB against 11.25 at code 14 and 11.30 at code 16), as the compression of 1.02 dB at code 15 on layout 4 with R_O of 107 ohm showed; at fast_hot_low_supply it rises at code 14 (9.87 dB against 9.69 and 9.66), so there the leakage's output rises by about 0.7 dB. Codes 14 and 15 switch on groups 1 to 3 with and without group 0, code 16 group 4 alone. The cause is not found; the model's G(code) and its compression under the leakage will need a term for it, or the gm groups a fix.

Slow common mode at start-up
   The startup bench gave 8.05 us at slow_cold, the whole run, against 5 us (extracted core, 2026-12-20): vcm swung from 1.02 V to 0.03 V and the switched nodes from 0.92 V to 0.22 V in the 8 us after the ramp. vcm came from a 65 kohm divider tap that also set vsw, and R_L ties Y to it, so a common-mode step on the switched nodes reached Y through C_n, moved vcm and with it the CMFB reference vsw, which moved the switched nodes again: a loop of gain near one between about 30 and 270 kHz. vsw now has a chain of its own that nothing loads, and vcm comes from the same chain ten times in parallel (about 6 kohm), so Y and vcm settle through R_L and C_n with a time constant near 0.4 us (gmbias bench: vcm 0.45 V and vsw 0.544 V at tt, 0.128 mW). The CI run's startup deck at slow_cold, run again in plain ngspice with the same start-up file (extracted core, 2026-12-21), now settles every node within 2.05 us: vcm 0.59 us, X 0.02 us, the switched nodes 2.05 us, xc_p 1.12 us and the output 0.68 us. tt and fast_hot are judged by the CI run.

Poly resistor values
   res_high_po of w=1.41 um and l=1 um is 508 ohm, not the 230 ohm its squares suggest, because the contacts add about 280 ohm. R_L is one strip of w=1.41 um and l=33.7 um (8.0 kohm) and R_O two of w=5.73 um and l=1.54 um in parallel (80 ohm); until Gain after the bandstop they were 16.2 um (4.0 kohm) and one strip of l=0.6 um (107 ohm).

Crossed corners
---------------

Each block bench once at the six crossings of the specification's ranges (``make crossed``, benches/blocks/crossed.toml), outside CI. The first run (2026-12-20) was stopped before the bandstop bench at slow_rc_low and fast_rc_high, and its gmbias ran before vsw and vcm got chains of their own; the gmbias and bandstop rows below are from the run of 2026-12-22 on commit 725c9c9 (R_O of 80 ohm, R_L of 8 kohm), whose other rows repeat the first run's to the digits shown. Figures read from build/crossed.md; the bandstop is the extracted core, the other blocks schematic.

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
     - 1.13
     - 0.52
     - 0.91
     - 0.36
     - 0.72
     - 0.73
   * - clkbuf ga crossing margin, mV
     - 134
     - 125
     - 87
     - 43
     - 94
     - 119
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

What missed there: the clkbuf duty error of 1.13 % at slow_hot, outside the 1 % band held at the locked corners; bpf_out's rejection of 14.6 to 15.3 dB at slow_hot, fast_hot_low_supply and slow_rc_low, under the 16 dB of the plan; the gm stage's 0.64 dB of compression in its block bench at fast_hot_low_supply, where the inverters have the least headroom; the bandstop's loss at LO + 2 MHz of 3.37 dB at slow_hot (3.75 dB with R_O of 107 ohm). Each is on the pending list. The bandstop's notch at code 16 lies at LO + 32.5 to 51.8 MHz over the crossings, so every crossing needs its own code (Best code on transistors). In scratch loop decks cut from the stability bench, the CMFB loops keep 53.1 deg at fast_cold and 63.8 to 81.6 deg at the other crossings (CMFB phase margin, above).

Benches
-------

Best-code windows beside the CI
   Of the best-code windows started at nice 19 beside the clean-clone CI run of 725c9c9 (2026-12-21), three (slow_cold, slow_cold 85 C, fast_hot -40 C) passed the notch bench's 150-minute time-out while they waited for a slot in the store, and benches/chain_crossed.toml gave the crossed windows only 60 minutes. The crossed configuration now has the chain's 150 minutes, and the three windows were started again, reading the runs that the store held. At slow_rc_low and fast_rc_high the first centres (17 and 16) were guessed from the direction of the process and RC corners and lay 7 to 10 codes from the notch (the crossed bandstop bench puts it at LO + 49.5 and 32.9 MHz at code 16); the centres now come from that bench's notch, plus one code for the leakage (Best code on transistors).

Simulator start-up file
   The same passband deck gave 13.21 dB through signoff and 12.65 dB in a plain ngspice call, because signoff's start-up file sets the kit's HSPICE compatibility mode (ngbehavior=hsa). Every bench runs through signoff, and chain.py's own ngspice calls inherit the same start-up file, so all figures use that mode.

Run time and tolerances
   One chain transient of 1.5 us takes about 7 CPU minutes at tt on an idle core and 10 to 15 minutes with eight runs side by side, and the startup run of 9.5 us at 250 MHz about 45 minutes. signoff starts runs in the order of the locked rows, so the three startup runs start last, and the first CI estimate was over 120 minutes. The fixes are looser transient tolerances (reltol 3e-3, trtol 20, which moved the passband gain at tt by 0.07 dB, within 0.002 dB of reltol 2e-3 or trtol 12 alone, in plain ngspice runs), a startup run of 9.05 us, one notch run with both tones, and a 0.5 us window for confirm.

Run cost with the extracted core
   The extracted core doubles the cost of a chain transient. The figures below are wall times of runs made on 2026-12-20 with 8 to 20 runs side by side on 8 cores, and CPU times read from ps where a run was watched; the run table of the verification plan assumed 7 CPU minutes a 1.5 us transient.

   .. list-table::
      :header-rows: 1

      * - bench, run
        - netlist
        - runs in CI
        - cost of one run
      * - passband, 1.5 us, tt
        - schematic core
        - 9
        - 584 s wall
      * - passband, 1.5 us, tt
        - extracted core
        - 9
        - 1113 s wall; about 20 CPU minutes
      * - notch, 1.5 us (best-code windows)
        - extracted core
        - 11
        - about 20 CPU minutes
      * - stability (12 .ac runs and a 1.5 us ring-down), tt
        - extracted core
        - 3
        - 1280 s wall
      * - startup, 9.05 us at 250 MHz, slow_cold
        - extracted core
        - 3
        - about 66 CPU minutes
      * - bandstop bench, 0.8 us, tt (signoff/bandstop.toml)
        - extracted core
        - 3 and 3 for the layout fault
        - 780 s wall
      * - noise, .noise of the gm stage with stand-ins
        - schematic
        - 3
        - 3 s

   Startup tolerances, 2026-12-21: the startup deck of the clean-clone CI run of 1222a9e at tt, run in plain ngspice with signoff's start-up file, three copies side by side on a machine with three to five other runs: reltol 3e-3 (as in CI) 2717 CPU seconds, 168201 time points, worst node 0.864 us; a 1 ns ceiling in place of 200 ps 2737 s, the same figures (the ceiling does not bind: the clock edges set the steps); reltol 1e-2 2381 s, 142986 points, worst node 0.876 us (xc_p; vcm 0.568 against 0.560 us). The startup run now uses reltol 1e-2: 12 % less CPU time for 0.012 us, a tenth of the row's margin being 0.41 us. In the clean-clone CI run of 5a47ee0 (layout 4 and reltol 1e-2 together) the startup bench read 0.87 us at tt, 0.87 us at slow_cold and 0.65 us at fast_hot, against 0.86, 2.05 and 0.66 us in the run of 1222a9e (first drawn core, reltol 3e-3); at slow_cold the switched nodes now settle at 0.87 us against 2.05 us, in 150967 time points against 170492. Which of the two changes moved the slow_cold figure is not separated here: the CI run's slow_cold deck at reltol 3e-3 was started in plain ngspice with the same start-up file, but had not finished when the session ended.

   The levers kept: KLU for every chain transient (23 % less CPU time, same figures, notch bench at tt), a 200 ps ceiling for the startup run (54 % less, settling moved by at most 0.02 us at tt), the two runs of the blocker bench and the three of the confirm bench side by side in one bench, and the two configurations of signoff/ run at once by ``make signoff``, so that the drawn core's runs overlap the chain's. The last two change no figure and move only wall time. The 20 ps ceiling of the chain transients stays (design review, R19).

CI over its time limit
   The clean-clone CI run of commit bf2c1b1 did not finish inside the CI's 120 minutes. The drawn core's configuration passed in about 45 minutes beside the chain's, but signoff starts a configuration's runs in the order of its rows, as many at once as it has cores, and the chain's queue of passband, notch, confirm and blocker runs took about 80 minutes before the stability and startup runs could start; the three startup runs then took over an hour each. Three changes:

   - One store of chain transients (build/runs), named by what a deck simulates (its lines and the lines of every file it includes, comments left out). A bench that asks for a run that another bench has made, or is making, reads that run. The passband bench is now a command bench with the passband's three -40 dBm tones; the notch bench adds the leakage to the same three tones; the blocker bench's two runs are then the passband's and the notch bench's runs at the same code. Per corner this leaves 8 chain transients instead of 10.
   - ``make signoff`` gives the chain's configuration a slot for each of its 44 runs (signoff's -j), so that the startup runs start at once instead of after the queue, and chain.py runs every chain transient but the startup run at nice 10, so that the startup runs keep whole cores.
   - Time-outs of 150 minutes for the chain benches and 180 for startup, for runs that share the cores.
   - At most six short chain transients simulate at once (slots in the store), beside the three startup runs: with all 35 at once the clean-clone CI run of commit 1222a9e gave each 1.5 us run about 19 CPU minutes against 11 on a quiet machine, and took 142.9 minutes and 855 CPU minutes (.ci/run; the chain's spec check 7565 s, its planted fault 958 s after it), green but past the CI's 120 minutes. A bench waiting for a slot takes no CPU.
   - trtol 7 under a 100 ps ceiling for the chain transients in place of trtol 20 under 20 ps (Step ceiling of the chain transients), about 15 % less CPU time. The clean-clone CI run of this session (commit 1222a9e) still had the 20 ps ceiling.

   The clean-clone CI run of commit 5a47ee0 (layout 4, startup at reltol 1e-2, six slots; `.ci/run` in a fresh clone, 2026-12-21) was green: signoff/bandstop.toml SIGNOFF PASS, nicnotch SIGNOFF OPEN with every miss on the pending list, lock and faults PASS. It took 132.6 minutes of wall time and 659.7 CPU minutes, with the best-code records, two helpers' runs and a scratch startup run on the same machine at lower priority (and for its first 20 minutes one helper's runs in a scheduling group of their own, at an equal share). The chain's spec check took 6885 s and the planted power fault 989 s after it. The startup runs ended after 40, 45 and 86 minutes (fast_hot, tt, slow_cold); the 32 short chain runs took 12 to 20 minutes each once they had a core, and from the 86th minute on at most six of them ran while two cores stood idle, the last ending at the 117th minute. The short runs now take every core that no startup run holds: each startup run holds a lock in the store's slot folder while it simulates, and the number of slots is the machine's cores less those locks (commit 4ff0e41, tests in tests/test_chain.py). That commit was not run as a whole CI.

   With the three tones in the notch run the blocker bench's peak swing at X includes the passband tones' own peaks: 0.31 V at tt, code 16, against 0.28 V with one tone (blocker bench, extracted core, 2026-12-21); compression 0.42 dB and rejection unchanged. The notch run's gain at LO + 1 MHz moved from 10.90 to 10.89 dB and its rejection from 42.51 to 42.49 dB (notch bench, tt, extracted core).

CI over its time limit again
   The CI of commit 458a3fb did not finish inside its 7200 s; the CI of 3442760 had passed in 7179 s. Scratch runs of this session (plain ngspice with signoff's start-up file, extracted core of layout 4, 2026-12-21, three to ten runs side by side on 8 cores, so CPU times compare only within one batch) measured the levers that were left:

   - A 0.3 us run of the notch deck at tt: 12009 time points for 120 LO periods, about 100 a period, four Newton iterations a point; device load 67 % of the time, factoring 17 %. The clock edges of the four buffer chains set the steps, as in the startup run.
   - Settling: the notch deck at tt, slow_cold and fast_hot and the passband deck at slow_cold and 500 MHz, saved from 0.2 us and read over 1 us windows that start at 0.25, 0.3, 0.4 and 0.5 us. Against 0.5 us, a 0.4 us start moved every gain and rejection by at most 0.03 dB (fast_hot's gain wanders by that much with the window's start); a 0.3 us start read slow_cold's gain 0.05 dB and its rejection 0.05 dB high. The chain transients now settle 0.4 us, so a run covers 1.4 us and a confirm run 0.9 us: 7 % and 10 % less.
   - Wiring capacitors under 0.1 fF: 946 of the 2446 in Magic's netlist, 36 fF of its 19300 fF, none to vss. Left out by layout/merge.py, the notch run at tt took 8 % less CPU time and moved by 0.005 dB, and the confirm loss at tt from 0.198 to 0.197 dB. The clean-clone CI run of commit 7a4a47c, which had them left out, then failed three passband runs (slow_cold at 500 MHz, fast_hot at 400 and 500 MHz) with ngspice's 'timestep too small' at 59 ns on vvdd (the slow_cold deck was rerun from the CI's own files: it fails with the capacitors left out, at either start of the saved window, and runs on with them in), and its startup bench read 2.89 us at tt, on the switched nodes, against 0.87 us. Likely cause, not checked net by net: with the small couplings gone, some nets keep too little capacitance for the trapezoidal steps. Fix: the merge keeps every capacitor again (commit after 7a4a47c); the rows that those three runs feed stayed open only because gain was already on the pending list, so that run's figures are not used.
   - Without any coupling capacitor the notch deck took 29 % less time; not kept, since that drops real coupling.
   - reltol 5e-3 (with the capacitors above left out): 13 % less time alone; the gain at tt moved by 0.03 dB, the rejection by 0.05 dB and the compression by 0.01 dB, but the confirm loss at tt by 0.08 dB (0.278 against 0.198 dB, code 15 alone by 0.17 dB), more than a tenth of its 0.3 dB margin, so it was not kept. reltol 1e-2 read the gain 1.5 dB low. Gear of order 2 took about 40 % longer.
   - The startup run: ceilings of 200 ps, 500 ps and 1 ns gave 142986, 141952 and 141952 time points and the same settling (0.872 us at tt); reltol 2e-2, and trtol 50 at reltol 1e-2 and 5e-2, had not finished after 40 minutes, when the present settings had taken 35. No tolerance of the startup run is changed.
   - The bandstop bench (signoff/bandstop.toml, three corners and three more for its layout fault) took 693 CPU s at tt with its 20 ps ceiling at ngspice's default tolerances; with the chain's step control (trtol 7 under a 100 ps ceiling, reltol 3e-3, KLU) about a third of the wall time in the same batch (both runs with the capacitors under 0.1 fF left out, below), with the notch moved from LO + 40.527 to 40.501 MHz, its depth from 15.231 to 15.251 dB and the loss from 1.797 to 1.793 dB. It now uses that step control.
   - Eight runs of the 0.3 us deck side by side took 160 s each against 119 s alone: 1.35 times as long.

   The clean-clone CI run of commit 7a4a47c (``.ci/run`` in a fresh clone, HOME empty, 2026-12-21, 17:24 to 18:58) was green and took 93.8 minutes of wall time and 551.5 CPU minutes on 8 cores: the drawn core's configuration SIGNOFF PASS (spec 316 s, layout fault 340 s), the chain's spec check 4805 s and its planted power fault 766 s after it. For its first 40 minutes eight best-code runs at nice 19 shared the machine; they were then stopped until its last 15 minutes. Those best-code runs (the window around code 17 at tt with its blocker run, the window around code 9 at fast_hot -40 C, ``make blocker-seeds``) used the netlist without the small capacitors and were stopped for good when the fault showed; none of their figures is recorded, and the crossed corners did not start. Eight short runs took slots before the three startup runs held their locks, so eleven chain runs shared the 8 cores at first; a new store's slots now open 20 s after its first request (STARTUP_GRACE_S in benches/chain.py, with a test), so that the startup runs hold theirs first. The slow_cold startup run ended after about 78 minutes and was the longest; the last short runs ended some minutes before it. The commit after it, which keeps every capacitor and adds the grace, had not finished a whole CI run when this session ended, and the chain figures of the run of 7a4a47c are not used, because of the capacitors above. The CI of commit 6371955 (every capacitor kept, the grace) passed on the project's CI in 6149 s. The clean-clone CI run of commit 725c9c9 (R_O of 80 ohm and R_L of 8 kohm, 2026-12-21, 22:33 to 00:25) was green, with both gain rows met, and took 111.3 minutes of wall time and 607.0 CPU minutes on 8 cores, with thirteen best-code runs at nice 19 on the machine all the while: the drawn core's configuration SIGNOFF PASS (spec 292 s, layout fault 366 s), the chain's spec check 5616 s and its planted power fault 1012 s after it; the startup runs took 32, 36 and 77 minutes (fast_hot, tt, slow_cold).

Confirm window with the passband tones
   For the clean-clone CI run of commit 1222a9e the confirm bench took its centre code from the notch run and gave its neighbours the same three passband tones, read on its 0.5 us window. LO + 1 and LO + 3 MHz are not on that window's 2 MHz grid, and their spill into the LO + 40 MHz bin moved the loss at code 16 to 0.29 dB at tt and 0 dB at fast_hot, against 0 and 0.24 dB with the leakage alone (confirm bench, extracted core, CI runs of 1222a9e and bf2c1b1). The confirm bench runs its three codes with the leakage alone again; the 0.29 / 0.58 / 0 dB of that run are void. With the present step control (trtol 7, 100 ps) and the leakage alone it reads 0.20 dB at tt (codes 15 to 17 at -31.18, -31.54 and -31.74 dB; signoff sim, extracted core, 2026-12-21), so the loss moves by about 0.2 dB with the step control too.

Step ceiling of the chain transients
   Scratch runs of the notch deck at tt (extracted core, 2026-12-21, plain ngspice without signoff's start-up file, so without the kit's HSPICE compatibility mode: 10.84 dB at 20 ps against 10.89 dB through signoff) read the gain at LO + 1 MHz as 10.98 dB with a 10 ps ceiling, 10.84 with 20 ps, 10.63 with 40 ps, 9.99 with 60 ps and 9.58 with 100 ps (trtol 20), and 10.86 to 11.13 dB with trtol 7 and ceilings of 25 to 100 ps, for 490 to 1290 s of CPU time. The figures scatter by about 0.15 dB with the settings, and the chain's gain figures carry about 0.15 to 0.3 dB of numerical uncertainty, most likely on the low side. trtol 7 under a 100 ps ceiling lets the truncation error put the steps at the buffered clock edges: 10.92 dB against 10.84 dB at 20 ps and 10.98 dB at 10 ps, in 567 s against 671 s of CPU time, and with the start-up file 10.97 dB and 42.51 dB of rejection against 10.89 and 42.49 dB (notch deck at tt, the CI run's own deck, 2026-12-21). The chain transients now use it; the startup run keeps trtol 20 and its 200 ps ceiling. Smooth clock sources without breakpoints (tanh edges of the same 40 ps) cost as much at a 20 ps ceiling, and in the startup run (200 ps) they left the switched nodes' period averages wandering by 3 %, above the row's 2 % band, so the clocks stay trapezoids.

ngspice traps
   A parameter named ``ln`` clashes with the ``ln()`` function. ``compose`` reads a list of negative offsets as one subtraction, so each negative value is put in parentheses. ``let`` vectors are lost when the current plot changes, so values are kept in ``set`` variables or addressed as ``ac1.name``. Deck parameters are not visible in ``.control`` without ``.csparam``. ngspice repeats a time point at a breakpoint, so the waveform reader keeps the later sample.

Loop probe on a latched loop
   The double-injection probe reads the loop gain around the operating point that ngspice finds. A loop with positive feedback can settle at a rail, where its gain is below one and no crossing is found, so the stability bench alone would pass it; the bench now fails such a loop with its reason (design review, R14). The first planted fault (CMFB sense inverted) was aimed at the passband gain. With the drawn core the passband gain misses its row without any fault, so a fault aimed at it proves nothing. A gm stage with each feedback resistor returned from the other side's output latches, yet the bench passed it: run in a copy of the stability bench on that fault (signoff sim, tt, 2026-12-21), ngspice's operating point sits at the symmetric, metastable point (g_p at 0.83 V), so a check of the cut net's operating point (within 10 % of vdd of a rail) would not catch it, and the probe read 186.6 deg, since a cut of g_p alone sees the common-mode loop, negative through the shared supply and ground resistors, together with the differential one, which is positive. Cause: the bench cut one side of a differential loop. Fix: the bench also cuts g_p and g_n together at xrf_p and xrf_n with antiphase injection and forms the differential loop gain from the half-differences of the two sides (gm_stage_dm, counted in the worst margin), and it fails any loop whose gain at the lowest frequency lies more than 135 deg in phase from 0, that is positive feedback. Schematic gm stage with the extracted core, tt (stability bench, signoff sim, 2026-12-21, run good on the product and run crossed on a scratch copy with the crossed resistors): on the product the differential loop reads 87.1 deg of margin, against 95.8 deg for each one-gate cut, and the worst margin is 64.9 deg (cmfb_ip, cmfb_in); on the crossed copy it reads 25.4 dB at 180 deg at 1 kHz and the bench fails with "gm_stage_dm: the feedback is positive at low frequency", while the one-gate cuts still read 186.6 deg. Read from the two runs' loop data with the bench's loop code (not printed by the bench): the differential loop gain is 25.4 dB at 1 kHz on both, at 0 deg on the product and 180 deg on the crossed copy, crossing one at about 25 MHz, where the margin reads 87.1 and -92.9 deg. The crossed copy is not a planted fault: a planted fault reruns its row at every corner, and this bench holds a ring-down transient of about 15 CPU minutes. The planted fault is the gm stage's supply and ground resistors written with 32 strips instead of 16, which raises the gm stage from 23.1 to 34.9 mW (gm_stage bench, tt) and the chain above its 60 mW power row.
