# mesrx

mesrx is the I path of a 60 GHz direct-conversion receive channel for an FMCW radar sensor on IHP SG13G2. A single-ended echo from 57 to 64 GHz enters a two-stage LNA whose second stage, Q3, is also the mixer's transconductor: Q3's collector feeds the emitters of an npn13G2 switching pair directly, so the channel has no separate mixer input stage. Emitter followers drive the differential IF (DC to 50 MHz) into 1 kohm and 1 pF. A PTAT bias generator biases the blocks, and a test block with a SystemVerilog sequencer lets a production tester read bias senses and an RF detector at DC.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the electrical characteristics over the corners, the test mode and its timing, the layout and the main curves.

## Results

<!-- results: written by mesrx/characteristics.py -->
Figures from spec/values.csv of the .ci/run of commit 4beac08 in a clean clone (997 s on 8 cores). Transistor rows simulate the merged core as extracted from its layout and the other blocks as schematics; model rows are the Python model's, and its noise figure is an estimate.

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| Conversion gain at 61 GHz, homodyne | at least 15 dB | 22.41 | 17.24 | slow_hot | transistors |
| S11, 57 to 64 GHz, worst | at most -7 dB | -15 | -10.79 | fast_cold | transistors |
| Input P1dB at 61 GHz | at least -25 dBm | -19.96 | -22.18 | fast_cold | transistors |
| Input P1dB at 61 GHz, fast devices at 1.62 V and -20 C | at least -25 dBm |  | -24.63 | fast_cold_low_supply | transistors |
| DSB noise figure, estimate by Friis from .noise | at most 11 dB | 5.939 | 8.709 | slow_hot | model |
| Model gain against transistors | at most 1.5 dB | 0.043 | 0.069 | fast_cold | model |
| Supply power, LO running, tt | at most 55 mW | 32.72 | 32.72 | tt | transistors |
| IF response at 50 MHz against DC | at most 1 dB | 0.308 | 0.4531 | fast_cold | transistors |
| Rollett K of stage 1, 1 to 120 GHz, least | at least 1 | 108 | 108 | tt | transistors |
| Highest HBT VCE, -10 dBm, LO at 57 and 64 GHz, both modes | at most 1.5 V | 1.349 | 1.465 | fast_hot | transistors |
| Bias start-up time | at most 2 us | 0.2452 | 0.3978 | slow_hot | transistors, ptat_bias alone |
| Detector step, -30 dBm, worst phase | at least 20 mV | 119.9 | 44.58 | slow_hot | transistors |
| Comparator verdicts wrong | at most 0 | 0 | 0 | tt | transistors |
| Comparator verdicts wrong, 10 seeds at tt | at most 0 | 0 | 0 | tt | transistors |
| Self-test verdicts wrong, with the sequencer | at most 0 | 0 | 0 | tt | transistors and RTL |
| Senses wrong with the LO running, tt | at most 0 | 0 | 0 | tt | transistors |
| Held detector level droop over 1 us | at most 3 mV | 0.017 | 0.14 | slow_cold | transistors |
| Senses wrong, each bias nominal, doubled and halved, LO tail dead | at most 0 | 0 | 0 | tt | transistors |
| Senses wrong, sense 2 nominal, doubled and halved, 10 seeds | at most 0 |  | 0 | slow_hot | transistors |
| Node X, LO off, 30 seeds | at least 0.45 V | 0.5483 | 0.4682 | slow_hot | transistors |
| Pair collector-base margin, LO off, 30 seeds | at least -50 mV | 58 | -36.45 | slow_cold | transistors |
| Load drop sigma over mean, 30 seeds | at most 0.05 |  | 0.03825 | slow_cold, sigma/mean of 30 samples | transistors |
| Pair base level sigma, 30 seeds | at most 0.025 V |  | 0.01413 | slow_hot, sigma of 30 samples | transistors |
| Cascode level sigma, 30 seeds | at most 0.025 V |  | 0.006838 | slow_hot, sigma of 30 samples | transistors |
| Q1 current against its law | at least -8 and at most 8 % | 0.02312 | 5.169 | fast_hot | transistors |
| Q1 current against its law, sigma of 30 seeds | at most 10 % |  | 8.228 | slow_hot, sigma of 30 samples | transistors |
| IF DC offset, mean and 3 sigma of 30 seeds, tt (stretch) | at least -10 and at most 10 mV |  | 25.49 | tt, 3sigma of 30 samples | transistors |
| DSB noise figure, stretch limit | at most 9 dB | 5.939 | 8.709 | slow_hot | model |
| Sequencer testbench checks failed | at most 0 | 0 | 0 | tt | RTL, Icarus |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 | tt | RTL, Icarus |
| Sequencer setup slack, slow, 5% derate | at least 0 ns | 0.0331 | 0.0331 | tt | routed, OpenSTA |
| Sequencer hold slack, slow, 5% derate | at least 0 ns | 0.0971 | 0.0971 | tt | routed, OpenSTA |
| Sequencer setup slack, fast, 5% derate | at least 0 ns | 0.5071 | 0.5071 | tt | routed, OpenSTA |
| Sequencer hold slack, fast, 5% derate | at least 0 ns | 0.0583 | 0.0583 | tt | routed, OpenSTA |
| Sequencer routing violations | at most 0 | 0 | 0 | tt | routed |
<!-- end of results -->

