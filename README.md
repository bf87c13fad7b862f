# mesrx

mesrx is the I path of a 60 GHz direct-conversion receive channel for an FMCW radar sensor on IHP SG13G2. A single-ended echo from 57 to 64 GHz enters a two-stage LNA whose second stage, Q3, is also the mixer's transconductor: Q3's collector feeds the emitters of an npn13G2 switching pair directly, so the channel has no separate mixer input stage. Emitter followers drive the differential IF (DC to 50 MHz) into 1 kohm and 1 pF. A PTAT bias generator biases the blocks, and a test block with a SystemVerilog sequencer lets a production tester read bias senses and an RF detector at DC.

```
 RFIN ─[lna_stage1]─┬─[merged_mixer: Q3 -> switching pair -> rsil loads]─[if_buffer]─ IFP/IFN
  50 ohm  cascode   │        ^ LO, AC coupled onto the pair bases at VBSW
                    │   [lo_buffer] <─ LOP/LON 61 GHz, 50 ohm a side
                    └─[detector]──┐ (held no-tone level)
 [ptat_bias] ─ senses ────────────┼─[analog_mux]─┬─ test buffer ─ TEST_OUT
                                  │              └─[window_comparator]─ WIN_OK ─[selftest]─ PASS, DONE, TONE_REQ
                                  └ SEL, HOLD <─────────────────────────────────────────┘
```

## Results

Figures are transistor-level ngspice results at the five corners of `signoff/mesrx.limits.toml`. The merged core (Q3, the switching pair, the loads and their bias) is simulated from its extracted layout; every other block is the schematic with estimated wire loads. Each figure names the bench of `signoff/mesrx.toml` that made it. They come from one `.ci/run` in a clean clone of commit f29b062, which took 1319 s on 8 cores. In that run and in the last one (commit 563d609, 1440 s), one of the 90 mismatch runs of the bias bench found no operating point, so the five bias rows stand in `signoff/pending`. The noise figure and model agreement wait for the Python model, and stand in `signoff/pending`.

| row | limit | tt | worst corner | bench | tag |
|---|---|---|---|---|---|
| conversion gain at 61 GHz | at least 15 dB | 21.90 dB | 16.31 dB, slow_hot (25.83 at fast_cold) | homodyne | extracted core |
| S11, 57 to 64 GHz | at most -7 dB | -19.24 dB | -11.68 dB, fast_cold | sparam | extracted core |
| input P1dB | at least -25 dBm | -21.20 dBm | -22.60 dBm, fast_cold | compression | extracted core |
| supply power, tt | at most 55 mW | 36.16 mW | | power | extracted core |
| Rollett K, 1 to 120 GHz | at least 1 | 108 | 108, tt | stability | extracted core |
| bias start-up | at most 2 us | 0.40 us | 0.50 us, slow_hot | startup | schematic |
| highest HBT VCE, -19 dBm, LO at 57 and 64 GHz, both modes | at most 1.5 V | 1.346 V | 1.476 V, fast_hot | headroom | extracted core |
| IF response at 50 MHz | within 1 dB | 0.30 dB | 0.48 dB, fast_cold | ifac | extracted core |
| detector step, worst fitted phase | at least 20 mV | 156 mV | 36.0 mV, slow_hot | detector | extracted core |
| comparator verdicts wrong | 0 | 0 | 0 | detector | extracted core |
| verdicts wrong, 10 mismatch seeds at tt | 0 | 0 | | detector | extracted core |
| held level droop over 1 us (own row) | at most 3 mV | 0.33 mV | 0.40 mV, slow_cold | detector | extracted core |
| senses wrong, each bias nominal, doubled and halved (own row) | 0 | 0 | 0 | sense | extracted core |
| self-test sequence verdicts wrong | 0 | 0 | 0 | selftest | extracted core |
| IF offset, mean and 3 sigma of 30 seeds (stretch) | within 10 mV | -30.4 to 30.6 mV (missed) | | offset | extracted core |
| core gain from rf1, merged core alone | at least 9.5 dB | 12.67 dB | 11.59 dB, slow_hot | core_homodyne (core.toml) | extracted |
| noise figure, DSB estimate | at most 11 dB | not built | | model | model |
| model gain against transistors | within 1.5 dB | not built | | model | model |

