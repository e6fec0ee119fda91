# idle-aggressor

idle-aggressor tells a reliability engineer whether a glitch on a long coupled ASAP7 net reaches a latch or flip-flop D pin, and how far the net's delay moves when its neighbours switch. It builds coupled RC models of a net, predicts peak glitch, glitch width, stage delay and push-out, writes the net as SPEF with a matching Verilog netlist, and proves every figure against ngspice runs of the kit's own transistor netlists.

This release covers two and three parallel lines on one layer of M2 to M7 with side branches, at the tt corner, and these cells of the kit:

| Cell | Role | Pins |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R | driver | CLK, D, QN |
| ICGx2_ASAP7_75t_R | driver, a clock gate | CLK, ENA, GCLK, SE tied low |
| DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R | receiver, a latch | CLK, D, Q |
| SDFHx2_ASAP7_75t_R | receiver, a flip-flop | CLK, D, QN, SE and SI tied low |

A quiet neighbour of the victim is reduced through its driver's holding resistance, and each side branch becomes a pi stub. Each driver also has a Thevenin model of its own, per edge and clock slew, fitted to our own runs and replayed against the transistor netlist at points the fit never saw. Each receiver has a noise immunity table, the smallest glitch it captures by width and offset from its capturing edge, and every proof net's glitch gets a margin and a verdict against it. The verdict's band holds the margins at which the nets of our allowance set start to store their own glitches, with the victim's D pin held from the operating point or launched to its level shortly before. What is not built yet stands in `signoff/pending`.

## Commands

| Command | What it does | Measured time |
|---|---|---|
| `make run` | predicts and proves the development nets at tt, writes `build/reports/development_tt.md` and SPEF under `build/spef/` | 12.5 min on six cores (commit 58cebfd) |
| `make test` | pytest over one worker a core, then `signoff run signoff/crosstalk.toml` whole | 12.2 min pinned to two cores as `.ci/run` on a quiet host (commit 4f86a28) |
| `make studies` | runs the development nets again with the window-box net m4_l155_ww, their quiet lines in more sections and one net of each driver from an `.ic` start, writes `build/reports/studies_tt.md` | 25.6 min on six cores beside a CI run on the other two (commit 58cebfd) |
| `make tolerance` | runs the longest and the slowest net of every net set in every form at ngspice's default Newton current tolerance and at the decks' own, writes `reports/tolerance_tt.md` | 45.9 min on eight cores (commit 6e24d78) |
| `make charlib` | builds CharLib's own environment under `build/charlib/venv` from `peers/charlib.txt` | 45 s, from the `peers/charlib.txt` of commit ad45362 |
| `make proof` | fits every driver model on its whole grid and replays it at every unseen point, writing `reports/drivers_tt.md`, runs CharLib on the same drivers, writing `reports/charlib_tt.md`, predicts and proves the whole proof set at tt, with one net also at a 0.5 ps step and one M6 net with its rule table read at the first row, writing `reports/release1_tt.md` and SPEF under `build/spef/`, then searches the receivers' capture thresholds and the allowance nets' lengths, gives every proof pin its margin and verdict and runs the chosen pins directly, writing `reports/capture_tt.md` | 56 min on six workers, beside a pinned CI run on the other two cores for 14 of its minutes (commit 8985e4c) |

Each target first installs what it needs into `build/venv`, so on a fresh machine these commands are all the set-up. `CORNER` and `WORKERS` may be set on the make command line, and `WORKERS` also sets the count of pytest workers in `make test`, each keeping to one core. `make run`, `make studies`, `make tolerance` and `make proof` print a line to standard error as each simulation ends, with its count out of its round's total, its net, form and scenario (a capture threshold's run names its receiver, glitch and height), and its CPU seconds. A run that ngspice fails prints the word failed and its error in place of its CPU seconds. Its net, like a net whose figures cannot be taken from a run, is dropped while the other nets run on. Standard error names each failed run with its error and the path of its deck, and the report gives the net one row with its count of failed runs and the deck and error of the first. The net gets no SPEF, and the command exits with an error. A signoff bench with a failed net fails whole.

## What a run computes

A net is read from a TOML net set and built in three forms. The reduced form is our prediction: 25 RC-pi segments a line, each quiet line that no aggressor touches merged into one section behind its driver's holding resistance, and each side branch as a pi stub from its admittance moments. The full form has 25 segments on every line and branch, and the reference form 100. Every form runs in ngspice with the transistor netlists of every receiver and of every driver that it keeps, in these scenarios:

| Scenario | Victim | Aggressor | Figures |
|---|---|---|---|
| `glitch_high_fall` | held high | falls | peak glitch, overshoot, glitch width |
| `glitch_low_rise` | held low | rises | peak glitch, overshoot, glitch width |
| `delay_{rise,fall}_quiet` | rises or falls | held at the victim's starting level | stage delay |
| `delay_{rise,fall}_same` | rises or falls | switches the same way | stage delay, speed-up |
| `delay_{rise,fall}_opposite` | rises or falls | switches the other way | stage delay, push-out |

A quiet line holds the victim's starting level in every scenario, and a net whose other lines are all quiet has the two quiet delay scenarios only. An opposed aggressor switches against the others. Figures are measured at every D pin on the victim, its branches' receivers included.

An aggressor with a timing window may switch anywhere in it, and each form then reports the scenario at the alignment it finds worst. The reduced form chooses a glitch alignment from the single-aggressor glitches and a delay alignment from its own sampled runs, and the reference takes its worst over its own set of alignments, as `doc/method.rst` describes.

The method, its timeline and its measurements are described in `doc/method.rst`. A run writes:

| Output | Holds |
|---|---|
| `reports/release1_tt.md`, `build/reports/development_tt.md`, `build/reports/studies_tt.md` | the command and date of the run, the worst reduced glitch and delay errors and the count of listed nets, layer table for each context used, with its sources and setRC.tcl's values beside ours, each net's context, holding resistances, receiver D-pin capacitances, each driver's load against its max_capacitance, each branch's moments, stub and AC check, every figure of the reduced and full forms at every victim pin with its error, the alignment of each aligned scenario with its run count and CPU time, error histogram counts, worst and median errors by figure, form, cell and layer, listed and missed nets, the step comparison, run cost of each form. `make proof` adds both readings of the M6 and M7 rule tables with one M6 net's peak glitch under each, and the CI sample with its last measured time. `make studies` adds the worst errors at each quiet-line section count and the comparison of an `.ic` start with the settling window on one net of each driver |
| `reports/drivers_tt.md` | the command and date of the run, each driver's grid with the loads its centre checks added, the shared Rd of every driver, edge and slew beside the slope of our own transition, the waveform residual of every load before and after matching, every replay point with its delay and transition errors, the CI sample, the worst per driver and edge, listed and missed drivers, and the run cost of a driver run, a fit and a model run |
| `reports/charlib_tt.md` | the command and date of the run, CharLib's configuration, the check that PySpice returns a `.measure` result with its value against a hand calculation, each CharLib run with the lines it printed that name a cause, and CharLib's definitions as read in its code with whether its output showed them. Where CharLib runs, every point of the three drivers with its figures beside ours, their difference in ps and percent and the runs they came from, the third determination of each point that differs by more than the larger of 5% and 2 ps, the median and worst per driver, edge and figure, and CharLib's setup and hold |
| `build/drivers/CORNER.json` | our own delay and transition of every driver point run, the grid, each fit and the models of every driver and edge that is not left out |
| `build/reports/drivers_worst_CORNER.png` | model against transistor output at the worst replay point |
| `reports/capture_tt.md` | the command and date of the run, the noise immunity table of each receiver and glitch sense with the smallest threshold at each width, the time step check, each allowance search's two last lengths with their glitches and margins and the allowance, every victim pin's margin and verdict from the predicted glitch and its margin from the reference glitch, the pins whose margin changes sign, and each direct run with the capturing edges that stored its glitch for each history of D |
| `build/capture/CORNER.json`, `build/reports/capture_CORNER.png` | every threshold of the table with its bisection step, and the smallest threshold against width per receiver and sense with each pin's predicted glitch |
| `build/results/proof_CORNER.json` | each victim pin's predicted and reference glitch from the proof run, which `cli capture` reads |
| `reports/tolerance_tt.md` | the command and date of the run, and for each net and form the largest difference of peak glitch, glitch width and stage delay between the two Newton current tolerances, with the CPU of each |
| `build/spef/NET.spef`, `build/spef/NET.v` | the reduced form of each net that met every bound, as SPEF (FF, KOHM, PS, no pin capacitance) and a Verilog netlist of its cells |
| `build/reports/histograms/SET_FIGURE_FORM.png` | error histograms of each net set, figure and form, whose counts per bin the report gives |
| `build/cells/CORNER.json` | the characterisation step's holding resistances and D-pin capacitances of the run |
| `build/runs/` | one folder a run: deck, ngspice log, waveform file |

Each bench writes the reduced form of every sample net it gated, under `$SIGNOFF_DIR/spef` when signoff runs it, and OpenSTA reads each file there too. signoff keeps what a bench prints in its own log and shows none of it, so `.ci/run` prints the lines that name the files OpenSTA read.

A net that misses a bound is not written as SPEF. Unless `signoff/pending` lists it as a miss (`missed_net:NET` rows, described in `doc/method.rst`), the run fails and names it with its figure.

## Net sets