The table and the datasheet's characteristics come from one run of CI on commit 4beac08; the commits after it change documents, the pending list and the wide-metal space check's code, which now also fails on a layout that holds no metal. The planted faults are six: the missing start-up device (bias_startup), the halved core current (sense_verdicts), Q3's reference feed drawn at twice its length (sense_verdicts), a pair device on the wrong load (LVS), the stage-1 load resistor drawn a tenth of its length (noise_figure_typical, the model's noise estimate at tt) and a bias sense read two cycles early in the sequencer (sequencer_bench). Five items stand in `signoff/pending`: the quadrature twin and the 20 GHz LO tripler, which the specification names as later work and which are not built, the IF offset stretch row, unmet after four recorded attempts (`doc/if_offset/`), the headroom bench's VCE peaks, which a run at half its 1 ps step does not confirm (the LO buffer at fast_hot read 1.496 V at 0.5 ps against 1.464 V at 1 ps, decks of the CI run of commit ada2ba3), and a tool row: the kit's DRC deck does not measure a notch beside wide metal, so `make wide-space` stands in for those rules. The detector's verdicts under 10 mismatch seeds at slow_hot, fast_cold and slow_cold, which `make mismatch` runs outside CI, are all right (`doc/mismatch.rst`), and so is the compression at the eight crossings of `make crossings`. Model P1dB, compression curves and gain across the band are in `doc/sweeps.rst`, made by `make sweeps` on the circuits of that run. CI took 997 s on 8 cores and 122 CPU minutes in the run of commit 4beac08, within its 25 minutes and 200 CPU minutes (`doc/design_notes.rst`, Run of CI with the IF capacitors moved apart).

## Sign-off

The project needs the `signoff` command, installed on the design machines; `signoff help` describes it. `make test` runs the pytest suite, then the check of space beside wide metal on the merged core's layout (`make wide-space`), and then `signoff run` on every configuration in `signoff/`: `mesrx.toml` (kind models, every row of the specification on the whole channel, the model, the sequencer's Icarus benches and its flow), `core.toml` (kind analog, the drawn merged core: DRC, LVS, extraction and its own gain row) and `crossed.toml` (the compression bench with fast devices at 1.62 V and -20 C, a crossing of the supply and temperature ranges that the five corners leave out). They run side by side and print their reports in turn. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which also lists every row, cell and planted fault of the specification that is not built yet.

## Use

On a fresh machine, `make typ` and `make test` do all the set-up themselves.

| command | what it does |
|---|---|
| `make typ` | the whole channel at the typical corner, with the merged core extracted from its layout; ends with a table of conversion gain and S11 (transistors) and the noise estimate (model), each with its tag |
| `make test` | pytest, the wide-metal space check, then `signoff run` on every configuration |
| `make corners` | the channel benches at every corner, and the IF offset under mismatch |
| `make core` | builds the merged core's layout and signs it off alone (`signoff/core.toml`) |
| `make model` | fits the Python model from its block benches at every corner and compares its gain with the channel's homodyne |
| `make selftest` | the sequencer's self-checking Icarus bench and reset test, then the OpenROAD flow |
| `make sweeps` | gain and S11 across the band, compression curves, IF response, noise contributions and one self-test sequence at tt, slow_hot and fast_cold; writes `doc/sweeps.rst` and the datasheet's plots, failures included; then one self-test sequence with the LO running at tt, whose verdict it prints |
| `make mismatch` | the detector bench under 10 mismatch seeds at slow_hot, fast_cold and slow_cold (`benches/mismatch.toml`), about 250 CPU minutes, failures kept; results in `doc/mismatch.rst` |
| `make crossings` | the compression bench at the eight crossings of supply and temperature with typical, slow and fast devices that the five corners leave out (`benches/crossings.toml`), failures kept |
| `make ramp` | peak VCE of every HBT while VCC and VDDD rise together from 0 V in 2 us, at the five corners (`benches/ramp.toml`) |
| `make cosim` | builds the sequencer for ngspice's d_cosim (Icarus) |
| `make layout` | the merged core's GDS only, into `build/layout/` |
| `make wide-space` | rules M1.e, M1.f, Mn.e and Mn.f of the kit on the merged core's metal, notches within one shape included, which the kit's deck does not measure (`mesrx/wide_space.py`) |

The tools are ngspice 45 with the kit's compiled models, Icarus Verilog 13, Yosys with read_slang, OpenROAD and the kit's stock OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), GNU make and Python 3.11. The Makefile installs the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, spicelib, pytest, klayout) before any target that needs them, and `.ci/run` installs make and patch. The kit is IHP SG13G2 in `$PDK_ROOT`.

The analog top, `cells/mesrx_channel.spice`, brings out SEL0, SEL1, HOLD and WIN_OK between the channel and the sequencer; the benches join them through `benches/sequencer.inc`, which runs `rtl/selftest.sv` in d_cosim between kit standard cells.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `mesrx_channel.spice` is the top |
| `layout/` | the Magic Tcl script that draws the merged core, and the KLayout scripts it and the layout plot use |
| `benches/` | ngspice decks, and deck templates run by the measurement code and the model |
| `rtl/` | the sequencer, its d_cosim wrapper, and in `rtl/tb/` its Icarus testbench, reset test and model of WIN_OK |
| `flow/` | the sequencer's configuration and constraints for the kit's stock OpenROAD flow |
| `mesrx/` | Python measurement code, the system model (`model.py`) and its bench, the flow script, the sweeps and the wide-metal space check |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the three sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the sweeps, the design review table, the design notes and the plots |
