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
   The block bench loads the stage with 270 ohm behind 15 pF and reads 18.3 dB. In the chain, the switched bandstop input takes about 3 dB more of the gain (a scratch sub-chain deck at tt, not kept: X over the input pins 15.3 dB), because the 4-path series section loads X with its harmonic re-radiation and the switch junctions. This is the largest unplanned loss of the first chain and is open.

clkbuf
------

Over-skewed first chain
   Skewing every stage gave a duty of 19 to 20 % and a 135 ps rise on ga. Only the bpf_in branch is skewed now, with a stronger pull-up in its last stage.

Overlap of bpf_in gates
   A balanced chain let neighbouring ga phases cross at 0.83 V, above the threshold of switches at 0 V. A weak pull-down in the third stage of the ga branch narrows the pulse by about 17 ps, so the crossing is at 0.64 V with 85 mV of margin.

Duty at 500 MHz
   The narrowing first gave 23.99 % at 500 MHz at tt and fast_hot, outside the 1 % band. The last ga stage pull-up was widened to 220 um and the third stage set to 14.5 um.

bpf_in and bpf_out
------------------

Rejection below the estimate
   With differential capacitors between opposite nodes, each node is connected twice a period, so the baseband time constant is half that of grounded capacitors of the same value. C1 was raised to 203 pF per pair.

Loss against switch width
   Drain and channel capacitance at the line is recharged every quarter period, so switches wider than about 200 um lose more in band than their lower resistance gains. bpf_in keeps 200 um switches.

Rejection above the 4-path estimate
   The depth limit of 1/(1 - 8/pi^2) quoted in the plan holds for a lossless section fed from its own source resistance only. A scratch run with 724 pF and 600 um switches gave 19.9 dB, so the rejection of a shunt section is set by C1, the switch resistance and the line capacitance.

bpf_out source impedance
   bpf_out was first sized against a 150 to 250 ohm source, which needed 51 pF and 80 um switches and lost 3.1 dB in band. With R_L raised to about 1 kohm (below), C3 and the switches were scaled down.

bandstop and gmbias
-------------------

Fixed sinks took the whole current
   The replica of the tails in gmbias uses narrow devices that carry about 1/4.7 of a unit tail, not 1/8, so the fixed sinks pulled the switched nodes to 0.15 V. The sink diode is now seven units.

Common mode follows the code
   The current-mode CMFB has a loop transconductance of only 1 to 2 mS, so the switched-node common mode moves from 0.39 to 0.47 V over the code range. A wider CMFB pair reduced this from 0.39 to 0.57 V. A replica-biased sink or a higher-gain CMFB is still open.

Gain of the first chain
   With R_L at 254 ohm the notch was 85 MHz wide at half depth and cost 2.3 dB at LO + 1 MHz in the bandstop block bench, and the first chain gave 8.9 dB of gain at tt against the 12 dB of the specification (passband bench, tt, 400 MHz). gm current injected into a node while its switch is on flows into the loop rather than into C_n, which widens the notch beyond the 38 MHz of the section without gm cells. A scratch sub-chain deck without the clock buffers (not kept) was swept at tt: R_L of 0.25, 0.5, 1.0, 1.5 and 2 kohm, C3 of 7 to 51 pF, bpf_out switches of 40 to 80 um and R_F of 480 and 600 ohm. The chosen set is R_L of 1.5 kohm (three 508 ohm units in series), C3 of 22 pF with 60 um switches and R_F of 600 ohm, which gave 13.2 dB in the sub-chain and 32.0 dB of untrimmed rejection. The larger R_L raises the divider at Y, the larger R_F raises the gain and improves the match, and bpf_out needs less capacitance behind a higher source impedance.

Notch width
   With R_L at 1.5 kohm the bandstop block bench still gives a notch 95 MHz wide at half depth (bandstop bench, tt, code 16), against at least 5 MHz planned as a floor, and 1.65 dB of loss at LO + 1 MHz. The depth of the bandstop alone is 9.8 dB. Narrowing it needs larger C_n with proportionally more G, or a switch arrangement that keeps gm current out of the conducting node. This is open.

Benches
-------

Simulator start-up file
   The same passband deck gave 13.21 dB through signoff and 12.65 dB in a plain ngspice call, because signoff's start-up file sets the kit's HSPICE compatibility mode (ngbehavior=hsa). Every bench runs through signoff, and chain.py's own ngspice calls inherit the same start-up file, so all figures use that mode.

Run time and tolerances
   One chain transient of 1.5 us takes about 7 CPU minutes at tt on an idle core and 10 to 15 minutes with eight runs side by side, and the startup run of 9.5 us at 250 MHz about 45 minutes. signoff starts runs in the order of the locked rows, so the three startup runs start last, and the first CI estimate was over 120 minutes. The fixes are looser transient tolerances (reltol 3e-3, trtol 20, which moved the passband gain at tt by 0.07 dB, within 0.002 dB of reltol 2e-3 or trtol 12 alone, in plain ngspice runs), a startup run of 9.05 us, one notch run with both tones, and a 0.5 us window for confirm.

ngspice traps
   A parameter named ``ln`` clashes with the ``ln()`` function. ``compose`` reads a list of negative offsets as one subtraction, so each negative value is put in parentheses. ``let`` vectors are lost when the current plot changes, so values are kept in ``set`` variables or addressed as ``ac1.name``. Deck parameters are not visible in ``.control`` without ``.csparam``. ngspice repeats a time point at a breakpoint, so the waveform reader keeps the later sample.

Loop probe on a latched loop
   The double-injection probe reads the loop gain around the operating point that ngspice finds. A loop with positive feedback can settle at a rail, where its gain is below one and no crossing is found, so the stability bench alone would pass it. The planted CMFB fault (sense inverted) is therefore aimed at the passband gain, which fell from 13.1 to 8.0 dB at tt with it.
