# mesrx

mesrx is the I path of a 60 GHz direct-conversion receive channel for an FMCW radar sensor on IHP SG13G2. A single-ended echo from 57 to 64 GHz enters a two-stage LNA whose second stage, Q3, is also the mixer's transconductor: Q3's collector feeds the emitters of an npn13G2 switching pair directly, so the channel has no separate mixer input stage. Emitter followers drive the differential IF (DC to 50 MHz) into 1 kohm and 1 pF. A PTAT bias generator biases the blocks, and a test block with a SystemVerilog sequencer lets a production tester read bias senses and an RF detector at DC.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the electrical characteristics over the corners, the test mode and its timing, the layout and the main curves.

## Results

<!-- results: written by mesrx/characteristics.py -->
<!-- end of results -->

## Sign-off

The project needs the `signoff` command, installed on the design machines; `signoff help` describes it. `make test` runs the pytest suite and then `signoff run` on every configuration in `signoff/`: `mesrx.toml` (kind models, every row of the specification on the whole channel, the model, the sequencer's Icarus benches and its flow) and `core.toml` (kind analog, the drawn merged core: DRC, LVS, extraction and its own gain row). The two run side by side and print their reports in turn. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which also lists every row, cell and planted fault of the specification that is not built yet.

## Use

On a fresh machine, `make typ` and `make test` do all the set-up themselves.

| command | what it does |
|---|---|
| `make typ` | the whole channel at the typical corner, with the merged core extracted from its layout; prints conversion gain and S11 (transistors) and the noise estimate (model) |
| `make test` | pytest, then `signoff run` on every configuration |
| `make corners` | the channel benches at every corner, and the IF offset under mismatch |
| `make core` | builds the merged core's layout and signs it off alone (`signoff/core.toml`) |
| `make model` | fits the Python model from its block benches at every corner and compares its gain with the channel's homodyne |
| `make selftest` | the sequencer's self-checking Icarus bench and reset test, then the OpenROAD flow |
| `make sweeps` | gain and S11 across the band, compression curves, IF response, noise contributions and one self-test sequence at tt, slow_hot and fast_cold; writes `doc/sweeps.rst` and the datasheet's plots, failures included |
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
