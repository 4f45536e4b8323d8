# forgedelay

forgedelay characterises the sky130 hd low-power cells that sit on power-domain boundaries: the lpflow isolation cells, the always-on buffer and the level shifter. It converts the kit's transistor netlists, runs generated ngspice decks in batch mode, and writes one Liberty file for each corner. Every number in a written file comes from the project's own ngspice runs. The kit's shipped Liberty is read only for its header conventions and its index grids, and as the reference that the finished tables are compared with.

The library holds six cells at five corners. The SDF of a design is written for two corner sets, because no single corner is the slowest or the fastest on every arc: the cold set takes its min, typ and max fields from ff_n40C_1v95, tt_025C_1v80 and ss_n40C_1v60, and the hot set from ff_100C_1v95, tt_025C_1v80 and ss_100C_1v60 (see SDF of the test design). Each cell also has a Verilog model with a `specify` block whose items map one to one onto the SDF entries. The −55 °C corners come in a later step. What is built now, and what is still to come, is listed in `signoff/pending`.

| Cell | Arcs | Supplies |
|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A to X, SLEEP to X when A | VPWR |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A to X, SLEEP_B to X when !A | VPWR |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A to X, SLEEP to X when A | VPWR |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A to X | KAPWR (`backup_power`, every device) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D to Q, SLEEP_B to Q (rising edge), setup and hold of D against SLEEP_B falling, minimum SLEEP_B pulse width | VPWR |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | LOWLVPWR (input stage), VPWR (output) |

As in the kit's `voltage_map`, KAPWR and LOWLVPWR are at VPWR's voltage at every corner. The level shifter's Liberty carries the kit's `input_voltage_range (1.2, 2.1)`, but its tables hold only with LOWLVPWR at VPWR's voltage. With a lower input supply, such as 1.2 V, its delays are longer than the tables give, and that supply is not characterised yet (`todo:corner:lsbuf_lv1v20` in `signoff/pending`).

## Tools

| Tool | Version used | Needed for |
|---|---|---|
| Tcl with tcltest | 8.6.16 | everything (`tclsh`) |
| tcllib | 2.0 (Debian package `tcllib`) | JSON and CSV of reports, SHA-256 of a deck that is not ASCII |
| coreutils `sha256sum` | 9.7 | SHA-256 of decks, about 150 times faster than tcllib's pure Tcl |
| ngspice | 45 | every deck, in batch mode |
| OpenSTA | 3.1.0 (`sta`) | reading the Liberty files, through `signoff`, and the SDF proofs (`forgedelay sta`) |
| Yosys | 0.69 | reading the Liberty files, through `signoff`, and mapping the test design (`forgedelay design`) |
| Icarus Verilog | 13.0 (`iverilog`, `vvp`) | compiling the Verilog models in the tests, and gate-level simulation of the test design (`forgedelay icarus`) |
| signoff | 1.6c | the project's sign-off |
| sky130A kit | in `$PDK_ROOT` (default `/opt/pdk`) | netlists, device models, the reference Liberty |

Every package named in the requirements is served here at the named version, so no substitute is used.

`signoff` is the sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Use

Two commands cover normal work:

```
make          # characterise the cells and corners built so far, write build/lib/CORNER/
make test     # the above, then the test suite, the leakage and constraint checks and signoff run signoff/forgedelay.toml
```

On a fresh machine `make` first installs the Debian package `tcllib` when tclsh cannot load it (`make setup`), and stops with a message if that fails, for example when you are not root.

`make` writes `build/lib/CORNER/forgedelay_CORNER.lib` for each of the three SDF corners. Beside it go `manifest.sha256` (the SHA-256 of every deck that made it, of every model file that the decks load, of the Liberty itself and of the refinement and search code), `later_rounds.txt` (the points of each grid refinement deck after the first round) and `left_out.txt` (cells left out, with the reason). Results are cached in `build/cache/` by the SHA-256 of each deck's text, so a second `make` runs no ngspice unless a deck changed. A deck names the ngspice version, the kit's model path and the whole cell netlist, so a change to any of them runs it again.

The command line behind `make` is `bin/forgedelay`:

| Command | What it does |
|---|---|
| `forgedelay netlist` | converts the kit's CDL into `netlists/plain/`, after confirming each cell's ports against the kit's Verilog and `cells/cells.tcl`, and gives each device its drain and source geometry |
| `forgedelay extract` | runs `signoff extract signoff/layout.toml` for the cells and writes each extraction with its parallel fingers merged into `build/netlists/` |
| `forgedelay characterise` | runs every deck of each corner and keeps the results in `build/char/CORNER.dict` |
| `forgedelay liberty` | writes `build/lib/CORNER/` from `build/char/` |
| `forgedelay all` | `characterise`, then `liberty` |
| `forgedelay publish` | copies the Liberty, manifest and record of later rounds of `build/lib/CORNER/` into `liberty/CORNER/`, the committed library |
| `forgedelay manifest` | makes every deck of each committed corner again without simulating it, and checks the decks, the model files that they load, the committed Liberty and the refinement and search code against the corner's manifest |
| `forgedelay leakage` | compares every leakage state of each written library with a second simulation and writes `build/checks/leakage_CORNER.txt` |
| `forgedelay constraints` | searches the latch's setup, hold and pulse width again at slews between the written grid points and writes `build/checks/constraints_CORNER.txt` |
| `forgedelay dominance` | compares each dominance corner's tables with the max and min corners and writes `build/checks/dominance_CORNER.txt` |
| `forgedelay design` | maps `design/iso_wall.v` with Yosys and the written tt Liberty into `build/design/iso_wall_mapped.v`, checks that it holds every cell of the library and no other cell, and writes its wires as `build/design/iso_wall.spef` |
| `forgedelay sdf` | writes `build/sdf/iso_wall_SET.sdf` and its record `iso_wall_SET.txt` for each corner set (`-set cold`, `-set hot`, default both), and with `-for icarus` the copy `iso_wall_SET_icarus.sdf` |
| `forgedelay sta` | proves each set's SDF in OpenSTA and checks each of its fields against its own corner, into `build/checks/sdf_SET.txt` |
| `forgedelay verilog` | writes the Verilog model of each cell into `build/verilog/CELL.v`, its `specify` defaults read from the tt Liberty (`-liberty PATH` reads another file of that corner) |
| `forgedelay mapping` | checks that the SDF entries of each set and the `specify` items of the models map one to one, into `build/checks/mapping.txt` |
| `forgedelay icarus` | simulates the test design in Icarus Verilog on each set's Icarus copy, MAXIMUM and then MINIMUM, into `build/sim/icarus/SET_FIELD/`, and checks each run's annotation into `build/checks/annotation.txt` |
| `forgedelay spice` | runs the mapped test design at transistor level under its stimulus at each corner and writes its output edges to `build/sim/spice/CORNER/edges.txt` (see Transistor-level runs of the test design) |
| `forgedelay report` | writes `doc/results.md` from signoff's report of its last run, the junction comparison of every cell (it runs `signoff extract`), the netlist study, and each written library's change against `liberty/` (or `liberty/` at the git revision given by `-previous REV`) |
| `forgedelay benchmark` | prints the wall time of each corner of the last characterisation, the CPU time of its ngspice runs split into model loading and analysis, and the CPU time a table point, and keeps them in `benchmark.txt` beside `char/` |

Options are `-corners LIST` (or `-corners committed`, every corner under `liberty/`), `-cells LIST`, `-workers N` (ngspice processes at once, default every core), `-kit NAME` (default `sky130A`), `-netlists DIR` (default `netlists/plain`), `-out DIR` (where `char/`, `lib/`, decks and runs go, default `build`), `-cache DIR` (default `build/cache`), `-signoff NAME`, `-studies LIST`, `-previous REV`, `-models DIR` (the Verilog cell models that `icarus` reads, every `.v` file in the folder, default `build/verilog`) and `-quiet`. `publish` refuses a library that was not made from `netlists/plain`. A failing cell, or a failing table of a cell, is left out of the written library and printed with its reason. The command then exits with status 1, unless the part stands on `signoff/pending` as `left_out:CORNER:ITEM` (ITEM is the cell, or CELL/TABLE as the message names it), which makes it a listed miss. A listed part that was characterised also fails the command, so that its row is removed.

The committed library in `liberty/` lets you use the models without running anything. After a change that moves the tables or the decks, run `make publish` and commit `liberty/`. The dominance corners are not built by `make`. Characterise and publish them with `forgedelay all -corners "ss_100C_1v60 ff_100C_1v95"` and `forgedelay publish -corners "ss_100C_1v60 ff_100C_1v95"`.

## How a library is made

The kit's CDL is an LVS netlist, so its devices carry no drain and source geometry, and ngspice would give them no junction capacitance. `forgedelay netlist` keeps every device and parameter of the CDL apart from `topography`, `area` and `perim`, and estimates `ad`, `as`, `pd` and `ps` from each device's own `w`, `m`, `sa`, `sb` and `sd`. The device is taken as one row of `m` fingers with m + 1 diffusion strips. The end strips are `sa` and `sb` long and the inner ones `sd`, and they alternate between source and drain, starting with source. A strip of length d adds w·d to its terminal's area and 2(w + d) to its perimeter, and the totals are divided by `m`, because ngspice multiplies an instance by `m`. A device without `sa`, `sb` or `sd` fails. The rule reads nothing of the layout, and `tests/junction.test` compares it with Magic's extraction of the kit's layout. signoff simulates the same netlists (`netlist` in `[library]`).

The cell list `cells/cells.tcl` gives each cell's pins, pg_pins, attributes and arcs, with the side state that enables each arc. For each corner the kit's Liberty of the same name gives the units, thresholds, operating conditions, `voltage_map`, driver waveform and each arc's index grid.

One deck covers one arc at one corner in one round of grid refinement. It loads the kit's combined models once and sweeps its points with `alter`, measuring both output edges at each point. ngspice runs in its default compatibility mode, and the tables hold in that mode. The kit's spinit sets `ngbehavior=hsa`, which changes the ss and ff devices, so a `.spiceinit` that holds it, in a worker's run folder (`build/runs/wN`) or in your home folder, gives other values at those corners. Neither the cache nor the manifest notices such a file. A cell's pin capacitance and leakage at a corner share one further deck, so that the models are loaded once for both. Its capacitance points run first, because a held leakage state switches the integration method to gear for the rest of the deck. A failure anywhere in that deck fails it whole, and the cell is left out with the deck's log named, because ngspice prints its errors ahead of the buffered results around them. Results are kept by point, so a point is never simulated twice. The input is the kit's driver ramp, delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. Each threshold is a share of the supply of the pin's own domain, which is its `related_power_pin`: the level shifter's input ramps to LOWLVPWR and its output is measured against VPWR, and the always-on buffer's pins against KAPWR. A point fails unless its output starts at, reaches and returns to its rails within 10 %.

