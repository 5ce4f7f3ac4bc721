# nicnotch

nicnotch is the receive front-end filter of a sub-GHz FDD transceiver on SKY130. It is a differential 4-path bandpass filter placed ahead of the LNA, tuned by an LO from 250 to 500 MHz, with a notch at LO + 40 MHz that holds the transmitter's own leakage down. The notch comes from a series 4-path bandstop whose baseband is shifted by gm-C frequency shifting: cross-coupled gm cells between the I and Q switched nodes move the blocked band from the LO to LO + G/(2 pi C_n). A 5-bit code on pins trims G at production test.

```
             lo0..lo3 ──> clkbuf ──> ga: bpf_in   gb: bandstop   gc: bpf_out
                                      │              │                │
rfin_p/n ──> bpf_in ──> gm_stage ──X──||──X'── 8 switches ── C_n ──Y──> bpf_out ──> rfout_p/n
100 Ω diff  shunt      inverters      coupling      │   cross-coupled   shunt        200 fF per side
0 V DC      4-path C1  with R_F       MIM           │   gm cells, CMFB  4-path C3
                                                    R_L (1.5 kΩ) from Y to vcm
             trim[4:0], iref ──> gmbias ──> tail-gate lines of the gm unit groups, vcm
```

Every block is a hand-written SPICE subcircuit of 1.8 V devices, MIM capacitors and poly resistors, with junction areas on every transistor and estimated wire loads as separate capacitors. The whole chain is simulated on transistors in ngspice.

## Results

All figures are from the schematic (no block is drawn yet) and come from one `signoff run` of the whole configuration in a clean clone, on 2026-12-20, at the three locked corners: tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, passives high) and fast_hot (ff, 1.9 V, 85 C, passives low). No model exists yet, so every figure is from transistors, and the notch rows run at the untrimmed code 16.

| figure | specification | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain at LO + 1 MHz, 400 MHz LO | at least 12 dB at tt, 8 dB everywhere | 13.1 dB | 12.7 dB | 12.1 dB | passband |
| gain at LO + 1 MHz, 250 MHz LO | at least 8 dB | 15.1 dB | 15.3 dB | 13.4 dB | passband |
| gain at LO + 1 MHz, 500 MHz LO | at least 8 dB | 11.7 dB | 11.1 dB | 10.9 dB | passband |
| power, 400 MHz LO, clock buffers included | at most 60 mW at tt | 38.1 mW | 26.6 mW | 51.7 mW | passband |
| input return loss, worst of LO - 2, + 1, + 3 MHz (stretch) | at least 10 dB | 5.5 dB | 4.8 dB | 6.2 dB | passband |
| rejection at LO + 40 MHz, code 16, leakage at -3 dBm | at least 35 dB after trim | 30.1 dB | 31.0 dB | 27.7 dB | notch |
| the same over eight mismatch seeds at tt | at least 35 dB after trim | 27.8 to 30.6 dB | | | notch |
| compression of the LO + 1 MHz tone under the leakage, code 16 | at most 1 dB after trim | 1.71 dB | 1.08 dB | 1.78 dB | blocker |
| rejection of the leakage itself, code 16 | | 31.9 dB | 32.1 dB | 29.5 dB | blocker |
| output at the code above the best of codes 15 to 17, leakage level | at most 0.5 dB after trim | 0.18 dB | 0.22 dB | 0.09 dB | confirm |
| worst phase margin (gm stage loops, four CMFB loops) | at least 45 deg | 94.1 deg | 90.4 deg | 96.7 deg | stability |
| ring-down, envelope 1 us after a burst at LO + 40 MHz | at most 0.5 | 1.3e-8 | 4.1e-8 | 1.2e-9 | stability |
| settling after a 1 us supply ramp, 250 MHz LO | at most 5 us | 1.23 us | 1.20 us | 1.33 us | startup |
| noise figure at LO + 1 MHz, estimate from .noise of the gm stage with its source and load, without the switch noise and folding of the 4-path sections (stretch) | at most 8 dB | 2.2 dB | 2.4 dB | 2.3 dB | noise |

The rows that need the trimmed code (rejection, notch centre, trim range, model agreement, trim confirmation, compression) stay open until the model and the tester procedure exist; signoff/pending lists them with the untrimmed figures above. The bandstop block bench places the notch at LO + 40.6 MHz at code 16 and tt, with 28.8 MHz at code 0 and 52.7 MHz at code 31 (`make sweep-notch`, schematic).

## Running

The main job simulates the passband and the untrimmed notch at the typical corner and prints gain and rejection:

    make sim

The tests (the measurement code's own tests, then `signoff run` on every configuration in signoff/):

    make test

A clean-clone CI run takes about 65 minutes on 8 cores.

`make test` needs `signoff`, the project's sign-off command, which is installed on the design machines and run by CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, signoff/pending, which CI prints. `.ci/run` installs the Python packages of requirements.txt in a venv and runs `make test`. ngspice 45 and the sky130A kit under `$PDK_ROOT` are taken from the machine.

Block benches, for design work and outside CI: `make blocks` and `make sweep-notch` (the bandstop tone sweep at codes 0, 16 and 31).

## Ports

| port | direction | description |
|---|---|---|
| rfin_p, rfin_n | input | RF input, 100 Ω differential, 0 V DC, no DC current drawn |
| rfout_p, rfout_n | output | to the LNA, 200 fF per side, AC-coupled, 0.45 V DC |
| lo0 to lo3 | input | 25 % phases, lo_k high in the k-th quarter of the LO period, 0 to vdd |
| trim0 to trim4 | input | static CMOS levels, code = sum of trim_k 2^k |
| iref | input | 20 µA into the pin |
| vdd, vss | supply | 1.7 to 1.9 V, clock buffers included |

## Blocks and topologies

| block | file | topology |
|---|---|---|
| clkbuf | cells/clkbuf.spice | an inverter chain a phase with one branch a section; overlap removal by pulse narrowing on the bpf_in branch |
| bpf_in | cells/bpf_in.spice | shunt 4-path R-C section, 200 µm switches, 203 pF between opposite nodes |
| gm_stage | cells/gm_stage.spice | pseudo-differential current-reuse inverters with resistive shunt feedback on a shared supply resistor, AC-coupled input |
| bandstop | cells/bandstop.spice | series 4-path C-R section with coupling MIM, lvt switches, 5 pF C_n, 1.5 kΩ R_L; gm cells as segmented arrays of source-degenerated lvt PMOS units; resistive-sense current-mirror CMFB |
| gmbias | cells/gmbias.spice | iref mirror, binary-weighted unit-array DAC that switches tail-gate lines, tail replica for the fixed sinks, decoupled supply divider for vcm |
| bpf_out | cells/bpf_out.spice | shunt 4-path R-C section, 60 µm switches, 22 pF between opposite nodes |
| nicnotch | cells/nicnotch.spice | top level, wiring only |

The code switches unit groups of each gm cell on and off, so G follows 30 + code: a base group of 30 units and binary groups of 1 to 16 units, each with its own tail. This keeps every unit at the same overdrive, so linearity holds at every code.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | chain benches (decks, `chain.py` for the command benches), the testbench include `drive.spice`, the measurement code, block benches in benches/blocks/ |
| signoff/ | nicnotch.toml, the locked limits, the list of open items |
| tests/ | tests of the measurement code, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| doc/ | design review, design notes |
