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
   The block bench loads the stage with 270 ohm behind 15 pF and reads 18.3 dB. In the chain, the switched bandstop input takes about 3 dB more of the gain (run ``iter`` at tt, X over the input pins 15.3 dB), because the 4-path series section loads X with its harmonic re-radiation and the switch junctions. This is the largest unplanned loss of the first chain and is open.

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

Wide notch and loss at LO + 1 MHz
   With R_L at 254 ohm the notch was 85 MHz wide at half depth and cost 2.3 dB at LO + 1 MHz in the block bench, and the first chain gave 8.9 dB of gain at tt against the 12 dB of the specification. gm current injected into a node while its switch is on flows into the loop rather than into C_n, which widens the notch beyond the passive 38 MHz. R_L was raised to about 1 kohm, which narrows the rotating-frame pole and raises the divider at Y, for 12.3 dB in the sub-chain run at tt, at the cost of about 4 dB of untrimmed rejection (32.7 to 28.8 dB).

Benches
-------

ngspice traps
   A parameter named ``ln`` clashes with the ``ln()`` function. ``compose`` reads a list of negative offsets as one subtraction, so each negative value is put in parentheses. ``let`` vectors are lost when the current plot changes, so values are kept in ``set`` variables or addressed as ``ac1.name``. Deck parameters are not visible in ``.control`` without ``.csparam``. ngspice repeats a time point at a breakpoint, so the waveform reader keeps the later sample.