Each point gives its first output edge a settling time of 0.5 ns, the input ramp and 50 kΩ times the load. Its second edge keeps the fixed 0.5 ns and three quarters of the rest. At the smallest loads the fixed part is close to the delay itself (inputiso1n_1 A to X falls in 0.30 ns at ss_n40C_1v60 and 0.5 fF), and half of the rest was too little for the slow rising outputs of the clamp arcs at the largest loads. The rail checks catch an edge that needs longer, so it fails its point instead of passing short, and the Grids section of `doc/results.md` gives how close each arc's end levels came to that check.

The time step of a point is a tenth of its slew, held between 0.5 and 2.5 ps. ngspice 45 aborts a transient ("Timestep too small") when two breakpoints of the input lie an odd number of half steps apart, and when the stop lies between two steps. The stop is therefore a whole number of steps, and the step is moved by 1 % at a time, at most nineteen times, until every interval between breakpoints, and the last one to the stop, is clear of a half step by 5 % of a step.

The kit's grid is a starting point. Each arc's grid then gains points until linear interpolation holds the specification's delay and slew bound between grid points. After each round, probes halfway along one axis and on the grid of the other are compared with the table. An interval whose probe uses more than half of the bound is split. Four rounds are allowed, and an arc that still misses is left out. `doc/results.md` gives each arc's final grid.

Pin capacitance is the charge drawn from the input source over each swing, at the middle slew of the grid and its smallest load. The falling swing's charge is taken up to the stop, so each capacitance point checks the output's rails like an arc point and fails if the output has not settled. Leakage is found in every input state, with the power of every supply and bias source summed at gmin 1e-15 S. It is the DC operating point, except for a cell marked `bistable` in the cell list (the level shifter, whose cross-coupled pair could settle either way in DC). There each state is written by a transient from the state with every input inverted, held for 100 ms, and the power is averaged over the second half of the hold. The hold integrates by gear, because at its long steps the trapezoidal rule rings by microwatts about a leakage of picowatts, and it is long because an inner node can take milliseconds to settle at −40 °C. `max_capacitance` is the load at which the worst output transition reaches the kit's `default_max_transition`, never above the largest load characterised.

A measurement that fails or does not parse fails its deck. No value is ever replaced by a default or by a neighbour's value.

## The isolation latch

The latch (`latch ("IQ","IQ_N")`, data_in D, enable SLEEP_B) is open while SLEEP_B is high. Its DC operating point is not unique while it is closed, so every latch deck starts with the latch open, where the output follows D, and writes any stored state by transient.