| Key | Meaning |
|---|---|
| `name` | net name, also the SPEF design and Verilog module |
| `layer` | M2 to M7 |
| `below`, `above` | the layers routed below and above the net, M1 to M9 or `none`, which pick the extractor's rule table; the adjacent layers by default |
| `length_um`, `clock_slew_ps` | line length; 10% to 90% slew of the ideal clock at the drivers, which may take every slew of the kit Liberty's index (5 to 320 ps) |
| `victim` | name of the victim line |
| `latch` | `closed` (default) or `transparent`: receiver state from just before the measured edge |
| `scenarios` | `glitch`, `delay` or both (default) |
| `[[net.line]]` | `name`, `driver`, `receiver`, in their order across the channel, two or three lines; `role` on a line other than the victim: `aggressor` (default) or `quiet`; `clock_offset_ps` delays a line's clock; on an aggressor, `window_ps = [earliest, latest]` gives its timing window about the victim's clock edge and `opposed = true` makes it switch against the other aggressors |
| `[[net.branch]]` | `name`, `line`, `at_um` (an inner node of the 25-segment line, from the driver pin), `length_um`, `receiver` |

`tests/cases/nets_development.toml` and `tests/cases/nets_proof.toml` hold the two sets. Their lengths and clock slews are disjoint, and nothing is chosen or calibrated on the proof set. `tests/cases/nets_capture.toml` holds three nets of our own for the capture step of `make proof`, whose direct runs check the verdicts, and `tests/cases/nets_allowance.toml` holds the nets whose length that step searches for the allowance of a net's own glitch shape and source. Neither set is locked. One development net, m4_l155_ww, stands in `tests/cases/nets_window_box.toml`, because its reference searches a box of two windows in some 70 runs a scenario, and `make studies` runs it beside the development set. The longest development net, m6_l600_vbr, runs in `make run`.

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice 45 with `bsimcmg.osdi` | every simulation, one thread a run |
| the ASAP7 kit under `$PDK_ROOT/asap7` | model cards and the cells' `.sp` netlists |
| the asap7 platform under `$FLOW_HOME/platforms/asap7` | `rcx_patterns.rules` for wire R and C, read as OpenRCX reads it (`doc/method.rst`), `setRC.tcl` for comparison, the technology LEF, the TT Liberty that OpenSTA links |
| OpenSTA (`sta`) | reads every SPEF file that a run or a bench writes, with its Verilog, linked against the kit Liberty; a warning, an error or an unannotated driver fails the command and removes the pair |
| OpenROAD (`openroad`) | OpenRCX extracts test wires on M2 to M7, which our per-um values must match within 0.1% (`tests/test_openrcx.py`) |
| `signoff` | the project's sign-off |
| Python 3.11 | numpy, jinja2, joblib, matplotlib, lmfit (which brings scipy), liberty-parser (which reads CharLib's Liberty), pytest and pytest-xdist, pinned in `pyproject.toml` |
| CharLib 1.0.0 | a peer characteriser on our drivers, in an environment of its own with the published PySpice 1.5, every package pinned in `peers/charlib.txt`; nothing of ours imports it |

`signoff run signoff/crosstalk.toml` judges the benches `glitch`, `delay`, `branch`, `pair` and `replay` against the specification's rows in `signoff/crosstalk.limits.toml` (a copy of the locked file) and our own rows. `signoff/own.limits.toml` holds the push-out row, the branch bench's two rows and the pair bench's glitch row, and nothing else, so that it can be locked as it stands. `signoff/replay.limits.toml` holds the replay bench's delay and transition rows. A later bench's own rows go in a file of their own named after the bench. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`, which CI prints.

The net benches run one proof net each, so that CI ends within 60 minutes on two cores, and each fault of a bench runs on the same net. The replay bench runs a fixed sample of eight unseen driver points and fits afresh only the grid slews about them. `doc/ci_budget.rst` says why each net was chosen and gives the measured minutes of each part of CI.

| Bench | Net | What it holds |
|---|---|---|
| glitch | m2_l50 | the shortest proof net, two DFFHQNx1_ASAP7_75t_R lines |
| delay | m4_l110_avq | a switching victim beside a reduced quiet line |
| branch | m4_l135_vbr | a victim branch near the receiver |
| pair | m4_l85_pair | a held victim between a rising and a falling aggressor in overlapping windows |
| replay | no net | DFFHQNx1, DFFHQNx3 and ICGx2 at clock slews between grid points, each at its max_capacitance and between grid loads, one DFFHQNx1 point in the last interval of both axes |

`make proof` runs and gates every net of the proof set and every unseen point of the driver models, and exits with an error when an unlisted net or driver misses a bound.

The other Python packages of the project's plan (pandas, networkx) are not imported yet, so they are not installed.