The merged core passes the kit's DRC deck with no error and matches its schematic in LVS (28 devices, 9 ports); its node X carries 6.96 fF of extracted capacitance. The planted faults failed their rows in the same run: the missing start-up device failed bias_startup, the halved core current failed sense_verdicts, and a pair device on the wrong load failed LVS. P1dB at slow_hot is a lower bound, the top of the sweep, where the gain had not yet fallen by 1 dB. Idle current with the LO running and no RF is 19.8 mA at tt (power bench). The self-test sequence runs without the LO to fit CI; with the LO running it gave no wrong verdict at fast_cold in a run outside CI. The bias points under 30 mismatch seeds, the crossed corners and the run time of each bench are recorded in `doc/design_notes.rst`.

![merged core layout](doc/merged_mixer_layout.png)

## Sign-off

The project needs the `signoff` command, installed on the design machines; `signoff help` describes it. `make test` runs the pytest suite and then `signoff run` on every configuration in `signoff/`: `mesrx.toml` (kind models, every row of the specification on the whole channel) and `core.toml` (kind analog, the drawn merged core: DRC, LVS, extraction and its own gain row). The two run side by side and print their reports in turn. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which also lists every row, cell and planted fault of the specification that is not built yet.

## Use

On a fresh machine, `make typ` and `make test` do all the set-up themselves.

| command | what it does |
|---|---|
| `make typ` | the whole channel at the typical corner, with the merged core extracted from its layout; prints conversion gain and S11 |
| `make test` | pytest, then `signoff run` on every configuration |
| `make corners` | the channel benches at every corner, and the IF offset under mismatch of the switching pair and the rest |
| `make cosim` | builds the sequencer for ngspice's d_cosim (Icarus) |
| `make core` | builds the merged core's layout and signs it off alone (`signoff/core.toml`) |
| `make layout` | the merged core's GDS only, into `build/layout/` |

`make model`, `make selftest` and `make sweeps` belong to parts not built yet and stop with a message.

The tools are ngspice 45 with the kit's compiled models, Icarus Verilog 13, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), GNU make and Python 3.11. The Makefile installs the Python packages of `requirements.txt` (numpy, spicelib, pytest) before any target that needs them, and `.ci/run` installs make and patch. The kit is IHP SG13G2 in `$PDK_ROOT`.

## Ports

| port | dir | description |
|---|---|---|
| RFIN | in | single-ended RF, 50 ohm, 57 to 64 GHz |
| LOP, LON | in | differential LO, 61 GHz, 0 dBm available into 50 ohm a side |
| IFP, IFN | out | differential IF, DC to 50 MHz, into 1 kohm and 1 pF |
| TEST_OUT | out | buffered mux output read at DC by the tester, loaded by 10 pF in the benches |
| TEST_EN, STROBE, RST_N, CLK | in | test mode, tester strobe, reset, bench clock; VDDD levels |
| PASS, DONE, TONE_REQ | out | latched result, sequence finished, request for the tester's tone; VDDD levels |
| VCC, VDDD, GND | supply | 1.62 to 1.98 V analog, 1.08 to 1.32 V logic, ground |

The analog top, `cells/mesrx_channel.spice`, brings out SEL0, SEL1, HOLD and WIN_OK between the channel and the sequencer; the benches join them through `benches/sequencer.inc`, which runs `rtl/selftest.sv` in d_cosim between kit standard cells.

## Test mode

With TEST_EN high, a rising STROBE starts a sequence. The sequencer selects the PTAT sense, the stage-1 sense and the merged-stage sense in turn, waits four clock cycles on each and samples WIN_OK. On the detector channel it holds the detector's no-tone level (HOLD), raises TONE_REQ and waits for a second STROBE, which tells it that the tester's tone is present; a tone may take up to 1 us to arrive, and no second strobe within 2048 cycles fails the channel. Six cycles later it samples WIN_OK, latches PASS (all four channels in the window) and raises DONE. Reset or TEST_EN low clears every output.

The window comparator's edges come from an rppd divider of VCC, at 0.72 and 1.42 of a nominal sense. Senses 0 and 1 are copies of the PTAT core's and the stage-1 line's current into rhigh and rppd, which hold them within about 4% of 0.31 V at every corner. Sense 2 compares the merged stage's load drop with a replica of Q3 and its feed, and sits in the middle of the window when the two agree. Each sense leaves the window when its own bias is doubled or halved (sense bench). The detector's no-tone level is held 12 mV below the low edge at tt, so a tone's step carries the node into the window, and a limiter keeps a larger step inside it.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `mesrx_channel.spice` is the top |
| `layout/` | the Magic Tcl script that draws the merged core, and the KLayout scripts it and the layout plot use |
| `benches/` | ngspice decks, and deck templates run by the measurement code |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `mesrx/` | Python measurement code (homodyne gain, phase fit, compression, headroom, detector and sense benches) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design notes and a plot of the core's layout |