| Table | How a point is found |
|---|---|
| D to Q | a two-edge point with SLEEP_B held high |
| SLEEP_B to Q, rising_edge | the latch closes, D rises and SLEEP_B opens it (Q rises), then it closes, D falls and SLEEP_B opens it again (Q falls). The closing and data edges use the corner's smallest driver slew. D moves 0.5 ns plus that slew's ramp after each closing, and SLEEP_B opens the latch as long again after that, so the latch has been closed for about 1 ns before each measured edge. Q must sit within 10 % of its rail before each measured edge |
| setup_falling, rise and fall | the smallest time from the D edge to SLEEP_B falling (both at 50 %) at which Q passes half its swing by a deadline, the open-latch D to Q delay plus 10 % (the kit's `violation_delay_degrade_pct`) after the D edge, and is within 10 % of the new level a tail of 0.5 ns plus 50 kΩ times the load after that deadline, or after SLEEP_B's ramp ends where that is later |
| hold_falling, rise and fall | the smallest time from SLEEP_B falling to the D edge at which Q never leaves the stored level by more than 10 % of the supply until the same tail after the later of the D and SLEEP_B ramps ends. A closed latch has no D to Q delay, so the output's excursion is the pass rule |
| min_pulse_width of SLEEP_B | the narrowest high pulse, 50 % to 50 %, that opens the closed latch onto the other level by the same rule. Its deadline is the SLEEP_B to Q delay of an enable held high plus 10 % after the pulse's rising edge, and the end of the pulse's falling ramp takes the place of SLEEP_B's ramp. The table takes the wider of a rising and a falling Q. A pulse narrower than its ramp is cut to a triangle. At slow slews a triangle that just reaches 50 % can already write the latch, so the search stops at 1 ps and writes 1 ps there |

The searches run inside the decks' control blocks, so that a deck loads the models once for many points and the tables of a corner run in parallel. Each point first runs its reference transient (shared by the points of a deck with the same data or enable edge), then keeps a passing and a failing value and moves between them by regula falsi with the Illinois halving. Each estimate is kept 0.18 ps (0.45 of the resolution) inside either end of the bracket, so that an end already at the boundary closes the bracket in one step. Falling back to the midpoint near either end instead took 408 transients against 267 for 46 points of the setup of D falling at ss_n40C_1v60 (two rows searched both ways on 2026-12-20), with every value within 0.22 ps. The first point starts from a bracket of ±50 ps about 0. Every later point of the first round starts from the points searched before it in the deck: a bilinear estimate from its row's previous point and the row before, or a straight extrapolation along its row or column where that row is missing. A point of a later round starts from the known points of its row, of its column where its row is new, or from the last round's table. Each of these brackets is ±5 ps and grows threefold until it holds both a pass and a fail, and a value already known to fail is not run again. Every value tried lies within a search range about the point's seed of 1 ns plus the point's related and constrained slews (the related slew alone for a pulse width). The bracket's end is cut at the range, so a point takes at most the widenings that carry its first half width there: 5 from ±5 ps and 3 from ±50 ps when both slews are 0.01 ns. A point whose end has reached the range and still lies on the same side fails its deck, and the message names the range, the seed, the widenings and the last value tried with its margin. A search stops when the two values lie within 0.4 ps, and fails its deck when it takes more than 32 transients. A probe (see below) stops after its first two transients when they hold the boundary between them, and otherwise searches on in the same way and reports on which side the boundary lay and where. The control loop is the template `decks/search_point.sp`, and PWL times are built in ngspice vectors, because a substituted value keeps only six digits.

A search transient uses 2.5 ps steps, or 5 ps when both slews are 0.1 ns or more. The stop is a whole number of steps. The search load is the smallest load of the D to Q table.

The setup, hold and pulse width grids start from the kit's 3×3 grid of the corner (3 slews for the pulse width) and gain slews until linear interpolation holds the specification's 10 ps bound between grid points. Each round searches the grid points that are new, then probes every part of the grid that has not passed a probe yet: halfway along each interval of every row and every column, and the centre of every cell beside a line that was placed at a bend. A probe runs the two ends of a bracket of ±10 ps about the table's interpolation there, and passes in those two transients when they hold the boundary. Otherwise it searches on to the boundary, and its value is kept, so that a new line through it needs no search there.

Each interval with a missed probe gains one line a round, placed by its worst probe:

- For a pulse width, where the rising and falling searches cross inside the interval, because the table, the wider of the two, has a kink there.
- At the bend of two straight pieces, one through the interval's low end and the known point before it and one through its high end and the known point after it, when the pieces meet inside the interval and give the probe's searched value within 10 ps. This is the floor of a valley, or the top of a ridge, as the searched points of the line show it.
- Halfway everywhere else. A curve that bends smoothly across the interval fails the test of the straight pieces, and halving is the best single split of a smooth bend.

A line at a bend keeps 5 % of its interval clear of either end. A missed centre probe splits the interval that runs along the bend line beside it, so that rows are added where a floor moves between them. A table is done when every probe of a round passes. It is left out, and listed with its worst probe, its transients and its missed probes by round, when it has run 8 rounds, when it has taken more than 8000 transients, or when neither its share of missed probes nor its worst probe's distance from the table has fallen for two rounds. A count of missed probes can rise while a table converges, because the probes grow with the square of the lines.

A round of a table is split into decks by related-slew line, the probes between two lines going with the lower one. Neighbouring lines share a deck until it holds about 400 estimated transients (a search counted as 10 and a probe as 3), because a model load costs as much as about 60 transients. A probe with a neighbour searched in another deck of the same round is searched in full and judged after the round. One deck for each line made the same grids with 2.09 times the CPU time (the design review, DR-43). Between grid points the bound is checked by `forgedelay constraints` (see Checks).

Leakage is found in the six states of D, SLEEP_B and the stored Q (an open latch stores D). Each is written by transient: the latch starts open with D at the stored level, closes, and D then takes its own level 2 ns later. The state is held 100 ms by gear integration, as for a bistable cell.

## Netlist study

`signoff/studies/junctions.sh` characterises the built cells at the three SDF corners with three sets of netlists: the CDL as converted before junction geometry, `netlists/plain`, and signoff's C-only extraction of the kit's layout with parallel fingers merged. Each set is judged by signoff's kit median alone (`--only reference`), and its libraries stay in `build/studies/`. `forgedelay report` tabulates the study from those runs, and it fails when a study has no run, so that a regenerated `doc/results.md` never drops it silently. Pass `-studies ""` to leave the study out.

## Benchmark

`make benchmark` characterises the library from an empty cache with one worker on each core of `CORES`, which is `0,1` unless you set it (`make benchmark CORES=2,3`). Both `forgedelay all` and `forgedelay benchmark` are pinned to those cores with `taskset`. `forgedelay benchmark` then prints each corner's wall time, the CPU time of its ngspice runs and the CPU time a table point, and keeps them in `build/benchmark/benchmark.txt`. It refuses a run that took any deck from the cache, left a cell out or lacks a CPU time. The file's first line names the run by the folder of its characterisation within its git clone, the clone's commit and the day that the last corner file was written, and `doc/results.md` names it the same way. The commit is read when `forgedelay benchmark` runs, so run it before that clone moves to another commit. The command fails when the folder is not in a git clone or git is missing. CI prints the same figures for its own run, which starts from an empty cache. The performance goal is the three SDF corners of all six cells within 20 minutes on 2 cores, and `doc/results.md` gives where it stands.

The CPU time of each corner is split into model loading and analysis. ngspice's own `rusage` gives elapsed time on this OpenMP build, not CPU time, so `forgedelay benchmark` runs one load-only deck for each corner (`decks/load_only.sp`, the corner's models and one `op`) on the worker count of the characterisation and reads its CPU time from the shell's `times`. Loading is that figure times the decks that the corner ran, and analysis is the rest. Each corner's split is printed on a line of its own, and a line after the `all N corners:` line sums them. A load-only deck that fails or gives no CPU time fails the command with the corner named, and so does an analysis share below zero.

The runner starts the decks of a round with the most time steps first, so that no long deck waits behind short ones at the end of the round. Each deck's CPU time comes from the shell that runs it (`times`).

Absolute times move from run to run on these machines, so a change is judged against an earlier revision run side by side in one session:

```
make benchmark-pair BEFORE=REV    # REV on cores 0,1 and this tree on 2,3, then the cores swapped
```

`bin/benchmark-pair` checks out REV with `git worktree add --detach` in `build/pair/before` and runs its benchmark on `CORES_A` (default `0,1`) while this tree runs its own on `CORES_B` (default `2,3`). Both runs start at once, each from an empty output folder inside its own tree, and the pair is then repeated with the cores swapped. The two lists must hold the same number of cores and share none. Each run's `benchmark.txt` is kept as `before.txt` or `after.txt` in `build/benchmark/pairs/1/` and `2/`, under a line that names the tree's revision, its cores and the start time, and the logs are kept in `build/pair/logs/`. A new set of pairs replaces the last one only when both pairs have run. The script fails when either run fails, which includes an older tree's `forgedelay all` leaving a cell out. An older tree prints no split, which is expected. `make benchmark` leaves `build/benchmark/pairs/` in place, and `forgedelay report` gives each pair's ratios after/before of ngspice CPU time and of wall time, read from the `all N corners:` lines.

