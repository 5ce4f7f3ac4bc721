# nicnotch

nicnotch is the receive front-end filter of a sub-GHz FDD transceiver on SKY130. It is a differential 4-path bandpass filter placed ahead of the LNA, tuned by an LO from 250 to 500 MHz, with a notch at LO + 40 MHz that holds the transmitter's own leakage down. The notch comes from a series 4-path bandstop whose baseband is shifted by gm-C frequency shifting: cross-coupled gm cells between the I and Q switched nodes move the blocked band from the LO to LO + G/(2 pi C_n). A 5-bit code on pins trims G at production test. The code that the trim picks moves with temperature (code 20 at slow_cold and 27 at slow_cold and 85 C, Best code on transistors), so a code found at one temperature does not hold the notch within 2 MHz of LO + 40 MHz over -40 to 85 C, and the code on the pins is set for the die's temperature.

```
             lo0..lo3 ──> clkbuf ──> ga: bpf_in   gb: bandstop   gc: bpf_out
                                      │              │                │
rfin_p/n ──> bpf_in ──> gm_stage ──X──||──X'── 8 switches ── C_n ──Y──R_O──> bpf_out ──> rfout_p/n
100 Ω diff  shunt      inverters      coupling      │   cross-coupled   80 Ω    shunt       200 fF per side
0 V DC      4-path C1  with R_F       MIM           │   gm cells, CMFB         4-path C3
                                                    R_L (8 kΩ) from Y to vcm
             trim[4:0], iref ──> gmbias ──> tail-gate lines of the gm unit groups, vcm, vsw
```

Every block is a hand-written SPICE subcircuit of 1.8 V devices, MIM capacitors and poly resistors, with junction areas on every transistor. The bandstop core (switches, C_n array, four gm cells) is drawn by layout/bandstop.py with klayout.db, extracted with Magic, and every chain bench simulates that extracted core with the other blocks from their schematics.

![bandstop core](doc/bandstop_layout.png)

## Results

Figures of the clean-clone CI run of commit 1913e80 (`.ci/run` in a fresh clone with an empty HOME, 2026-12-23, 47.8 minutes of wall time and 287.5 CPU minutes on 8 cores), unless a row names another run. The chain transients step at most 10 ps with trtol 7 (design notes, Step control of the chain transients). The bandstop core in every chain bench is the extracted layout 4; the other blocks are always schematics, and signoff's table calls the chain's figures "on the schematic" for that reason. No model exists yet, so the notch rows that need the trimmed code stay open (signoff/pending), and `make best-code` stands in for the tester procedure.

| figure | specification | result | run, core |
|---|---|---|---|
| gain at LO + 1 MHz, tt, 400 MHz LO | at least 12 dB | 12.69 dB | passband, extracted |
| gain at LO + 1 MHz, 250 / 400 / 500 MHz LO | at least 8 dB | tt 15.54 / 12.69 / 11.05 dB; slow_cold 14.28 / 11.16 / 9.48 dB; fast_hot 15.16 / 12.71 / 11.19 dB; slow_cold at 85 C 13.72 / 10.56 / 8.81 dB, and 13.00 / 9.95 / 8.24 dB at code 27, its best code | passband, extracted; at code 27 the passband bench through signoff sim, 2026-12-23 |
| rejection with the -3 dBm leakage at the untrimmed code 16 | at least 35 dB after trim | 41.84 dB tt, 41.08 dB slow_cold, 39.66 dB fast_hot | notch, extracted |
| rejection at code 16 over the eight mismatch seeds, tt | at least 35 dB after trim | 41.75 to 41.88 dB | notch, extracted |
| compression of the LO + 1 MHz tone under the leakage, code 16; peak swing at X with the three passband tones | at most 1 dB after trim (0.7 aimed for) | 0.39 dB, 0.28 V tt; 0.36 dB, 0.22 V slow_cold; 0.81 dB, 0.27 V fast_hot | blocker, extracted |
| output at LO + 40 MHz at code 16 above the least of codes 15 to 17, leakage alone | at most 0.5 dB after trim | 0.22 dB tt, 0.45 dB slow_cold, 0.08 dB fast_hot | confirm, extracted |
| power, tt, 400 MHz LO, clock buffers included | at most 60 mW | 56.52 mW | passband, extracted |
| input return loss, worst of LO - 2, + 1, + 3 MHz (stretch) | at least 10 dB | 2.45 dB tt, 2.02 dB slow_cold, 2.97 dB fast_hot (open) | passband, extracted |
| start-up settling after a 1 us supply ramp | at most 5 us | 0.86 us tt, 0.87 us slow_cold, 0.65 us fast_hot | startup, extracted |
| worst phase margin, gm stage loops (each gate, and both in differential mode) and four CMFB loops | at least 45 deg | 64.0 deg tt, 80.3 deg slow_cold, 57.8 deg fast_hot; gm stage differential 87.1 / 80.3 / 90.6 deg | stability, extracted |
| CMFB low-frequency loop gain | | 26.7 dB tt, 28.4 dB slow_cold, 25.0 dB fast_hot | stability, extracted |
| ring-down 1 us after a burst at LO + 40 MHz | at most 0.5 | 3.1e-7 tt, 4.9e-8 slow_cold, 7.2e-9 fast_hot | stability, extracted |
| notch depth of the bandstop with its load, code 16 | at least 14.5 dB (signoff/bandstop.toml) | 16.15 dB tt, 15.92 dB slow_cold, 15.66 dB fast_hot; the planted layout fault 14.02 to 14.38 dB | bandstop, extracted (signoff/bandstop.toml) |
| notch position and loss at LO + 2 MHz, code 16 | LO + 40 MHz at the trimmed code | LO + 40.31 MHz and 1.78 dB tt, 37.75 MHz and 2.19 dB slow_cold, 43.64 MHz and 1.81 dB fast_hot | bandstop, extracted (signoff/bandstop.toml) |
| switched-node common mode against vsw, worst of codes 0, 16, 31 | within 15 mV | 3.99 mV tt, 10.00 mV slow_cold, 1.95 mV fast_hot | bandstop, extracted (signoff/bandstop.toml) |
| noise figure at LO + 1 MHz, estimate (stretch) | at most 8 dB | 3.02 dB tt, 3.34 dB slow_cold, 2.90 dB fast_hot | noise, gm stage with stand-ins of the other sections |

