# thresh-ager

thresh-ager predicts how the sky130 lpflow cells slow down under bias temperature instability (BTI). A statistical defect model gives each transistor a threshold shift for a stress time, input duty and corner. The shifts are applied to the kit's extracted cell netlists as DC sources in series with the gates, and ngspice characterises the fresh and the aged netlists into Liberty that OpenSTA and Yosys read. Every number in a library comes from the project's own ngspice runs.

The method follows the paper on transistor size optimization considering BTI and process variations (Information Processing Society of Japan, 2016), section "Proposed Methods for Analyzing BTI and Process Variations".

## How much slower after ten years

After `make build`, one command answers it for a ring of a cell:

```
$ thresh-ager ring clkinvkapwr_2 --times 10y --statistics mean --modes running
ring_clkinvkapwr_2_11: 11 stages of lpflow_clkinvkapwr_2 A to Y, inverting; stage u1 is lpflow_inputiso0p_1 SLEEP to X with A as the enable (runs at 1, parks at 0); 1 fF of wire on every node

fresh: period 1252.41 ps, 798.46 MHz, loop slews 20.43 ps rising and 19.55 ps falling

mode     statistic   stress  period ps      MHz  change ps  change %
running  mean           10y    1319.09   758.10      66.68     5.324
```

An 11-stage ring of clkinvkapwr_2, running at input duty 0.5, is 5.3% slower after ten years: its period grows from 1252.41 ps to 1319.09 ps (printed as above on the build of the change that added the sub-grid's check). The mean statistic is the drift that a ring on a wafer follows, so it is the figure to line wafer measurements up with. The summed and stacked statistics are the corner shifts that bound a library's worst case. Without `--times`, `--statistics` and `--modes` the command gives every decade from 1 s to ten years, all four statistics, and the ring parked as well as running (see Ring oscillators below).

## Set-up

On a fresh machine with the tools listed below, from the checkout:

```
make build
make test
```

`make build` makes the project's own Python environment in .venv and installs the package there, so no other checkout's install is touched. It then extracts the cells with `signoff extract`, measures the CI sample (clkinvkapwr_2 and inputiso0p_1) in ngspice (fresh tables at tt_025C_1v80, aging model, its playback against direct runs, and the leakage and latch constraints of every aged corner), reads the other four cells' measured data from models/, and writes build/lib/bti_CORNER.lib of all six cells (the list in signoff/bti.limits.toml) for the fresh corner and the four aged corners below. It prints a line on stderr as each stage of a cell finishes, with the ngspice runs done out of those started so far. Grid refinement and grown windows start more runs as the build goes, so the count started is not the build's total. `make test` checks that every cell or arc left out of a library, and every arc whose transition change misses 10% plus 0.2 ps at the playback's unseen points, has its row in signoff/pending (the latter with its worst share), and passes the tests. Set `THRESHAGER_WORKERS`, or give a command `-j N`, to limit the number of ngspice processes that run at once (the default is one per core, and `-j` wins over the variable). Either must be a whole number of 1 or more, so 0 is refused. Every command checks its inputs before it runs or writes anything: the worker count, `PDK_ROOT` and the kit's device models, Liberty and LEF under it, and the tools it needs on PATH (ngspice, and signoff while a cell is not extracted yet). `make models` measures every cell in ngspice and writes models/CELL.json (the aging model) and models/CELL.data.json (the fresh tables, the aged corners' leakage and latch constraints, and the playback) with `thresh-ager commit-data`. Each data file carries a SHA-256 of every input that made it: the deck templates, the source of the spice, shifts, characterise and model stages, the cell's extracted netlist, the model header and the shifts of every corner. A build that reads a committed cell computes them again and stops on any difference, naming what changed and `make models`, so a change to a deck, a measure, a BTI parameter or the stress map always asks for the committed cells to be measured again.

To run `thresh-ager` or `signoff` by hand, put the environment on PATH first with `. .venv/bin/activate`. The environment is made from the first python3 on PATH (3.11 or later), or from `make BASE_PYTHON=...`.

A cell is named by the kit's full name (sky130_fd_sc_hd__lpflow_clkinvkapwr_2) or without sky130_fd_sc_hd__ or sky130_fd_sc_hd__lpflow_ (lpflow_clkinvkapwr_2, clkinvkapwr_2) in `--cells`, `--model-cells` and `--scan-cells`. A build of fewer cells than the library's list (`thresh-ager build --cells clkinvkapwr_2`) writes its cell data, models, left-out list, summary and libraries under build/partial, in the same layout as build/, and says so. The whole library's files in build/ are left as they are, so `make build` still sees the six-cell library. A later build of fewer cells replaces build/partial. `thresh-ager liberty` of fewer cells reads build/partial/cells and writes build/partial/lib in the same way.

A build can be stopped with Ctrl-C (SIGINT) or SIGTERM. It starts no new run, ends the ngspice processes it started, and exits with 130 or 143 after one line that says what was kept. Every finished ngspice run is kept in build/cache, keyed by a hash of its deck, every file the deck includes (the cell netlist and the kit's model files), ngspice's version and the project's, so a second `make build` simulates only what the first did not finish. A kept result whose key differs is never used, and one that does not parse is simulated again. Every file is written under a temporary name and renamed, so a stopped build leaves no file half-written. `make clean` removes build/ with the kept runs.

## Tools

| tool | use |
|---|---|
| Python 3.11 with pip | the `threshager` package and its tests |
| ngspice 45 | every simulation, one thread per run |
| sky130A kit under `$PDK_ROOT` | extracted layouts, device models (the tt section of libs.tech/combined/sky130.lib.spice, written into build/models as a header of its own lines, and a copy with the mobility degradation terms zeroed for the `alter delvto` cross-check) and the Liberty header of tt_025C_1v80 |
| Yosys with yosys-abc | maps synth/design.v onto each library |
| OpenSTA 3.1.0 (`sta`) | times the test design with each library, SPEF and SDF |
| signoff | the project's sign-off, and `signoff extract` for the cell netlists |

`signoff run signoff/bti.toml` judges what was built. `make signoff` runs it with .venv on PATH, which its fault tests need. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not built yet.

## Corners

A corner name is the kit's corner followed by the stress: tt_025C_1v80_10y_in50_summed is ten years of stress with input duty 0.5 on every input and each transistor shifted by the summed corner μ_BTI + 3√(σ_BTI² + σ_PV²). The input duty is the share of time a pin is high. The stress duty of each transistor follows from DC operating points of the cell over its input vectors, so an inverter at input duty 0.2 has its NMOS stressed 20% of the time and its PMOS 80%.

| corner | shift of each transistor |
|---|---|
| tt_025C_1v80 | none (fresh) |
| ..._summed | μ_BTI + 3√(σ_BTI² + σ_PV²) |
| ..._stacked | (μ_BTI + 3σ_BTI) + 3σ_PV |
| ..._process | μ_BTI + 3σ_PV |
| ..._mean | μ_BTI, the drift that a ring on a wafer follows |

The library is built at tt_025C_1v80 and at four aged corners: ten years at input duty 0.5, 0 and 1 with the summed shift (in50_summed, in00_summed, in100_summed) and ten years at input duty 0.5 with the stacked shift (in50_stacked). Stress times are given as seconds or years (`1s`, `1e5s`, `1e-5s`, `10y`, a year being 3.156×10⁷ s). Other corners are built with `thresh-ager build --corners tt_025C_1v80 NAME ...`. Only the kit corner tt_025C_1v80 is characterised, so a name on another process, voltage or temperature corner (ss_100C_1v60_10y_in50_summed, for example) is refused.

## Aging model

An aged library is not characterised on its own. Each cell has an aging model, models/CELL.json, written by `thresh-ager build` with four significant digits. It holds the fresh delay and slew tables and the change that each device group adds when it alone is shifted by -80, -40, +40, +80 and +120 mV, on a sub-grid of the fresh axes. The sub-grid starts at 4 by 4 points. The build then checks it at the full-grid point nearest the middle of each interval, in each axis and in both, against direct runs at the shifts of the four aged corners. Wherever the model's delay change misses by more than half its bound (5% of the direct change plus 0.1 ps), or its aged transition by more than half of 5% or 2 ps, that point joins the sub-grid, and the new intervals are checked in turn. The model file records each round with its worst share and the points it added, and reports/aging_model.md tabulates them. A group is the set of parallel fingers of one type that share their gate and channel nets. Under a slow input the PMOS and NMOS groups of one stage contend, and their changes do not add up, so each such pair is also measured with both groups shifted. The model then holds their interaction, c(s1 + s2)·s1·s2, with c taken at each level. In the latch the keeper contends with the path from D across stages, so groups of different stages interact as well: two large changes of opposite sign can nearly cancel when each group is shifted alone and not when all are. So every group of the latch is also shifted at once, and its model holds what that run adds to the terms kept of groups alone and in pairs, taken at the groups' mean shift. That term takes the interaction whole only where the shifts are uniform, as the aged corners' nearly are and a draw's are not, so the sub-grid's check judges the latch's model both with and without it, and the term never coarsens the sub-grid.

An aged delay is the fresh delay plus the changes of the groups at their mean shifts in ps, so a fresh delay near zero keeps its change. An aged slew is the fresh slew times one plus the summed relative changes. Between levels a change follows a monotone cubic. Across the sub-grid it is bilinear, and a delay change also takes the bend of the fresh transition between sub-grid points, scaled by the change over the fresh transition. A shift outside -80 to +120 mV or a point outside the tables is an error. A term whose delay change stays below 0.05 ps and whose slew change stays below 0.1% at ±80 mV on every sub-grid point of an arc's edge is dropped from that edge, and the model names it.

Every build plays each model back against direct ngspice runs of netlists that carry each device's own shift, at points off the sub-grid and under five draws of BTI and process shifts at stresses no corner uses. The rows of draw d2 informed the choice of the bend form, and d5 was added after every choice of form, so that the gate holds a draw no choice has seen. Three rows that a score with new seeds found past the change bound are kept in the gate as found, each with its cell, point and draw: clkinvkapwr_2 A to Y rise at 1.24163 ns and 0.00232314 pF (draws s1 and s2), and isobufsrc_4 SLEEP to X rise at 1.24163 ns and 0.0027614 pF (draw s3). The model must agree within 5% or 2 ps, and its delay change from fresh within 10% of the direct change plus 0.2 ps. An arc that misses is left out of every aged library and written to build/left_out.json with its error.

An aged corner's delay and slew tables are the fresh corner's tables plus the model's changes at that corner's group shifts, on the fresh axes. Its pin capacitance, internal and hidden power are the fresh corner's. Its leakage comes from operating points of the aged netlist, its max_capacitance from the aged transition tables (where an aged edge reaches the header's default_max_transition within the table), and the latch's setup, hold and pulse width are bisected on the aged latch netlist at the one constraint load of every corner (doc/constraints.rst), with a pulse width never less than the full ramp of SLEEP_B.

## Delay calculator

`thresh-ager dcalc` times a gate-level Verilog netlist of the library's cells, as Yosys writes it, fresh or at a stress. It needs a built library (`make build`), a SPEF of the design's wires and a TOML file of the ports: each input's slew (ns, both edges) and duty (the share of time it is high), and each output's load (pF). A bus's name stands for each of its bits, and a bit may be given on its own (`[ports."held[0]"]`). sta/allcells.toml is an example, and its `[wires]` table gives the wire capacitance (pF) from which `thresh-ager spef` writes build/spef/DESIGN.spef. With `--wire-cap PF`, every net that `[wires]` does not name takes that capacitance, and the command says how many did.

```
thresh-ager spef sta/allcells.v --ports sta/allcells.toml
thresh-ager dcalc sta/allcells.v --ports sta/allcells.toml --spef build/spef/allcells.spef --stress 10y
thresh-ager dcalc sta/allcells.v --ports sta/allcells.toml --spef build/spef/allcells.spef --corner tt_025C_1v80_10y_in50_summed
```

Each instance's input duties follow from the ports' duties through the cell functions, taking inputs as independent, and its device shifts from the stress map and the BTI model at the stress time and statistic (mean, summed, stacked or process). A stress without `--statistic` takes the mean, the drift that a ring on a wafer follows, and the command says so in its first line. `--input-duty` or `--corner` puts one duty on every cell input instead, as a Liberty corner is written. An instance's tables are the fresh characterisation plus the aging model's change at each grid point, which is what an aged Liberty holds. The lookup is OpenSTA's for lumped loads: bilinear in input slew and load, linear beyond the last index, each fanout pin's rise or fall capacitance by the edge, and the output slew carried to the next stage. Paths start at input ports and at a latch's enable, and end at output ports and at a latch's data pin, as in OpenSTA.

Fresh, the command prints every arc's delay and the worst path. At a stress it times the design fresh as well and prints, for every arc of the worst path at the stress, the fresh delay, the aged delay and the change in ps and percent, with the path's totals, and then the fresh worst path, or that it is the same path. `--from` and `--to`, each an input or output port or an instance pin (`_23_/D`), pick the latest path between them instead. The command writes DESIGN_STRESS.csv under dcalc/ and DESIGN_STRESS.sdf under sdf/ of build/, or of the folder given by `--out`. The CSV file holds every arc and, at a stress, each arc's fresh delay and its change in ps and percent. The SDF holds each instance's IOPATH delays and the latch's SETUP, HOLD and WIDTH checks. A latch's checks come from the aged corner built at exactly its shifts, or else are bisected in ngspice on a netlist of its own shifts and kept under build/dcalc. The command first counts the latch instances that need bisecting and then names each as one of that count. `--from` and `--to` are read before any timing, so a name that is neither a port nor a pin is refused at once. An arc whose input slew or output load lies past its table's greatest is extrapolated as OpenSTA does, and the command names each such arc on standard error. The SPEF holds lumped capacitance only, on the driver's node with 1 mΩ to each load pin, because OpenSTA drops a net's total capacitance without a *CAP section. A SPEF net with real resistance is refused, and so is a SPEF whose *DESIGN is not the Verilog's module. A bus's bits keep their brackets in the SPEF, as its *BUS_DELIMITER says, and every other character of an escaped Verilog name is escaped.

Every command runs from any folder inside the checkout, or from anywhere with `thresh-ager --project DIR COMMAND`. A stress time below or at zero is refused with the same message whether written `--stress -1s` or `--stress=-1s`.

From a Verilog design through Yosys to the delays at ten years, with synth/design.v and its ports in synth/design.toml:

```
python3 synth/check_mapped.py --write build/synth/iso_clamp.v build/lib/bti_tt_025C_1v80.lib
thresh-ager spef build/synth/iso_clamp.v --ports synth/design.toml --wire-cap 0.001
thresh-ager dcalc build/synth/iso_clamp.v --ports synth/design.toml --spef build/spef/iso_clamp.spef --stress 10y
```

`--design FILE.v` maps another design, whose top module Yosys finds. tests/test_dcalc_command.py runs this route, and OpenSTA reads the mapped netlist, its SPEF and its SDF with sta/allcells.tcl (`netlist` and `top` set), agreeing with the calculator within 0.1 ps on every arc and path.

sta/allcells.tcl times the test design in OpenSTA. The tests check that report_dcalc agrees with the calculator within 0.1 ps on every arc and check, fresh and at tt_025C_1v80_10y_in50_summed, that OpenSTA's paths with the SDF read agree within 0.1 ps an arc (also with an SDF whose instances each carry their own shifts), and that the longest path simulated in ngspice as one netlist of the extracted cells agrees within 10%, its change from fresh within 10% plus 0.5 ps. `thresh-ager dcalc-report` writes those figures and the calculator's cost to reports/dcalc.md.

## Ring oscillators

`thresh-ager ring` gives a cell's ring oscillator frequency against stress time from the built libraries and aging models. It prints the period and frequency at each stress time, mode and statistic with the change from fresh, and writes build/rings/RING/RING.csv, a plot beside it, the ring's gate-level Verilog and the open chain's Verilog and SPEF.

```
thresh-ager ring clkinvkapwr_2
thresh-ager ring isobufsrc_4 --stages 21 --modes parked --statistics summed --times 1s 1e5s 10y
```

The cell forms every stage but the first, an enable stage that parks the ring (doc/rings.rst has each cell's ring). Running, every ring node is stressed at input duty 0.5. Parked, each node sits at its level in the DC operating point of the parked ring, which takes one short ngspice run. The stress times run from 1 s to ten years in decades by default, and the statistics are mean, summed, stacked and process. The calculator carries the loop slews round the ring until they repeat within 0.01 ps and sums every stage's rise and fall delay. A `--wire` that loads a stage past its table's greatest load is refused, naming the stage, since the calculator could only extrapolate there.

Transistor-level rings of the same extracted and aged netlists and the same wire capacitance are the reference. The tests hold the calculator's period within 10% of the ring's and its change from fresh within 10% plus 0.5 ps, for the clkinvkapwr_2 and isobufsrc_4 rings running and parked at ten years (mean and summed). They also hold OpenSTA's report_dcalc of the open chain within 0.1 ps of the calculator on every arc, fresh and with the calculator's SDF. `thresh-ager ring-report` runs the same gates on all six cells and writes reports/rings.md with the curves in reports/rings/. All 24 gates pass there. OpenSTA carries no slew through a latch's D to Q arc, so its report_dcalc of the latch ring's chain stays up to 27 ps from the calculator, which stands in signoff/pending with its cause.

## Monte Carlo

`thresh-ager montecarlo` gives the mean and sigma of a cell arc's delay, a design path's delay or a ring's period at each stress time, from samples of every transistor's shift. Each sample draws every transistor's BTI defects one by one (a Poisson number with mean W·L·D, an exponential step of mean s/(W·L) each, an emission time drawn log-normally over 10⁻⁹ to 10⁹ s and the other time constants at the source paper's ratios, and each defect occupied with its capture probability at the stress time and the transistor's duty) and a process shift of 0 mV mean and 10 mV sigma. A sample's defects are drawn once, so it ages through every stress time. A run holds 50 to 200 samples and needs `--seed`, which every output names. The calculator evaluates the samples through the aging model; a sample with a transistor shifted outside the model's -80 to +120 mV stops the run and names the sample, transistor and shift.

```
thresh-ager montecarlo --cell clkinvkapwr_2 --arc A-Y --slew 0.02 --load 0.0056 --seed 1 --direct
thresh-ager montecarlo --design build/synth/iso_clamp.v --ports synth/design.toml --spef build/spef/iso_clamp.spef --seed 1
thresh-ager montecarlo --ring clkinvkapwr_2 --seed 1
```

The command prints the mean, the sigma and the 95% interval on the sigma at every stress time (1 s to ten years in decades unless `--times` says otherwise), and writes a CSV file and a plot under build/montecarlo (a histogram at the last stress time, and for a ring the frequency's mean with its ±3σ band against stress time). For a ring it puts the calculator's period at the summed and the stacked corner beside μ + 3σ of the samples, labelled as such: no sampled quantile is given as a 3σ point, since 200 samples cannot place it. `--direct` runs the same samples of the arc in ngspice at the last stress time, each on a netlist of its own after the landing test, and compares the sigmas. For a ring, `-j N` shares the stress times among N processes. The tests hold the stage sigma of clkinvkapwr_2 and isobufsrc_4 (50 samples at ten years) to the direct runs' within 1 ps, and within 10% plus 0.05 ps at a ring stage's point and at a slow, heavily loaded point where the direct sigma passes 3 ps, and test the drawn process shifts at their point of use, the gate sources of the written netlists. `thresh-ager montecarlo-report` writes reports/montecarlo.md: every cell at 200 samples against direct runs, the ring's curve, and 50 samples of the ring run as whole transistor-level rings.

## Using the libraries

Each build/lib/bti_CORNER.lib is plain Liberty, and OpenSTA reads a corner as it reads the kit's own library. Every cell names the library's normalized driver waveform, the ramp of every deck, in driver_waveform_rise and driver_waveform_fall, and carries the kit's cell_footprint (the name without lpflow_ and the drive strength, sky130_fd_sc_hd__clkinvkapwr for clkinvkapwr_2). An input pin's max_transition is the greatest slew its tables were characterised at, and an output pin's is its slowest edge at that slew and at max_capacitance, which at the fresh corner lies within 0.5% of the header's default_max_transition. These lines time the test design at ten years, input duty 0.5 and the summed shift. They follow sta/allcells.tcl, the script the tests run.

```
read_liberty build/lib/bti_tt_025C_1v80_10y_in50_summed.lib
read_verilog sta/allcells.v
link_design allcells
read_spef build/spef/allcells.spef
set_input_transition 0.05 [get_ports a]
set_load -pin_load 0.002 [get_ports y]
read_sdf build/sdf/allcells_10y_in50_summed.sdf
report_checks -to [get_ports y] -unconstrained -path_delay max -digits 4
```

Without `read_sdf`, OpenSTA looks every delay up in the corner's tables. With it, OpenSTA takes the delays that `thresh-ager dcalc --corner tt_025C_1v80_10y_in50_summed` wrote (see Delay calculator above).

For Yosys we map through synth/check_mapped.py. It synthesises synth/design.v (top module iso_clamp, a 4-bit input clamp with a parity bit and latches that hold the data while the block sleeps) onto each library given, with synth/map.tcl, and fails when the mapped design keeps a cell outside the library, when a design latch is left unmapped, or when Yosys or abc reports an error or warning. It prints the mapping route, the cells used and abc's notes on reading the library. tests/test_synth.py runs it on every built library and on the small libraries in tests/cases.

```
$ python3 synth/check_mapped.py build/lib/bti_tt_025C_1v80.lib
build/lib/bti_tt_025C_1v80.lib: mapped, 18 cells
  mapping: abc -liberty (4 function classes)
  dfflibmap: sky130_fd_sc_hd__lpflow_inputisolatch_1
      1  sky130_fd_sc_hd__lpflow_clkinvkapwr_2
      7  sky130_fd_sc_hd__lpflow_inputiso0p_1
      6  sky130_fd_sc_hd__lpflow_inputiso1n_1
      4  sky130_fd_sc_hd__lpflow_inputisolatch_1
```

The script does not always hand the library to `abc -liberty`. abc's Liberty reader (read_lib) groups the combinational cells by function and refuses a library of fewer than three such classes ("Library with only 2 cell classes cannot be used"), so abc has no library to map onto and Yosys stops. The latch is skipped by that reader and does not count. The six cells make four classes (the inverter, the buffer, A & !SLEEP and A | !SLEEP_B), but a library of fewer cells can fall below three. In that case the script has abc map onto plain gates (`abc -g` with the two-input gates the library can build), and techmap then replaces each gate with the library cell of least area that has the same function. Either way dfflibmap maps the design's latches onto inputisolatch_1.

## Commands

| command | does |
|---|---|
| `thresh-ager build` | characterises the fresh corner and the aging models, plays the models back, and writes build/lib for every corner (build/partial for fewer cells than the library's list) |
| `thresh-ager characterise` | characterises cells directly at any corners into build/direct, without a model |
| `thresh-ager model` | builds the aging models of cells whose fresh data is in build/cells, into build/aging |
| `thresh-ager netlists` | writes build/netlists/CORNER/CELL.sp, the netlists that signoff simulates |
| `thresh-ager liberty` | writes Liberty again from the cell data in build/cells into build/lib (from build/partial/cells into build/partial/lib for fewer cells than the library's list) |
| `thresh-ager left-out` | fails when a cell or arc left out of a library (build/left_out.json), or an arc whose transition change misses, has no row in signoff/pending, or a transition row gives another share or names an arc that no longer misses |
| `thresh-ager report` | writes reports/first_cells.md from the build, the last sign-off run, direct runs at three points and one state's leakage broken down by transistor |
| `thresh-ager aging-report` | writes reports/aging_model.md from the build, with a scan of two cells' models across their tables |
| `thresh-ager spef` | writes build/spef/DESIGN.spef (or under `--out`) from a design's wire capacitance |
| `thresh-ager dcalc` | times a design fresh or at a stress, prints its worst path fresh and aged side by side, and writes a CSV file and build/sdf/DESIGN_STRESS.sdf (or under `--out`) |
| `thresh-ager dcalc-report` | writes reports/dcalc.md: the test design against OpenSTA and ngspice, and the calculator's cost |
| `thresh-ager ring` | prints a cell's ring period and frequency against stress time, and writes a CSV file, a plot and the ring's netlists under build/rings |
| `thresh-ager montecarlo` | mean and sigma of a stage, path or ring against stress time from defect-level BTI and process samples, with a CSV file and a plot under build/montecarlo |
| `thresh-ager montecarlo-report` | writes reports/montecarlo.md: every cell's stage sigma against direct runs of the same samples, the ring against whole transistor-level rings, the sampler at its point of use and the cost |
| `thresh-ager ring-report` | writes reports/rings.md: every cell's ring against transistor-level rings, its frequency against stress time and the calculator's cost |
| `thresh-ager trends` | writes reports/trends.md with its CSV files and plots in reports/trends/: the BTI model's mean and sigma against stress time, duty, device size and the spread of the emission times, the corners against the exact tail, the shift of every device of the built cells, and a fanout-of-four delay against stress time from ngspice |
| `make samples` | copies the built libraries to lib/, the committed samples |
| `make models` | measures every cell in ngspice and commits its aging model and data to models/ (`thresh-ager commit-data`) |
| `thresh-ager commit-data` | writes models/CELL.json and models/CELL.data.json, with the digest of what made them, from a build that measured the cells |
| `make signoff` | `signoff run signoff/bti.toml` |

## Layout

| path | holds |
|---|---|
| threshager/ | the package: cli.py and build.py on top of one subpackage for each stage of the data flow |
| threshager/kit/ | what is read from the kit and the specification: file locations and the model header (kit.py, modelheader.py), the library's cell list, names and extraction (cellset.py), extracted netlists (netlist.py), cell functions and the latch (cells.py, cells.toml, logic.py, latch.py), area (lef.py) |
| threshager/spice/ | ngspice runs: decks from templates (spice.py), the run cache, transients and their measures, progress lines |
| threshager/shifts/ | the BTI model, process variation, stress map, corners, corner netlists and the Vth landing test |
| threshager/characterise/ | NLDM tables, constraints, power and leakage, pin capacitance, max_capacitance, grid refinement, the cell data and the setup of a cell at a corner |
| threshager/model/ | the aging model, its build, its playback, the aged corners written from it and the cells or arcs left out |
| threshager/formats/ | Liberty, SDF, SPEF and Verilog writers and readers |
| threshager/timing/ | the delay calculator, path simulation and its gate, OpenSTA runs and ring oscillators |
| threshager/studies/ | the trends, fanout, delvto, drift and leakage-breakdown studies and the reports |
| decks/ | ngspice deck templates (Jinja2) |
| sta/ | OpenSTA Tcl: allcells.tcl beside the test design it times, ring.tcl for a ring's open chain under build/rings, and arcs.tcl, which both source |
| synth/ | the Yosys mapping script and its design |
| signoff/ | bti.toml, the locked bti.limits.toml and the pending list |
| lib/ | committed Liberty samples, generated by `thresh-ager build` |
| models/ | committed aging models and measured data of every cell, generated by `make models` |
| tests/ | pytest; tests/cases holds inputs the project wrote, tests/faults deliberate-bug patches |
| doc/ | the design review table, the latch constraint definitions and notes |
| reports/ | short results, each naming the command that made it |

A module imports only from its own stage and the stages before it, in the order of the table, and no two modules import each other (tests/test_layout.py). A few modules sit apart from the architecture's table, each where its data flow puts it:

| module | stage | why |
|---|---|---|
| paths.py, files.py | kit | the project's folders, run folders and whole-file writes serve every stage, so they live in the first |
| interrupt.py | kit | stopping is listed with the ngspice runs, but `signoff extract` of the kit's cells is the first child process and must end on a stop as every ngspice run does |
| libparse.py | kit | a Liberty reader belongs with the formats, but the kit's own Liberty header is read with it before anything is simulated |
| modelcards.py, kitleakage.py | kit | copies of the kit's model cards and the kit's own leakage states are read from the kit like its header |
| netlist.py | kit | the writer of aged netlists shares the reader's format and device lines; which shifts it writes is decided in shifts/cornernets.py |
| interpolate.py | characterise | grid refinement is the first stage that reads a table between its points; the model, the Liberty writer and the calculator read it from there |
| leftout.py | model | a cell or arc is left out of a library for a table that misses between points or a model that misses at unseen points, and both are known once the model is played back |
| deviceleakage.py | studies | the leakage breakdown by transistor explains one state for the report and writes nothing the library uses |

## Cells

| cell | function | arcs and checks |
|---|---|---|
| clkinvkapwr_2 | Y = !A, on KAPWR | A to Y |
| clkbufkapwr_8 | X = A, on KAPWR | A to X |
| inputiso0p_1 | X = A & !SLEEP | A and SLEEP to X |
| inputiso1n_1 | X = A \| !SLEEP_B | A and SLEEP_B to X |
| isobufsrc_4 | X = A & !SLEEP | A and SLEEP to X |
| inputisolatch_1 | latch, transparent while SLEEP_B is high | D to Q, SLEEP_B to Q (rising_edge), setup and hold of D to SLEEP_B falling, pulse width of SLEEP_B high |

threshager/kit/cells.toml gives each cell's function, and the latch its Liberty latch group. Ports, rails, arcs and the isolation cells' enable and data pins follow from the netlist and the function. The latch's held states are forced with `.nodeset` on its storage nodes, and its constraints are bisected as doc/constraints.rst defines them.

A failed ngspice run stops the build and names its deck and log under build/runs. Every aged netlist must pass the Vth landing test, each transistor's measured threshold shift within 1 mV of the shift meant for it, before it is simulated. That holds for the corner netlists, the netlists of the model's terms, the playback draws and the aged copies of each instance that a path or ring simulation includes alike.