## Checks

`make test` runs the tcltest suite (`tclsh tests/all.tcl`, whose last line is `N passed, N failed`), then the leakage and constraint checks below, and then `signoff run signoff/forgedelay.toml`. signoff reads each Liberty in OpenSTA and Yosys, runs the cells' logic, simulates delays and slews on and between grid points, checks that the latch works at each setup, hold and pulse width and is disturbed 30 % short of it at one grid point, compares capacitance and leakage roughly, and compares the tables with the kit's. It also plants the faults in `tests/faults/` in a copy of the project and requires each one to be caught. Because signoff simulates the project's own netlists, a wrong device in `netlists/plain` is invisible to its timing checks, so the pull-down fault is caught by `tests/netlist.test`, which compares the committed netlists with the kit's CDL. The fault that leaves the stop out of the time-step chooser's checks is caught by `tests/deck.test`. The three SDF faults (rise and fall triples swapped on the isobufsrc_8 A to X IOPATH, min and max swapped in every triple, and a TIMESCALE of 1ps with the values still in ns) are written by `make sdf` in the copy and must fail `forgedelay sta` on both sets. Applied by hand, the min and max swap also fails every timed-path run, the TIMESCALE fault fails the annotation check of every Icarus run, and the rise and fall swap fails only the cold MINIMUM run, by up to 1.3 % past the bound, so the timed paths are not its guard.

`make checks` first runs `forgedelay manifest` on every committed corner (see Corner dominance). It then runs the leakage and constraint checks on every committed corner, maps the test design, writes and proves the SDF of both corner sets (`make sta`), runs the timed paths (`make paths`: the Verilog models, their mapping onto both SDF files, the four Icarus runs, the four transistor-level runs and their comparison), and ends with `forgedelay dominance`, which reads the proofs. The checks read the SDF corners' libraries as built in `build/lib/`, and another corner's library from `build/lib/` where you built it, else from `liberty/`.

`forgedelay leakage` measures every `leakage_power` state of the written libraries a second time. Each state is entered from the state with every input inverted and held for 1 s by transient (gear integration), and the power of every supply and bias source is averaged over the second half of the hold. For every cell but the level shifter this is a second method beside the DC operating point of the characterisation, and for the level shifter a hold ten times longer. A state fails when its written value lies more than 20 % from this simulation, with the error taken against the simulation. A cell that cannot be checked, such as one missing from the library, also fails the command. You can read the states and the worst of each corner in `build/checks/leakage_CORNER.txt`.

`make checks` also runs `forgedelay constraints`, which checks the specification's 10 ps bound on setup, hold and pulse width at points that the characterisation never saw. For every constraint table of each written library it reads the grid and runs the same search at four slew pairs off the grid and off every midpoint (0.3 of the way along the last interval of both axes, 0.7 along the first of both, and the two mixed pairs), or at two slews for the pulse width, with the search load read back from the D to Q table.

Each table is also searched at one floor point, because a valley whose floor runs diagonally across the grid can lie far from the table between grid lines while every corner-cell point agrees. The floor of a row (one related slew) is the constrained slew of its least value, the first of equal least values. The point is placed between the two neighbouring rows whose floors lie farthest apart, and of equal distances between the pair at the larger related slews. It lies 0.4 of the way from the lower row to the upper one in the related slew, and 0.4 of the way from the lower row's floor to the upper row's floor in the constrained slew. When both floors lie on one column, the constrained slew is moved 0.3 of the way into the neighbouring interval whose far end, interpolated at the point's related slew, gives the lower value (the lower slew's side when they are equal, and the only interval at the first or last column). When the point lands on another grid line or on a midpoint, 0.35 is used for both shares instead of 0.4. A pulse width table's floor is the slew of its least value, and its point lies 0.4 of the way into the interval towards the lower neighbouring value (the only neighbour at an end, the lower slew's side of equal neighbours). A floor point that still lands on a grid line or a midpoint fails the table.

A point fails when the searched value lies more than 10 ps from the written table's interpolation, and a missing or garbled table fails the command. The points, the worst and the verdict are in `build/checks/constraints_CORNER.txt`, where the Point column marks each table's floor point. A report in which a table has no floor point, or more than one, is refused by `forgedelay report`.

The project's own tests cover the parsers, the netlist converter and its strip rule, the deck builder, the constraint searches and their refinement, the cache, the runner, interpolation, grid refinement, the Liberty writer and both checks. One of them runs a searched setup of the latch again as a plain transient 1 ps either side of it. `tests/junction.test` runs `signoff extract` with `parasitics = "c"` on every cell and compares the rule's drain and source area and perimeter, summed on each net, with Magic's. A cell's total area must lie within 25 % and its total perimeter within 35 % of the layout's, and every contacted net within a factor of 1.6. Inner nets of series stacks, which the layout draws as short strips with no contact, are printed with their ratios and left out of the bounds. Two of them run ngspice. One compares a deck written by hand with the table at one point, and the other halves the time step on sample points. `tests/design_spice.test` runs the test design at ss_n40C_1v60 under a short stimulus and compares each edge of data0 and data1 through their isolation cells with the sum of the SDF's max entries on the path, within 10 %. The inputiso1n_1 cell on data1 rises in about half the time that it falls, so a swapped edge fails there as surely as a factor of 2.

