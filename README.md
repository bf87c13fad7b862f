# mesrx

mesrx is the I path of a 60 GHz direct-conversion receive channel for an FMCW radar sensor on IHP SG13G2. A single-ended echo from 57 to 64 GHz enters a two-stage LNA whose second stage, Q3, is also the mixer's transconductor: Q3's collector feeds the emitters of an npn13G2 switching pair directly, so the channel has no separate mixer input stage. Emitter followers drive the differential IF (DC to 50 MHz) into 1 kohm and 1 pF. A PTAT bias generator biases the blocks, and a test block with a SystemVerilog sequencer lets a production tester read bias senses and an RF detector at DC.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the electrical characteristics over the corners, the test mode and its timing, the layout and the main curves.

## Results

<!-- results: written by mesrx/characteristics.py -->
Figures from spec/values.csv of the .ci/run of commit 5fd5bae in a clean clone (1664 s on 8 cores). Transistor rows simulate the merged core as extracted from its layout and the other blocks as schematics; model rows are the Python model's, and its noise figure is an estimate.

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| Conversion gain at 61 GHz, homodyne | at least 15 dB | 22.1 | 16.65 | slow_hot | transistors |
| S11, 57 to 64 GHz, worst | at most -7 dB | -19.24 | -11.68 | fast_cold | transistors |
| Input P1dB at 61 GHz | at least -25 dBm | -19.94 | -22.15 | fast_cold | transistors |
| DSB noise figure, estimate by Friis from .noise | at most 11 dB | 6.132 | 8.971 | slow_hot | model |
| Model gain against transistors | at most 1.5 dB | 0.132 | 0.208 | slow_hot | model |
| Supply power, LO running, tt | at most 55 mW | 36.16 | 36.16 | tt | transistors |
| IF response at 50 MHz against DC | at most 1 dB | 0.2876 | 0.4535 | fast_hot | transistors |
| Rollett K of stage 1, 1 to 120 GHz, least | at least 1 | 107.8 | 107.8 | tt | transistors |
| Highest HBT VCE, -19 dBm, LO at 57 and 64 GHz, both modes | at most 1.5 V | 1.332 | 1.439 | fast_cold | transistors |
| Bias start-up time | at most 2 us | 0.3977 | 0.5013 | slow_hot | transistors, ptat_bias alone |
| Detector step, -30 dBm, worst phase | at least 20 mV | 159.2 | 36.78 | slow_hot | transistors |
| Comparator verdicts wrong | at most 0 | 0 | 0 | tt | transistors |
| Comparator verdicts wrong, 10 seeds at tt | at most 0 | 0 | 0 | tt | transistors |
| Self-test verdicts wrong, with the sequencer | at most 0 | 0 | 0 | tt | transistors and RTL |
| Held detector level droop over 1 us | at most 3 mV | 0.325 | 0.4 | slow_cold | transistors |
| Senses wrong, each bias nominal, doubled and halved | at most 0 | 0 | 0 | tt | transistors |
| Node X, LO off, 30 seeds | at least 0.45 V | 0.4995 | 0.476 | tt | transistors |
| Pair collector-base margin, LO off, 30 seeds | at least -50 mV | 118.8 | -22.92 | slow_hot | transistors |
| Load drop sigma over mean, 30 seeds | at most 0.05 |  | 0.03361 | slow_cold, sigma/mean of 30 samples | transistors |
| Pair base level sigma, 30 seeds | at most 0.025 V |  | 0.01869 | slow_hot, sigma of 30 samples | transistors |
| Cascode level sigma, 30 seeds | at most 0.025 V |  | 0.01733 | tt, sigma of 30 samples | transistors |
| IF DC offset, mean and 3 sigma of 30 seeds, tt (stretch) | at least -10 and at most 10 mV |  | -29.81 | tt, 3sigma of 30 samples | transistors |
| DSB noise figure, stretch limit | at most 9 dB | 6.132 | 8.971 | slow_hot | model |
| Sequencer testbench checks failed | at most 0 | 0 | 0 | tt | RTL, Icarus |
| Sequencer outputs unknown after reset | at most 0 | 0 | 0 | tt | RTL, Icarus |
| Sequencer setup slack, slow, 5% derate | at least 0 ns | 0.0236 | 0.0236 | tt | routed, OpenSTA |
| Sequencer hold slack, slow, 5% derate | at least 0 ns | 0.0918 | 0.0918 | tt | routed, OpenSTA |
| Sequencer setup slack, fast, 5% derate | at least 0 ns | 0.5019 | 0.5019 | tt | routed, OpenSTA |
| Sequencer hold slack, fast, 5% derate | at least 0 ns | 0.0548 | 0.0548 | tt | routed, OpenSTA |
| Sequencer routing violations | at most 0 | 0 | 0 | tt | routed |
<!-- end of results -->