The gain at slow_cold and 85 C is the gain row at the crossing of slow transistors, 1.7 V and the passives high with the hot end of the temperature range, and signoff/nicnotch.toml holds it there. The bandstop bench drives its switch gates from 40 ps sources, so its loss does not include the clock buffers' edges. The planted supply fault raises the power to 68.34 mW and fails its row.

Node-to-node budget at 400 MHz LO with the leakage at -3 dBm (notch bench, tt, code 16, extracted core, the same CI run; the sections' gains at LO + 1 MHz and their rejection of LO + 40 MHz, from one run that reads the pins, X, Y and the output):

| section | gain at LO + 1 MHz | rejection at LO + 40 MHz |
|---|---|---|
| source to pins (match and bpf_in) | -0.77 dB | 17.9 dB |
| gm_stage, pins to X | 16.52 dB | -4.4 dB |
| bandstop with coupling and R_L, X to Y | -2.12 dB | 16.7 dB |
| R_O and bpf_out, Y to output | -1.33 dB | 11.6 dB |
| chain | 12.30 dB (under the leakage) | 41.8 dB |

Best code on the transistors (`make best-code`, extracted core of layout 4; Best code on transistors, in doc/): with the -3 dBm leakage the chain's best code is 20 at slow_cold (41.85 dB, 0.39 dB of compression) and 27 at slow_cold 85 C (37.34 dB, under the 38 dB aimed for; 0.62 dB; 4 codes from the end), on commit 1913e80 (2026-12-23). The other corners were not run again after the gb drivers were resized. On commit 725c9c9 at the earlier 100 ps ceiling (2026-12-22) the best code was 17 at tt (41.99 dB, 0.49 dB), 16 at fast_hot (39.41 dB, 0.74 dB) and 9 at fast_hot -40 C (46.82 dB), and the crossings other than slow_hot, which is slow_cold at 85 C, read 38.26 to 46.82 dB; a window and some blocker runs were not finished, and the record lists them. Over the eight seeds at tt and code 16 the passband tone compressed 0.450 to 0.464 dB there (blocker bench, make blocker-seeds on commit 725c9c9 at the 100 ps ceiling).

The drawn core (layout 4): signoff/bandstop.toml gives zero DRC errors, an LVS match and SIGNOFF PASS (clean-clone CI run of commit 1913e80); 1683 x 140 um.


## Running

The main job builds what it needs on a fresh clone (a venv with the klayout module, the bandstop core's GDS and its extraction), then simulates one passband and one notch run at tt, 400 MHz LO and the untrimmed code 16, without mismatch samples, and prints the gain, the power and the rejection with each run's folder. It fails when a run leaves no figures:

    make sim

The tests (the measurement code's own tests, then `signoff run` on every configuration in signoff/):

    make test

`make test` needs `signoff`, the project's sign-off command, which is installed on the design machines and run by CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, signoff/pending, which CI prints. `.ci/run` installs the Python packages of requirements.txt (numpy, pytest, klayout) in a venv, draws and extracts the bandstop core, runs `make test`, and prints its wall time and its CPU time. ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT` are taken from the machine.

Every chain bench is a plain ngspice deck in benches/ around benches/drive.spice, and each run simulates all that it reads. A deck that compares two states of the chain (blocker's tone without and with the leakage, confirm's three codes) runs them as consecutive analyses. benches/measure.py, run by signoff after each run, reads the deck's waveforms and prints the figures, each read over its window and again over the window 0.1 us earlier; a run whose two readings differ by more than 0.05 dB (0.3 dB for a rejection, 0.02 dB for confirm's loss) fails. signoff schedules the runs (`make test JOBS=n`, the machine's cores by default).

| target | does |
|---|---|
| `make layout` | the bandstop core's GDS, build/gds/bandstop.gds |
| `make extracted` | the core extracted (Magic, through `signoff extract`), parallel copies folded, build/extracted/bandstop.spice |
| `make layout-png` | doc/bandstop_layout.png from the GDS |
| `make sim` | the main job |
| `make best-code CORNER=tt [TEMP=85] [CENTRE=k] [CROSSED=1]` | the transistors' best code at a corner, a stand-in for the tester procedure |
| `make blocker-seeds` | the blocker bench over the eight mismatch seeds at tt |
| `make crossed` | each block bench at the six crossed corners, into build/crossed.md |
| `make blocks`, `make sweep-notch` | block benches, and the bandstop bench at codes 0, 16 and 31 |
| `make folded-mismatch` | the spread of one kit device line with m, with m and mult, and of separate copies |

## Ports

| port | direction | description |
|---|---|---|
| rfin_p, rfin_n | input | RF input, 100 Ω differential, 0 V DC, no DC current drawn |
| rfout_p, rfout_n | output | to the LNA, 200 fF per side, 0.45 V DC (vcm) |
| lo0 to lo3 | input | 25 % phases, lo_k high in the k-th quarter of the LO period, 0 to vdd |
| trim0 to trim4 | input | static CMOS levels, code = sum of trim_k 2^k, set for the die's temperature |
| iref | input | 20 µA into the pin |
| vdd, vss | supply | 1.7 to 1.9 V, clock buffers included |

## Blocks and topologies

| block | file | topology |
|---|---|---|
| clkbuf | cells/clkbuf.spice | an inverter chain a phase with one branch a section; overlap removal by pulse narrowing on the bpf_in branch |
| bpf_in | cells/bpf_in.spice | shunt 4-path R-C section, 340 µm switches, 407 pF between opposite nodes (stacked MIM) |
| gm_stage | cells/gm_stage.spice | pseudo-differential current-reuse inverters (620 µm) with 1.17 kΩ shunt feedback on shared supply and ground resistors, AC-coupled input |
| bandstop | cells/bandstop.spice, layout/bandstop.py | series 4-path section, 50 µm lvt switches, 10 pF C_n (stacked MIM); gm cells as arrays of source-degenerated lvt PMOS units, each with its own sinks; resistive-sense CMFB on the sink gates; drawn and extracted |
| gmbias | cells/gmbias.spice | iref mirror, binary-weighted DAC that switches the groups' tail-gate and sink lines, supply divider for vcm (vdd/4) and vsw (0.3 vdd) |
| bpf_out | cells/bpf_out.spice | shunt 4-path R-C section, 70 µm switches, 50 pF between opposite nodes |
| nicnotch | cells/nicnotch.spice | top level: wiring, coupling MIMs, R_L and R_O |

The code switches unit groups of each gm cell on and off, so G follows 24 + code: a base group of 24 units and binary groups of 1 to 16 units, each with its own tail and sinks. Every unit keeps the same overdrive, so linearity holds at every code, and the CMFB diode carries two unit currents whatever the code, so the switched nodes' common mode does not follow the code.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| layout/ | the bandstop core's klayout.db script and its kit layer helpers, the extraction settings, the merge of parallel copies, the PNG script |
| benches/ | chain decks (passband, notch, confirm, blocker, startup, ring-down, noise) and their testbench include `drive.spice`, the measurement code and post script `measure.py`, the stability bench's loop cuts `stability.py`, the main job, best-code, crossed-corner and seed tools, block benches in benches/blocks/ |
| signoff/ | nicnotch.toml (the chain), bandstop.toml (the drawn core), the locked limits, the list of open items |
| tests/ | tests of the measurement code, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| doc/ | design review, design notes, best-code records, the layout picture |