## Corner dominance

At 1.6 V these high-threshold cells are slower cold than hot at light loads but not at heavy ones, and at 1.95 V neither fast corner is the fastest on every arc. ss_100C_1v60 and ff_100C_1v95 are therefore characterised like the cold corners, each on its own kit header and grids, committed under `liberty/`, and fill the hot set's SDF. signoff judges them on every run as two more corners, with the kit median. CI does not characterise them again. `forgedelay manifest` makes their decks again without simulating them and fails when a deck, a model file or the committed Liberty no longer matches the corner's manifest. The fixed and first-round decks follow from the plan. The points of a later round depend on the results of the round before, so they are read from `later_rounds.txt`, which the characterisation wrote. Because those points are recorded, a change to the rule that chose them would leave every deck matching. The manifest therefore also holds the SHA-256 of the refinement and search code, each file named by its path in the project: `lib/constraint.tcl`, `lib/constraint_grid.tcl`, `lib/table.tcl` and every deck template `decks/search_*.sp`. A changed, missing or extra code file fails the check with its name, and so does a manifest without code lines. Either way, characterise and publish the corner again. The model files are every file that ngspice opens for the kit's `.lib` line (194 with the sky130A kit here), because ngspice reads every section of a library file and not only the one called. A path in a model file is joined to the file's own folder without following links, and one whose `..` would climb above the root fails the check.

`forgedelay dominance` reports which temperature is slower for each arc class. It compares every grid point of ss_100C_1v60 and ff_100C_1v95 that lies inside the cold corner's grid with that corner's bilinear interpolation. A delay or slew is checked to be no slower than at ss_n40C_1v60 and no faster than at ff_n40C_1v95 beyond 5 % or 2 ps, whichever is larger. Setup and the pulse width are checked to be no larger than at ss_n40C_1v60, and hold no larger than at ff_n40C_1v95, beyond 10 ps. An item that breaks a bound, or whose table is missing at either corner, is an exception. Many are: at 1.6 V falling outputs at large loads are slower at 100 °C, and at 1.95 V outputs driven by slow inputs are faster at 100 °C. That is why the SDF has a hot set. A corner that fills a field of a set whose SDF proof passed (`build/checks/sdf_SET.txt`) needs no pending row for its exceptions, and a row for it fails the check. A corner outside every proved set must list each exception on `signoff/pending` as `dominance:CORNER:ITEM`. The check also fails when a committed ss or ff corner fills no field of a proved set. `doc/results.md` gives the largest excess of each corner pair and class.

## SDF of the test design

The test design `design/iso_wall.v` is an isolation wall of twelve instances. Six data inputs from a switchable domain pass through inputiso0p_1, inputiso1n_1 and isobufsrc_8 cells into an always-on domain. The isolation enables `sleep` and `sleep_n` are buffered by two clkbufkapwr_2, three of the isolated signals are level shifted by lsbuf_lh_isowell_4, and one of them is latched by inputisolatch_1, which `sleep_n` opens. The isolation cells, the level shifters and the buffers are instantiated in the design, as a power-intent flow places them. Two of the cells share one function (A&!SLEEP), so no mapper could choose between them. The latch is written as Yosys's own positive latch cell, which `dfflibmap` maps with the written Liberty. Each wire is a star of resistors and capacitors from its driver, given in `design/iso_wall_wires.tcl` with the input slew (0.1 ns) and the output load (0.005 pF) that the SDF writer and OpenSTA both take.

`forgedelay sdf` writes one SDF for each corner set:

| Set | min field | typ field | max field | Liberty read |
|---|---|---|---|---|
| cold | ff_n40C_1v95 | tt_025C_1v80 | ss_n40C_1v60 | as built in `build/lib/` |
| hot | ff_100C_1v95 | tt_025C_1v80 | ss_100C_1v60 | as committed in `liberty/`, after `forgedelay manifest` passes on its three corners |

For each instance and corner the load of a rising output is the sum of its loads' `rise_capacitance`, and of a falling output their `fall_capacitance`, plus the wire's capacitance. Slews run from the inputs in topological order, and where two arcs drive one pin the min field keeps the lesser slew and the typ and max fields the greater, as OpenSTA keeps them on min and max paths. A setup is always looked up at the max slews and a hold at the min slews, because OpenSTA takes them on those paths. Each table is interpolated bilinearly inside its grid and linearly past its last interval, and a load past `max_capacitance` stops the writer. Each IOPATH is a rise and a fall triple, a clamp arc is a COND IOPATH with its `sdf_cond`, the latch has SETUP and HOLD entries for (posedge D) and (negedge D) against (negedge SLEEP_B), and the top cell has an INTERCONNECT of each wire's Elmore delay. The SDF carries no WIDTH entry, so the latch's pulse width stays the Liberty's `min_pulse_width`.

Each field comes from its own corner. A set whose Liberty file is missing, or whose corners differ in their timing groups, is refused with the missing file or table named. You can fill a field from another corner with `-min`, `-typ` or `-max CORNER`, which is named in the SDF's first lines and must stand on `signoff/pending` as `sdf:substitute:SET_FIELD`. The order min ≤ typ ≤ max is only reported. Wires are slower at ff than at ss, because the pins' capacitance is larger there, and a hold can grow more negative toward ss. A negative setup or hold limit is written as 0, printed by the run and listed in the record `build/sdf/iso_wall_SET.txt` and in `doc/results.md`, while the Liberty keeps the signed value.

To read a set's SDF in OpenSTA, read its ff Liberty with `-min` and its ss Liberty with `-max`, and set the analysis type to bc_wc:

```
read_liberty -min liberty/ff_100C_1v95/forgedelay_ff_100C_1v95.lib
read_liberty -max liberty/ss_100C_1v60/forgedelay_ss_100C_1v60.lib
read_verilog build/design/iso_wall_mapped.v
link_design iso_wall
read_spef build/design/iso_wall.spef
source sta/iso_wall_constraints.tcl
set_operating_conditions -analysis_type bc_wc
read_sdf build/sdf/iso_wall_hot.sdf
```

Under its default analysis OpenSTA 3.1.0 takes an SDF hold from the max field, so a hold would be checked with the ss value against ff arrivals. Time both sets, because neither bounds the other.

`forgedelay sta` runs the scripts in `sta/` and fails on any OpenSTA warning or error. Its proof session of each set reads the libraries as above with `set_delay_calculator lumped_cap` and checks that:

| Check | Bound |
|---|---|
| every delay arc and every setup and hold arc is annotated (`report_annotated_delay`, `report_annotated_check`) | none missing |
| each IOPATH value that OpenSTA annotated, min and max, against its own calculation from the Liberty in the same session | 1 % or 1 ps |
| each path arrival of `report_checks -digits 9`, min and max, against the sum of the SDF entries on the path | 0.005 ps |
| the latch's setup on max paths and hold on min paths against the ss and ff tables at the slews OpenSTA gives the check, or 0 for a negative limit | 1 % or 1 ps |
| the Icarus copy, read the same way | every delay arc annotated |

A field session for each corner of the set then reads that corner's Liberty alone under `single` and compares every IOPATH, SETUP and HOLD field with OpenSTA's calculation (0.005 ps), and every INTERCONNECT field with OpenSTA's wire delay (1 % or 0.005 ps). OpenSTA gives a wire driven by a cell its Elmore delay, and a wire driven by an input port ln 2 times it, so the second is divided by ln 2 before the comparison. The worst entry of each check is in `build/checks/sdf_SET.txt`.

`forgedelay sdf -for icarus` writes the copy that Icarus Verilog can annotate. Each COND IOPATH is written as a plain IOPATH, which is refused for an arc whose condition leaves more than one state of the other inputs, and TIMINGCHECK is left out. `doc/samples/` holds the SDF of each set from one run.

## Verilog models