The table above comes from the run of 5fd5bae, before the repairs of the latest design review: Q1's current designed for 85 C, the headroom held up to -10 dBm (the datasheet's absolute maximum input), the LO sense, the faster and mismatch-checked senses, and the block-by-block model. The only `.ci/run` made since, of commit 873a212, ended SIGNOFF PASS for `core.toml` and SIGNOFF FAIL for `mesrx.toml`; its failures were mended after it and those benches run again one at a time, and no whole run has been made since (`doc/design_notes.rst`, Run of CI after the review's repairs). The planted faults are six: the missing start-up device (bias_startup), the halved core current (sense_verdicts), Q3's reference feed drawn at twice its length (sense_verdicts), a pair device on the wrong load (LVS), the stage-1 load resistor drawn a tenth of its length (noise_figure, through the model) and a bias sense read two cycles early in the sequencer (sequencer_bench). Two figures stay unmet and are listed in `signoff/pending`: the IF offset stretch row after four recorded attempts (`doc/if_offset/`), and the detector's verdicts under 10 mismatch seeds at slow_hot and fast_cold, which `make mismatch` runs outside CI (`doc/mismatch.rst`). Model P1dB, compression curves and gain across the band are in `doc/sweeps.rst`, made by `make sweeps`.

## Sign-off

The project needs the `signoff` command, installed on the design machines; `signoff help` describes it. `make test` runs the pytest suite and then `signoff run` on every configuration in `signoff/`: `mesrx.toml` (kind models, every row of the specification on the whole channel, the model, the sequencer's Icarus benches and its flow), `core.toml` (kind analog, the drawn merged core: DRC, LVS, extraction and its own gain row) and `crossed.toml` (the compression bench with fast devices at 1.62 V and -20 C, a crossing of the supply and temperature ranges that the five corners leave out). They run side by side and print their reports in turn. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which also lists every row, cell and planted fault of the specification that is not built yet.

## Use

On a fresh machine, `make typ` and `make test` do all the set-up themselves.

| command | what it does |
|---|---|
| `make typ` | the whole channel at the typical corner, with the merged core extracted from its layout; ends with a table of conversion gain and S11 (transistors) and the noise estimate (model), each with its tag |
| `make test` | pytest, then `signoff run` on every configuration |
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

The tools are ngspice 45 with the kit's compiled models, Icarus Verilog 13, Yosys with read_slang, OpenROAD and the kit's stock OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), GNU make and Python 3.11. The Makefile installs the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, spicelib, pytest) before any target that needs them, and `.ci/run` installs make and patch. The kit is IHP SG13G2 in `$PDK_ROOT`.

The analog top, `cells/mesrx_channel.spice`, brings out SEL0, SEL1, HOLD and WIN_OK between the channel and the sequencer; the benches join them through `benches/sequencer.inc`, which runs `rtl/selftest.sv` in d_cosim between kit standard cells.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `mesrx_channel.spice` is the top |
| `layout/` | the Magic Tcl script that draws the merged core, and the KLayout scripts it and the layout plot use |
| `benches/` | ngspice decks, and deck templates run by the measurement code and the model |
| `rtl/` | the sequencer, its d_cosim wrapper, and in `rtl/tb/` its Icarus testbench, reset test and model of WIN_OK |
| `flow/` | the sequencer's configuration and constraints for the kit's stock OpenROAD flow |
| `mesrx/` | Python measurement code, the system model (`model.py`) and its bench, the flow script and the sweeps |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the sweeps, the design review table, the design notes and the plots |