`forgedelay verilog` writes one module for each cell into `build/verilog/`, with `` `timescale 1ns/1ps`` and the signal pins as its only ports. Each output's `function` from the cell list is built from `and`, `or`, `not` and `buf` primitives. The latch's state IQ is driven by a user-defined primitive that is open while SLEEP_B is 1 and holds while it is 0, because Icarus Verilog annotates a path only onto an output that a primitive drives.

Each `specify` item stands for exactly one SDF entry:

| SDF entry | `specify` item |
|---|---|
| (IOPATH A X ...) | `(A => X) = (rise, fall);` |
| (COND A (IOPATH SLEEP X ...)) | `if (A) (SLEEP => X) = (rise, fall);` |
| (IOPATH (posedge SLEEP_B) Q ...) | `(posedge SLEEP_B => (Q +: D)) = (rise, fall);` |
| (SETUP (posedge D) (negedge SLEEP_B) ...), and negedge D | `$setup(posedge D, negedge SLEEP_B, limit);` |
| (HOLD (posedge D) (negedge SLEEP_B) ...), and negedge D | `$hold(negedge SLEEP_B, posedge D, limit);` |
| (INTERCONNECT ...) | none |

The SDF carries no WIDTH entry, so no `$width` item is written. A default is the entry of the tt table at index floor(n/2) of each of its axes, counted from 0. A path takes `cell_rise` and `cell_fall`, and a check takes `rise_constraint` for posedge D and `fall_constraint` for negedge D. The comment above each item names the table and the point, so that a test can read the entry back. A negative setup or hold limit is written as 0, as in the SDF, and its comment and the command's output give the table's value.

`forgedelay mapping` parses each set's SDF and the `specify` items of the models, and matches them by the table above in both directions. An entry or an item without exactly one partner fails, and so do a CELLTYPE without a model and any statement inside `specify` that is not one of these items. The top cell, which holds only INTERCONNECT entries, needs no model. The counts and every failure of each set are written to `build/checks/mapping.txt`, which ends with `result: pass` or `result: fail`.

## Gate-level simulation

`forgedelay icarus` simulates the mapped test design on each set's Icarus copy. A testbench (`tb.v`) drives the inputs from `design/iso_wall_stimulus.tcl`, with the start levels at time 0 and event N at N periods, annotates the design with `$sdf_annotate` and its two arguments, and prints every output change. Each set is compiled with `iverilog -gspecify -ginterconnect`, once with `-Tmax` and once with `-Tmin`, and run with `vvp -n FILE -sdf-warn`, because Icarus selects an SDF field only at compile time and prints its annotation messages only under `-sdf-warn`. A run's folder `build/sim/icarus/SET_max/` or `SET_min/` holds the testbench, the compiled design, `iverilog.log`, `vvp.log` and `edges.txt`, one output edge a line with its time in ns.

A run fails when it does not compile, when vvp exits with a non-zero status, when an output goes to x or z, settles only after the first event or the run stops short of the stimulus's end, and when its annotation check fails. The check fails on every line of vvp's output that names an error or a warning, every `SDF WARNING` and `SDF ERROR` included, because each one is an entry that Icarus skipped or left at its `specify` default. It also fails when the SDF's TIMESCALE differs from the `timescale` unit of the models, or when the model files differ among themselves. Icarus reads every SDF value in the model's unit whatever the TIMESCALE says, so this comparison is the only guard against a TIMESCALE fault in the Icarus runs. The compiler's warnings ("Timing checks are not supported" for the latch's `$setup` and `$hold`) are expected and stay in `iverilog.log`. Only a clean run writes `edges.txt`. `build/checks/annotation.txt` gives each run's command lines, its edge count, every offending line and its verdict, and ends with `result: pass` or `result: fail`. The command exits with status 1 when any run fails.

Icarus rounds every SDF value to the models' precision of 1 ps, so an INTERCONNECT below 0.5 ps (most of the test design's wires) adds nothing to an Icarus edge.

## Transistor-level runs of the test design

`forgedelay spice` (`make spice`) simulates the mapped test design in ngspice under its stimulus `design/iso_wall_stimulus.tcl`, one transient deck for each corner. Its output edges are the reference that a gate-level simulation with the SDF is compared with. By default it runs the four corners that fill the min and max fields of both sets (ss_n40C_1v60, ff_n40C_1v95, ss_100C_1v60 and ff_100C_1v95), and `-corners LIST` chooses others. The decks run in parallel through the runner, one ngspice thread each, on `-workers N` processes. On two cores the four corners take about 80 s, about 40 s of CPU time each.

Each deck is written to `build/sim/spice/CORNER/iso_wall_CORNER.sp` and loads the corner's models as a characterisation deck does. It contains:

- every instance of `build/design/iso_wall_mapped.v` as the plain netlist of its cell, with each pin on its SPEF node (`u_iso0:A`),
- the supplies of the kit's `voltage_map` at the corner, with KAPWR and LOWLVPWR biased to VPWR's voltage as signoff biases them, and VGND and VNB on node 0,
- every capacitor and resistor of `build/design/iso_wall.spef` with its value as the SPEF gives it,
- the output load of the wires file on every output port,
- a PWL source on every input, made of the kit's driver waveform at the wires file's input slew. Each edge is placed so that it crosses the header's input threshold exactly at its event's time, and event N comes at N periods.

The run ends at the stimulus's end. The time step is 2.5 ps and is moved by the same rule as a characterisation deck's, so that ngspice never aborts on the input breakpoints. Halving it at ss_n40C_1v60 moved no edge by more than 0.05 ps.

The run is cut into windows, each from one event to the next. In every window the rising and the falling crossing of each output's threshold are measured from the window's start, and ngspice reports a measure that finds no crossing as out of interval, which is read as no edge. Every output must end each window within 10 % of a rail, and its edges in a window must lead from its level at the end of the window before to its level at the end of this one. An unfinished or missed edge therefore fails the corner instead of giving a wrong time. Any other failed measure, an unparsed result line, or an ngspice warning other than the kit's Eta0 line also fails the corner.

A corner that passes writes `build/sim/spice/CORNER/edges.txt`, one line an edge (`held0 rise 4.236458`, times in ns) in time order, under a title that names the corner and the deck. A corner that fails leaves no edges file, and the command exits with status 1.

## Timed paths

`forgedelay paths` compares each output edge of the four Icarus runs with the same edge of the ngspice run at the corner that fills the run's field:

| Run | Icarus | ngspice corner |
|---|---|---|
| cold MAXIMUM | `-Tmax` on `iso_wall_cold_icarus.sdf` | ss_n40C_1v60 |
| cold MINIMUM | `-Tmin` on `iso_wall_cold_icarus.sdf` | ff_n40C_1v95 |
| hot MAXIMUM | `-Tmax` on `iso_wall_hot_icarus.sdf` | ss_100C_1v60 |
| hot MINIMUM | `-Tmin` on `iso_wall_hot_icarus.sdf` | ff_100C_1v95 |

One input changes at each event of the stimulus, so every output edge belongs to the event before it, and its delay is taken from that event's time in both simulations. An edge must appear exactly once on each side, and its Icarus delay must lie within 10 % of the ngspice delay. The stimulus must also time every path of the design, rising and falling. The paths are found by walking the mapped netlist from each input through the cells' arcs to each output, which gives 15 paths and 30 output edges. An edge before the first event, an edge whose input reaches its output through no path, and an edges file that is missing or cannot be read all fail the check. `build/checks/timed_paths.txt` lists each run's paths with both delays and the error, then the errors of every run side by side, and ends with `result: pass` or `result: fail`. `doc/results.md` carries the same table.

The timed-path check is an accuracy gate, so it can never stand on `signoff/pending`, and a miss fails CI. `make paths` runs the mapping check, the Icarus runs, the transistor-level runs and the comparison, and `make checks` includes it.

CI runs `.ci/run`, which installs tcllib, checks that the tools above are on the PATH, runs `make test` and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `bin/forgedelay` | the command line |
| `bin/benchmark-pair` | the side-by-side benchmark of an earlier revision and this tree (`make benchmark-pair`) |
| `lib/` | Tcl packages, one a step |
| `decks/` | SPICE deck templates |
| `cells/cells.tcl` | the cell list |
| `design/` | the test design, its wire parasitics and its stimulus |
| `synth/` | the Yosys script that maps the test design |
| `sta/` | the OpenSTA scripts of the SDF proofs and the test design's constraints |
| `netlists/plain/` | netlists converted from the kit's CDL (generated, committed) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, `layout.toml` (the extraction that `forgedelay extract` and the junction test read) and `studies/` (configurations and the script of the netlist study, which CI does not run) |
| `tests/` | tcltest files, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere), `faults/` (planted faults) |
| `doc/` | the design review table, the results and SDF samples |
| `liberty/` | the committed Liberty files of the five corners, each with its manifest and record of later rounds |
