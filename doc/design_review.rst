Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. The first review of the built steps added DR-16 and DR-17, the review of DR-16 added DR-18 and DR-19, and the runs that characterised the five cells at three corners added DR-20 and DR-21. A second review of the plan, from reading alone, added three cases (R2-1 to R2-3). The grid refinement of the delay tables, which changed the plan's method, went through the same kind of review with short ngspice probes at tt, ss and ff (R3-1 to R3-5). The second review of the library drew ten planted faults at random, found one that no check caught (R4-1), and measured where a run's CPU goes. Its change (a cell's capacitance and leakage in one deck, half the settling time after the second input edge, and a benchmark that splits model loading from analysis) was reviewed once more (DR-22 to DR-25), its first run at ss_n40C_1v60 added DR-26, and the review of DR-26, which ran 25 arc decks on the kit's grids with the shortened and the whole allowance, added DR-27. The first runs of the isolation latch at the three SDF corners added DR-28 to DR-31 and DR-33, and a review of that change, which ran short searches at ss_n40C_1v60, added DR-32. The dominance corners and the committed-corner manifest added DR-34 to DR-36. The third review, on the libraries of the latch and the dominance corners, added DR-37 and DR-38, its reviewer of those two added DR-39 to DR-43 (two of them confirmed with short OpenSTA runs), and its fault draw added DR-44 and DR-45. Building the SDF of the two corner sets added DR-46 and DR-47, the Verilog models and the timed paths added DR-48 and DR-49, and a comparison of the committed tables with direct ngspice runs of the plain netlists added DR-50. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending`` that holds it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Dropping ``sa``, ``sb`` and ``sd`` from the CDL moved isobufsrc_8 A to X rise by 7.8 % and a SLEEP to X fall from 26.15 to 7.45 ps, because the combined models use them for the stress effect.
     - serious
     - The converter keeps ``m``, ``w``, ``l``, ``mult``, ``sa``, ``sb`` and ``sd`` and drops only ``topography``, ``area`` and ``perim``. An unknown parameter fails.
     - ``tests/netlist.test`` compares every device line of the six committed netlists with the kit's CDL, apart from the four estimated junction values.
   * - DR-2
     - ss_100C_1v60 is not the slow corner: at 1.6 V these hvt cells are slower cold, and ff_100C_1v95 beats ff_n40C_1v95 on some arcs.
     - serious
     - The SDF's slow corner is ss_n40C_1v60. The two 100 °C corners are characterised as dominance corners and checked against the SDF corners. DR-37 later refuted the single slow corner, and the hot set now carries them.
     - ``forgedelay dominance`` in ``make checks`` (``tests/dominance.test``), the Corner dominance section of ``doc/results.md``
   * - DR-3
     - A withheld slow corner filled from tt made the MAXIMUM edges 24 to 35 % early against a timed-path gate that cannot be pending.
     - serious
     - Each SDF field comes only from its named corner. A substitute needs an explicit option, is named in the header and stands on the pending list.
     - ``tests/sdf.test`` sdf-4 and sdf-5 (a missing corner and a library of the wrong corner are refused), the field checks of ``forgedelay sta`` (every field against its own corner). The timed paths are ``todo:sim:transistor_level``
   * - DR-4
     - Enforcing min ≤ typ ≤ max refused correct triples (VOLTAGE 1.95:1.80:1.60, hold values that grow more negative toward ss).
     - serious
     - Each field is checked against its own corner. Order is reported for IOPATH and INTERCONNECT, never enforced or used to sort.
     - ``tests/sdf.test`` sdf-15 (the INTERCONNECT fields, which are larger at ff, stay in their positions and are reported), the field checks of ``forgedelay sta``
   * - DR-5
     - Icarus 13 ignores the SDF TIMESCALE, so neither the timed paths nor the sums see the TIMESCALE fault.
     - serious
     - OpenSTA's annotated values are compared with its own calculation from the Liberty, and the annotation check compares the TIMESCALE with the models' unit.
     - The IOPATH check of ``forgedelay sta`` and the ``[[fault]]`` of ``tests/faults/sdf_timescale_1000.patch``, caught on both sets. The annotation check of ``forgedelay icarus`` compares the TIMESCALE with the models' unit on every run (``tests/icarus.test`` icarus-2.1 to icarus-2.12: 1ps on 1ns models, 1ns on 1ps models, 10ns against 1ns, models that differ, and a missing or garbled unit)
   * - DR-6
     - With D = 0 and SLEEP_B = 0 the latch's operating point is metastable (Q at 0.76 V), so the SLEEP_B to Q arc could not be measured.
     - serious
     - Every latch deck writes the stored state by transient first, the enable arc uses two rising SLEEP_B edges a point, and a point whose Q does not start within 10 % of its rail fails.
     - ``todo:cell:sky130_fd_sc_hd__lpflow_inputisolatch_1``
   * - DR-7
     - No mapper can choose between inputiso0p_1 and isobufsrc_8, so one of them never reaches the SDF.
     - serious
     - The isolation cells, level shifter and buffer are instantiated. Yosys maps the rest, and a test fails unless every library cell is in the mapped netlist.
     - ``tests/design.test`` design-1 (the mapped design holds every library cell, the latch by ``dfflibmap``) and design-2, design-3
   * - DR-8
     - The Icarus log always holds skipped entries (TIMINGCHECK, COND, extra ``$sdf_annotate`` arguments).
     - serious
     - The Icarus copy of the SDF has plain IOPATHs and no TIMINGCHECK, ``$sdf_annotate`` gets two arguments, and every SDF warning fails the check.
     - ``tests/sdf.test`` sdf-9 and sdf-10 (the Icarus copy, and an arc with more than one enabling state), ``tests/icarus.test`` icarus-1.1 to icarus-1.9 (a log with a skipped instance, a skipped pin, a COND warning, and a clean log), and the four Icarus runs of ``make checks``, which annotate with no message. Icarus 13 also fails to parse ``COND !A`` ("Invalid/malformed COND") and then stops reading the file, so the full SDF cannot be given to it. Its missing COND and TIMINGCHECK support stand as ``tool:`` rows
   * - DR-9
     - The kit's 3×3 constraint grids bend by up to 31 ps at tt between points, against a 10 ps bound.
     - serious
     - Constraint grids are refined from probe runs until every interval meets 10 ps, with the searches of a round in decks by related-slew line and each search seeded from the points searched before it (DR-38, DR-43).
     - ``tests/grid.test``, ``forgedelay constraints`` in ``make checks``, the constraint grids of every committed corner (``doc/results.md``, Grids)
   * - DR-10
     - With refined grids CI fits 60 minutes on 2 cores only for the three SDF corners.
     - serious
     - Every corner's Liberty is committed under ``liberty/`` with the SHA-256 of its decks. CI characterises the SDF corners afresh, and ``[[rebuilt]]`` compares them with the committed files.
     - The three ``[[rebuilt]]`` entries of ``signoff/forgedelay.toml`` (ss_n40C_1v60, tt_025C_1v80 and ff_n40C_1v95, built in CI against ``liberty/``), ``liberty/CORNER/manifest.sha256`` (written by ``forgedelay liberty``), and ``forgedelay manifest`` in ``make checks``, which makes every committed corner's decks again without simulating them (DR-35)
   * - DR-11
     - One lumped load per output disagreed with OpenSTA, which sums rise capacitance for a rising output and fall capacitance for a falling one, by 8.4 and 6.5 ps.
     - moderate
     - The Liberty writer gives ``rise_capacitance`` and ``fall_capacitance`` from separate charge measurements. The SDF writer sums them by edge.
     - ``tests/liberty.test`` for the writer, ``tests/sdf.test`` sdf-1 and sdf-1b for the sums, and the IOPATH check of ``forgedelay sta`` (OpenSTA's own loads)
   * - DR-12
     - One SETUP and one HOLD per latch cannot carry both D edges (0.0008 against 0.3035 ns).
     - moderate
     - Setup and hold are written for posedge and negedge D, with matching ``$setup`` and ``$hold``.
     - The latch's four constraint tables at every committed corner, the four SETUP and HOLD entries of each SDF and their checks in ``forgedelay sta``, and the ``$setup`` and ``$hold`` items of both D edges in ``tests/verilog.test`` (verilog-1), which ``forgedelay mapping`` maps one to one onto those entries
   * - DR-13
     - The leakage sum left out the well sources (VPB carried 4.52 pA against VPWR's 0.195 pA), and the default gmin added about 3.6 pA.
     - moderate
     - The leakage deck sums the power of every pg_pin source at gmin 1e-15 S, and signoff is configured with the same gmin.
     - ``tests/deck.test`` (the power expression names every pg_pin source), signoff's leakage items of the five cells, and ``forgedelay leakage`` (every state of every written corner against a second simulation, bound 20 %)
   * - DR-14
     - A sum check at 0.001 ps has no margin: ``report_checks`` prints two digits, and OpenSTA's single-precision sums differ by up to 0.00082 ps on a 6 ns path.
     - moderate
     - ``report_checks -digits 9`` and a tolerance of 0.005 ps.
     - The sum check of ``forgedelay sta`` (62 paths a set, worst 0.0016 ps cold and 0.0020 ps hot in the CI run of c1c37c0 on 2026-12-21), ``tests/sdf_check.test``
   * - DR-15
     - The budget figures were low, and a 5 ps time step was assumed to hold 2 ps on fast edges.
     - moderate
     - The time step is set from the point's slew and checked by halving it. Halving a 5 ps step moved the 20 to 80 % slew of 4 ps output edges by 0.75 ps, so the largest step is 2.5 ps. ``max_capacitance`` is derived from the project's own transition tables.
     - ``tests/simulation.test`` (halving, and a deck written by hand at one point), ``tests/characterise.test`` (``max_capacitance`` against a second simulation)
   * - DR-16
     - The plain netlists had no junction capacitance. The kit's CDL is an LVS netlist with no ``ad``, ``as``, ``pd`` or ``ps``, so ngspice gave every drain and source none. The two built cells came 21.6 % from the kit's tables at tt_025C_1v80 and 27.4 % at ss_n40C_1v60, above the 25 % bound, every entry faster than the kit's. Found at the first review.
     - serious
     - ``forgedelay netlist`` gives each device ``ad``, ``as``, ``pd`` and ``ps`` by the strip rule, from its own ``w``, ``m``, ``sa``, ``sb`` and ``sd`` and nothing of the layout. A device without ``sa``, ``sb`` or ``sd`` fails with its cell and device name. signoff simulates the project's netlists (``netlist`` in ``[library]``) in place of the kit's CDL. The kit median fell to 14.9 % at tt, 22.6 % at ss_n40C_1v60 and 17.4 % at ff_n40C_1v95, every corner's signed median still negative (−14.1, −22.6 and −11.2 %).
     - ``tests/netlist.test`` (the four values of isobufsrc_8 XMMN1, m = 8, and of inputiso0p_1 XMI8 against a hand calculation to 0.1 %, unequal ``sa`` and ``sb`` on one, two and three fingers, and a device without ``sa``, ``sb`` or ``sd``). The netlist study in ``doc/results.md`` gives the kit median of the plain, strip-rule and extracted netlists at the three SDF corners with its runs
   * - DR-17
     - The runner freed a worker only when every deck started before it had ended. The shell line handed the pipe to ngspice with ``exec``, ngspice wrote to its log, so the pipe closed at once and the handler blocked in ``close`` until that deck ended. With a stand-in ngspice that sleeps, two workers and jobs of 2.5, 0.5 and 0.5 s, the third job started only when the 2.5 s job ended, and the 0.5 s job printed 3.0 s. Found at the first review.
     - moderate
     - The shell stays until ngspice exits and holds the pipe open, so each handler runs when its own deck ends. Each result carries its worker folder and its start and end times. On the two built cells at tt with two workers from an empty cache, run side by side on separate cores, ``forgedelay all`` took 251.4 s before the repair and 245.9 s after, because in these rounds the decks happen to end in the order they start.
     - ``tests/runner.test`` (a stand-in ngspice first on PATH, long and short jobs in both orders on two workers: the short job's worker takes the next job while the long one runs, and each printed time is the deck's own)
   * - DR-18
     - Once signoff simulates the project's netlists, a wrong strip rule passes every check. The arcs and logic checks run the characterised netlist, the netlist test leaves out the four estimated values, and a hand calculation checks the code only against the rule's own text. The kit median alone is independent, and it rewards too much capacitance. Found by the review of DR-16.
     - serious
     - A test compares, for every cell, the rule's drain and source area and perimeter with Magic's extraction of the kit's layout, summed on each net. Nets are matched by the devices around them, with parallel fingers merged, because Magic names unlabelled nets by position. The cell's totals must lie within 25 % (area) and 35 % (perimeter), and every contacted net within a factor of 1.6. Inner nets of series stacks are listed with their ratios and left out. The report gives the signed kit median, so that a rule that adds too much capacitance shows as entries slower than the kit's. The rule cannot know which strips two devices share, so it runs high where they do. The latch misses the bounds (total area 1.37, perimeter 1.40, net s0 1.74 and 1.88) and stands on the pending list. The rule is not changed to move it.
     - ``tests/junction.test`` (``signoff extract`` with ``parasitics = "c"`` on all six cells, ``signoff/layout.toml``), ``tests/extracted.test`` (each bound just inside and just past, both ways, a stack's inner net, nets that cannot be told apart, a garbled, missing or unwritten extraction), ``check:junctions:sky130_fd_sc_hd__lpflow_inputisolatch_1``, the junction section of ``doc/results.md``
   * - DR-19
     - The pull-down fault no longer applied once the netlists carried junction geometry, and signoff counts a fault that does not apply as not caught. Rebased, it is invisible to every timing check. The arcs check compares the faulty netlist with itself, and the kit median improves, because a longer pull-down is slower, like the kit's tables. Found by the review of DR-16.
     - serious
     - The patch is rebased on the new netlists, and its ``[[fault]]`` runs the netlist test (``command``, ``says``) in place of ``fails = "arcs"``. The fault is caught by the comparison of the committed netlists with the kit's CDL and by the comparison of the committed netlists with a fresh conversion. signoff's arcs and reference checks no longer catch it.
     - ``tests/faults/isobufsrc_8_pulldown_length.patch``, caught in every signoff run by ``netlist-2.6`` and ``netlist-4.1``
   * - DR-20
     - ngspice 45 aborted a transient with "Timestep too small" when two breakpoints of the input lay an odd number of half steps apart. clkbufkapwr_2 A to X at ss_n40C_1v60 (slew 1.48856775 ns, load 0.149756 pF) held its input flat for 10.46875 ns, 4187.5 steps of 2.5 ps, and its cell was left out. Moving either breakpoint by 10 fs ran clean, and so did every whole number of steps. Found while characterising the five cells.
     - moderate
     - Each point's step is moved by 1 % at a time, at most ten times, down from the largest step and up from the smallest, until every interval between the input's breakpoints and the stop is clear of a half step by 5 % of a step. No point is retried and no result is taken from another point.
     - ``tests/deck.test`` (the aborted point's breakpoints, intervals 0.44, 0.46, 0.54 and 0.56 steps past a whole step, the smallest step moving up, and no clear step within ten tries failing)
   * - DR-21
     - The level shifter's leakage, held by transient, and the leakage check's held deck took the average power over long steps. The trapezoidal rule rang by ±3.87 µW there, so isobufsrc_8 A&!SLEEP at tt averaged 13.6 pW at a 10 µs step and 72.6 pW at 1 µs, against 6.94 pW in DC. At ss_n40C_1v60 a 1 ms hold left isobufsrc_8 !A&!SLEEP at 0.291 pW against 0.0701 pW in DC, because an inner node settles slowly at −40 °C. Found by the leakage check's first run.
     - serious
     - Held states integrate by gear and are held 100 ms in the characterisation and 1 s in the check. isobufsrc_8 !A&!SLEEP at ss then gave 0.0700 pW (100 ms) and 0.0703 pW (1 s), and inputiso0p_1's four states at tt agree with DC within 0.02 %.
     - ``tests/leakage.test`` (every state of inputiso0p_1 held 1 s against DC, and the check's bounds), ``tests/deck.test`` (the held deck's integration method, hold and window), the leakage check on every written corner in CI
   * - R2-1
     - Plain netlists are expected to miss the 25 % kit median at both ss corners, which would leave the SDF with no max field. A run of the two built cells at ss_n40C_1v60, on their refined grids, gave 27.4 % over 1,328 entries (inputiso0p_1 24.0 %, isobufsrc_8 29.5 %), every entry faster than the kit's, while every delay and slew item agreed with signoff's own ngspice runs.
     - serious
     - Closed by DR-16 for the five combinational cells. With the strip rule's junction geometry they come 21.7 % from the kit's tables at ss_n40C_1v60 over 2,056 entries, under the bound, so the corner is written. Every cell is faster than the kit's tables there, and two cells alone are over 25 % (isobufsrc_8 26.2 %, lsbuf_lh_isowell_4 32.9 %). Only the corner's median is bounded. The method was not changed to move it.
     - signoff's reference check on every CI run (an accuracy gate, never pending). The per-cell medians and the netlist study are in ``doc/results.md`` with their runs
   * - R2-2
     - A negative hold limit written to SDF HOLD and to ``$hold`` is illegal in both formats, and no planned check would see it.
     - serious
     - Negative SETUP and HOLD limits are written as 0 in SDF and ``specify`` and reported. The value stays signed in Liberty, the checks compare with max(0, Liberty value), and the SDF parser refuses a negative limit.
     - ``tests/sdf.test`` sdf-8 (a negative hold written as 0 and listed in the record), ``tests/sdf_read.test`` (a negative SETUP or HOLD is refused), the latch and field checks of ``forgedelay sta`` (max(0, Liberty value)), and ``tests/verilog.test`` verilog-4 and verilog-5 (a negative ``$setup`` or ``$hold`` written as 0, with its table entry in the item's comment)
   * - R2-3
     - A wrong setup or leakage value in a committed 100 °C library would ship, because CI neither simulates those corners nor hashes the Liberty files.
     - serious
     - Every CI run simulates the unseen-point setup, hold and leakage checks against every committed corner, and the manifest holds the SHA-256 of the model files and of each written Liberty.
     - ``make checks`` (``forgedelay manifest``, ``leakage`` and ``constraints`` with ``-corners committed``), ``tests/manifest.test`` manifest-11 and manifest-12 (one byte changed in the Liberty or in a model file fails the command)
   * - R3-1
     - Refinement and the 2.5 ps step multiply the cost of the delay tables. For the two built cells at three corners, 1,238 CPU-s against 226 CPU-s on the kit's grid, and about 0.145 s a point at tt against 0.091 s at 5 ps. Scaled to six cells, three corners and the latch's searches, CI reaches 56 to 69 minutes on 2 cores.
     - serious
     - Partly fixed: each round now runs one deck an arc holding only the points not yet simulated (R3-2), so no point runs twice and each round loads the models once an arc, and the runner starts the decks with the most time steps first. The committed refined grids could seed CI's characterisation so that it needs one round.
     - ``make benchmark`` and the benchmark that CI prints for its own run. From an empty cache on 2 cores the five combinational cells took 20.4 minutes for the three SDF corners (36.7 CPU-min of ngspice, 0.47 CPU-s a table point, 0.65 at ss_n40C_1v60), so the 20-minute goal for six cells is missed before the latch is built. It stands as ``goal:benchmark:three_corners``
   * - R3-2
     - Each round re-ran the whole grid deck, whose new text missed the cache: 268 of 365 points of the later grid decks at tt had already been simulated, and each arc loaded the models three times a round.
     - moderate
     - Results are kept by point. A round deck holds only the points of the round's grid and probes that are not yet kept.
     - ``tests/refine.test`` (a round deck holds only the points the store lacks)
   * - R3-3
     - An arc that still missed after the last round dropped its whole cell, other arcs that had passed included, and listed the first failing arc with a share that was not its error.
     - moderate
     - Only the arc is left out, listed as CELL/RELATED-PIN with its worst probe in ps and percent. A cell is left out only when every arc is.
     - ``tests/characterise.test`` (one round allowed and a probe share of 0.45: three arcs left out alone, inputiso0p_1 kept with one arc, isobufsrc_8 left out whole)
   * - R3-4
     - The reported worst probe covered only the last round's probes against the last table: inputiso0p_1 A to X was given as 0.22 of the bound, while its first-round probe reads 0.50 against the final table.
     - minor
     - Every probe point of every round that is not on the final grid is compared with the final table, and the report calls it a figure at the probes.
     - ``tests/refine.test`` (the final figure skips grid points and takes the worst probe), ``doc/results.md``
   * - R3-5
     - One tt point of isobufsrc_8 SLEEP to X (slew 0.01 ns, load 0.137 pF) aborted its transient with "Timestep too small" at its stop time, 14.8463 ns, between two steps. Its values were right, and the parser let the aborted analysis through.
     - moderate
     - Each transient stops on a whole number of steps (14.847 ns there ran clean), and the parser refuses any log in which an analysis aborted.
     - ``tests/deck.test`` (the stop is a whole number of steps, and a stop a half step after the last breakpoint moves the step), ``tests/measure.test`` (an aborted analysis fails the log), ``tests/simulation.test`` simulation-4, which runs the point on SLEEP to X twice. With R3-5's step of 1 ps and stop of 14.8463 ns put back into today's deck, ngspice aborts at the stop and the parser refuses the log. The deck as the builder writes it (0.97 ps, 11.41884 ns) runs clean. On this machine A to X aborted too with that step and stop put back
   * - R4-1
     - A planted fault that leaves the stop out of the times that ``fd::deck::safe_step`` checks passed the build, the test suite and signoff. With it, 8 of the 18 round-1 decks of each corner kept the preferred step and table entries moved by up to 0.49 %. ``safe_step {0.0 0.050625 0.10125} 0.2 0.0025`` returns 0.00245 and gave 0.0025 with the fault, because only the stop lies a half step (39.5 steps) from the last breakpoint. No test placed the stop there.
     - moderate
     - Tests place only the stop within 5 % of a step of a half step after the last breakpoint, and just either side of that margin. The fault is planted in every signoff run.
     - ``tests/deck.test`` deck-20j and deck-20k, and the ``[[fault]]`` ``tests/faults/safe_step_stop_unchecked.patch``, which signoff plants and which both tests catch
   * - DR-22
     - A deck shared by a cell's capacitance and leakage cannot trace a failure to its point. ngspice writes errors at once and buffers its other output, so in a run of inputiso0p_1 at ss with a broken fourth leakage point the error lines landed above the second capacitance point's results. A parser going by position would have blamed SLEEP's capacitance.
     - moderate
     - The shared deck fails whole, and the cell is left out with the deck's log named. Either failure would leave the cell out anyway, so nothing is lost.
     - ``tests/simulation.test`` simulation-5 (one broken leakage point of inputiso0p_1 at tt: the deck keeps no result, and the cell is left out with the log's path)
   * - DR-23
     - ngspice 45 on this machine is built with OpenMP, and its ``rusage`` times are elapsed time, not CPU. After ``shell sleep 2`` it reported 2.002 s, and two decks sharing one core reported a 7.55 s load against 3.86 CPU-s for the whole deck from the shell's ``times``. A deck of no points exits with status 1.
     - moderate
     - The benchmark runs one load-only deck for each corner, the models and one trivial ``op`` so that ngspice exits 0, and reads its CPU from the shell's ``times`` like every deck's. Loading is that figure times the decks run, and analysis is the rest.
     - ``tests/benchmark.test`` (the split of a recorded run against a hand calculation, a load-only deck that fails, a missing CPU time, and one real load-only run). The split is only as steady as the machine: in four runs of this tree on 2026-12-20 (the two side-by-side runs, ``make benchmark`` and a CI check) the load-only deck took 5.5 to 7.6 CPU-s, and loading came to 15.8 to 23.6 % of the ngspice CPU, because the load-only decks run after the characterisation under whatever else the machine does then
   * - DR-24
     - ``make benchmark`` pinned its run to cores 0 and 1, so the trees before and after a change ran on the same two cores when started side by side. A deck sharing a core took 16 to 29 % more CPU, which turns a true ratio of 0.80 into a measured 0.84.
     - moderate
     - The benchmark target takes its cores as a variable (``CORES``). ``make benchmark-pair`` runs the two trees on disjoint cores, then again with the cores swapped, and both ratios are reported. The goal row of ``signoff/pending`` is updated only from a run on cores of its own.
     - The side-by-side runs in the benchmark section of ``doc/results.md``. With 9cf7ad2 as the tree before and f85f265 as the tree after, on cores 0 and 1 against 2 and 3 and then swapped, the ratio after/before was 0.879 and 0.864 for the ngspice CPU and 0.890 and 0.863 for the wall time. Other runs used the other four cores during both pairs (a CI check and the netlist study, then ``make benchmark``)
   * - DR-25
     - R3-5's aborted point (isobufsrc_8 at tt, slew 0.01 ns, load 0.1368 pF, stop at 14.8463 ns) aborts on SLEEP to X. A to X at the same stop was reported to run clean, so a test on A to X might show nothing.
     - minor
     - The simulation test of the stop uses SLEEP to X, and the R3-5 row names that arc. On this machine, with R3-5's step and stop put back into today's deck, A to X aborted as well.
     - ``tests/simulation.test`` simulation-4
   * - DR-26
     - Halving the whole settling time after the second input edge left two cells out at ss_n40C_1v60. inputiso1n_1 A to X at slew 0.01 ns and 0.5 fF falls in 0.30 ns, but only 0.27 ns was left after the second edge, so ``cell_fall`` found no crossing and the end level was 1.28 V of 1.6 V. lsbuf_lh_isowell_4 A to X (0.29 ns) failed the same way. At the smallest loads the fixed 0.5 ns of the allowance is close to the delay itself, and the review's figure of 41 % had been taken at a 5 ns slew. Found while characterising the change.
     - serious
     - The second edge keeps the fixed 0.5 ns whole. Its ramp and load parts are cut to three quarters, not half (DR-27).
     - ``tests/deck.test`` deck-15 (the stop by hand), and the Grids section of ``doc/results.md`` (the worst end level of every arc at every corner)
   * - DR-27
     - With the fixed part whole and the ramp and load parts halved, every point of the three SDF corners passed, but with little margin. On inputiso0p_1 SLEEP to X at ss_n40C_1v60 (0.01 ns, 282 fF) the output reached 90 % of its swing after 0.90 of the time left after the second edge, 0.92 at −55 °C, and 1.14 on the C-only extraction of the netlist study, which then left the cell out at that corner (end level 1.37 V of 1.6 V at 98 fF). The level shifter with LOWLVPWR at 1.2 V at ss_n40C_1v60 failed 3 points that the whole allowance passed, and 5 points with either, because its fall of 0.71 to 0.81 ns at small loads is longer than the fixed 0.5 ns. The capacitance points had no rail check, so a stop before the output settled cut the falling charge short with nothing failing (−1.35 % on inputiso1n_1 A at ss_n40C_1v28, a corner that the project does not build). Wherever a delay or slew was measured with both allowances, it was the same to every printed digit. Found by the review of DR-26, which ran 25 arc decks on the kit's grids with the shortened and the whole allowance.
     - moderate
     - The ramp and load parts are cut to three quarters. On the same point the measured 90 % times then use 0.62 of what is left on the plain netlist and 0.78 on the C-only extraction, and the worst end level of the three SDF corners is 0.058 of the rail band. Each capacitance point now reads the output's start, middle and end levels and fails outside the 10 % band, like an arc point, with its first edge taken from its pin's arc. The level shifter's 1.2 V library needs an allowance of its own and stands on ``signoff/pending`` with these figures.
     - ``tests/characterise.test`` characterise-48 to characterise-51 (capacitance rails for either first edge, an end level just past the band, an output moving the other way, a missing or garbled level), ``tests/deck.test`` deck-15, deck-47 and deck-48, the Grids and netlist study sections of ``doc/results.md``, ``todo:corner:lsbuf_lv1v20``
   * - DR-28
     - A closed latch has no D to Q delay, so the plan's pass rule (Q holds the captured value, delay pushed out by no more than 10 %) gives hold nothing to push out. A hold search on the delay alone would pass every point.
     - moderate
     - Hold passes when Q never leaves the stored level by more than 10 % of the supply after the latch closes, the rail share of every other check. Setup and the pulse width keep the delay rule, and their output must also end within 10 % of the new level. At tt with both slews 0.01 ns, hold of D rising is −0.8 ps and setup 14.2 ps. The review of the latch ran hold of D rising at ss_n40C_1v60 (both slews 0.01 ns, searched 2.50 ps) at values about it: the state was kept down to −5 ps and lost by −10 ps, so the rule lies 7.5 to 12.5 ps on the safe side there, and no case was found where it passed while the state was lost.
     - ``tests/constraint_check.test`` constraint_check-20 (a plain transient at the searched setup ±1 ps), signoff's arcs check at every corner, ``forgedelay constraints``
   * - DR-29
     - The kit's min_pulse_width of SLEEP_B is the full ramp (0.833 ns at 0.5 ns slew, 8.33 ns at 5 ns), so it never tests a pulse narrower than its ramp. A search over full-swing pulses alone would write the same, and a pulse 30 % shorter, whose peak still passes half the supply, opens the latch and writes it anyway.
     - moderate
     - A pulse narrower than its ramp is cut to a triangle (the two straight ramps meet at their crossing), which the straight driver ramp of every corner allows, and a waveform that is not straight fails the search. At tt the pulse width at 0.5 ns slew is 0.16 ns. A width below 1 ps is tested as 1 ps, so that the triangle keeps rising PWL times.
     - ``tests/constraint.test`` (the triangle and the check of a straight ramp), signoff's arcs check of the pulse width at every corner
   * - DR-30
     - ngspice substitutes a vector into a command with six digits, so a PWL time of 12.3457 ns built by ``$&`` is 0.1 ps off and a stop so built can fall between two steps, which aborts the transient (R3-5). Searched times must resolve 0.5 ps.
     - serious
     - The search builds each PWL in a vector (``let fd_data_wave = vector(N)``) and alters the source with the vector, which keeps full precision. Its stop is a whole number of 2.5 or 5 ps steps, which six digits print exactly below 100 ns, and one step is added so that the last measurement lies inside it. The searched edge times cannot go through the step chooser of the arc decks, so a transient could still abort on a breakpoint an odd number of half steps from another. The review placed a data edge 44.5 steps from the start and the deck ran clean. An abort fails the whole deck through the log parser, never a point alone.
     - ``tests/constraint.test`` (the vectors, the steps and the stops of a setup and a pulse deck)
   * - DR-31
     - The constraint searches at the arcs' time step (1 ps at 0.01 ns slew) and with every probe searched to 0.4 ps took 1055 CPU-s for the latch at tt and more than 2500 CPU-s at ss_n40C_1v60, where the tables reached 10×8 slews after four rounds. Three corners would not fit CI's 60 minutes on 2 cores beside the five other cells.
     - serious
     - A search takes 2.5 ps steps, or 5 ps when both slews are 0.1 ns or more (at tt the 27 values of three tables moved by 0.2 ps at most from 1 ps to 2.5 ps, and at ss 5 ps moved setup by 0.52 ps at 0.01 ns slews and by 0.06 ps at most with a slew of 1.25 ns or more). The reference transient is shared by the points of a deck with the same edge and slew, a search does not run again a value already known to fail, and a first-round point starts from a bilinear or straight estimate from the points searched before it (at ss_n40C_1v60 the nine grid searches of the setup of D rising took 106 transients in place of 137). A table whose missed probes have not fallen for two rounds is left out at once: the setup of D falling at ss_n40C_1v60 missed 8, 12, 15 and 14 probes in four rounds and is now stopped after the third. A probe only tests the two ends of a bracket about its neighbours' mean, which decides a split exactly as a search would, in two transients. With a bracket of half the bound (±5 ps) the tables at ss_n40C_1v60 still needed five rounds and reached 10×9 slews (2218 CPU-s), and two were left out. With the whole bound (±10 ps), as the grid rule reads, they took 1088 CPU-s in four rounds, and the searches at unseen points held 10 ps at tt and ff_n40C_1v95 (4.66 and 7.43 ps at worst). Four rounds are allowed, as for the delay tables.
     - The benchmark of every CI run, ``signoff/pending`` goal row
   * - DR-32
     - Found by the review of the latch. ``refine`` kept only the halves of the intervals that missed, so a slew added on one axis was never probed along the other axis's intervals that had passed. In the tt setup_falling fall_constraint table the pairs (0.255, 0.255) and (1.0, 0.255) ns and the whole new line at 0.1325 ns were never probed, and the table was written as done.
     - moderate
     - Each round also probes halfway along every interval of the other axis on each line that the last round added. The delay tables have the same gap, which stands on ``signoff/pending`` as ``todo:method:arc_new_lines``, and signoff's arcs check still compares one point between grid lines of every delay table.
     - ``tests/constraint.test`` constraint-41, ``tests/refine.test`` refine-22 (the listed miss of the delay tables)
   * - DR-33
     - At ff_n40C_1v95 and 1.5 ns slew, a SLEEP_B pulse whose triangle just reaches 50 % of the supply already writes the latch, because the enable's own threshold lies below 50 %. The pulse width search widened its bracket downward through negative widths until it ran out of transients, and a width below zero made the PWL times non-increasing ("voltage source vsleep_b has non-increasing PWL time points").
     - moderate
     - The pulse width search has a floor of 1 ps. A width below it is tested as 1 ps, and when the floor passes the search stops and writes 1 ps, so the table says that any pulse that crosses 50 % is wide enough at that slew.
     - ``tests/constraint.test`` (the floor lines of a pulse deck), the ff_n40C_1v95 pulse width table in ``liberty/``
   * - DR-34
     - The first run of the latch's enable deck at ss_100C_1v60 (slew 0.01 ns, 19 input breakpoints) found no time step within ten tries of 1 % that kept every breakpoint clear of a half step, and the corner failed before any deck ran.
     - moderate
     - The step chooser tries twenty steps, down to 0.81 of the preferred one. The eleventh, 0.9 ps, is clear there. Decks that found a step within ten tries keep it, so no committed deck changed.
     - ``tests/deck.test`` deck-20l (the breakpoints of that deck) and deck-20h (no clear step within the tries fails)
   * - DR-35
     - A deck manifest can only be checked by making the decks again, but the points of a refinement round after the first depend on the results of the round before (which intervals missed, and the searches' seeds), and CI does not simulate the dominance corners.
     - serious
     - ``forgedelay liberty`` writes ``later_rounds.txt`` beside each library, holding the points of every deck after the first round, and ``publish`` commits it. ``forgedelay manifest`` makes the fixed and first-round decks from the plan and the later decks from that record with the same deck builders, and compares every hash. A change to a template, a netlist, the cell list, the kit header or grids, or the deck code shows as a deck that differs. A change to the refinement rule itself does not, because the record holds its decisions, so the manifest also holds the SHA-256 of the refinement and search code (DR-44).
     - ``tests/manifest.test`` manifest-8 (a moved point changes its deck) and manifest-13 (a changed template fails the command), ``forgedelay manifest`` in ``make checks``
   * - DR-36
     - The manifest must hold the model files that the decks load. ngspice reads a library file whole and opens the files named in every section, not only in the section called: for ``.lib sky130.lib.spice ss`` it opened 194 files, where the ss section and its includes name 119.
     - moderate
     - The manifest lists every file that ngspice opens for the deck's ``.lib`` line, by reading the include and library call lines of every section, with paths relative to the kit. The list was compared once with the files that ngspice 45 opened under ``strace`` for that line, and the two were the same 194 files.
     - ``tests/models.test`` (sections, nested includes, a file named twice, missing files and sections, a loop), ``tests/manifest.test`` manifest-12 (one byte changed in a model file fails the command)
   * - DR-37
     - ss_n40C_1v60 is not the slowest corner everywhere. ss_100C_1v60 is slower for falling outputs at the largest loads (clkbufkapwr_2 A to X cell_fall by 134 ps at 0.188 pF) and in the setup of D rising at a 5 ns SLEEP_B slew (by 1.10 ns), and ff_100C_1v95 is faster than ff_n40C_1v95 at slow input slews and has a larger hold. An SDF whose max field is ss_n40C_1v60 lets a MAXIMUM run and OpenSTA miss these.
     - serious
     - The SDF is written for two corner sets, cold (ff_n40C_1v95 : tt_025C_1v80 : ss_n40C_1v60) and hot (ff_100C_1v95 : tt_025C_1v80 : ss_100C_1v60), each proved whole. ``forgedelay dominance`` stays as the report of which temperature is slower for each arc class.
     - ``forgedelay sdf`` and ``forgedelay sta`` in ``make checks``, which prove both sets on every CI run (the hot set from ``liberty/`` after its manifest check), ``forgedelay dominance`` (every committed ss and ff corner must fill a field of a proved set, ``tests/dominance.test``). The ``dominance:`` rows left ``signoff/pending`` when the hot set passed
   * - DR-38
     - The setup of D falling, its hold, and the pulse width at the slow corners were left out. The setup has a valley whose floor runs diagonally across the grid (542, 190, 50 and 171 ps at D slews of 0.01, 0.6, 0.94 and 1.67 ns with a 5 ns SLEEP_B slew), which halving intervals followed only slowly.
     - serious
     - The rule stays the kit's ``violation_delay_degrade_pct``. A missed probe now searches on to its value, which is kept, and a new line goes where the searched values bend: at the crossing of the pulse width's rising and falling searches, or at the bend of two straight pieces that give the probe's value (a valley's floor), and halfway elsewhere. On the searched surface of this table, 345 points at ss_n40C_1v60, the valley's floor is smooth at the scale of 0.1 ns, so the bend test rarely holds there and halving places most lines. It converged when the stall rule no longer stopped it (DR-42): 11×15 slews after 6 rounds, 2621 transients, 349 CPU-s. Every latch table is now written at all five corners.
     - ``tests/grid.test`` grid-15 to grid-18 (bends, their bound, the margin, the crossing), grid-22 (a diagonal V-shaped valley that halving alone leaves with 4 missed probes after the last round, and the bends finish), the characterisation of the five committed corners (``doc/results.md``, Grids)
   * - DR-39
     - OpenSTA 3.1 under its default ``on_chip_variation`` reads an SDF timing check crosswise (setup from the min field, hold from the max field), so a set's hold would be checked with the ss value against ff arrivals, 183 ps optimistic at one point.
     - serious
     - Every OpenSTA proof of a set runs with ``-analysis_type bc_wc``, the set's ff Liberty read ``-min`` and its ss Liberty ``-max``, and a test reads a triple whose fields all differ. OpenSTA 3.1.0 on this machine read only the hold crosswise under its default analysis: the setup took the max field there too (0.333 of 0.111:0.222:0.333), so only the hold half of the finding was reproduced. The fix covers both.
     - ``tests/sta.test`` sta-1 (bc_wc: setup from the max field, hold from the min field) and sta-1.2 (default analysis: hold from the max field), the proofs of ``forgedelay sta``
   * - DR-40
     - A constraint table left out at one corner of a set gives OpenSTA Warning 1111 for each missing timing group, and the SDF writer has no value for that field.
     - serious
     - The latch's tables are completed at every corner of both sets before the SDF step (all five corners now hold every table). The SDF writer refuses a set whose corners differ in their tables and names the missing table.
     - ``tests/sdf.test`` sdf-3 (an ss Liberty without the hold's fall_constraint is refused, naming it), ``tests/libtiming.test`` (the comparison in both orders), the proofs of ``forgedelay sta``, which fail on any OpenSTA warning
   * - DR-41
     - Probes lie at interval midpoints with one slew on a grid line, so a valley's floor moving between two lines can pass every edge probe while the cell's centre lies 38 ps off.
     - serious
     - Each round also probes the centre of every cell beside a line placed at a bend, and a missed centre splits the interval along that line. ``forgedelay constraints`` adds to each table's four corner-cell points a point on its searched floor between two grid lines.
     - ``tests/grid.test`` grid-2 and grid-23 (a table whose edge probes pass and whose centre misses is not done), ``tests/constraint_check.test`` constraint_check-26 to constraint_check-36 (the floor point, a case just past 10 ps, a report without a floor point), ``forgedelay constraints`` in ``make checks``
   * - DR-42
     - The stall rule counted missed probes, which rise roughly with the square of the lines while a table converges: the setup of D falling at ss_n40C_1v60 missed 9 of 12, 12 of 40 and 15 of 64, a falling share, and was stopped after round 3.
     - serious
     - A table stalls when neither its share of missed probes nor its worst probe's distance from the table has fallen for two rounds. A missed probe's distance is known because it searches on.
     - ``tests/grid.test`` grid-19 (a rising count with a falling share goes on, a flat share and distance stall, each in both orders)
   * - DR-43
     - A table's round was one deck, so its last rounds ran on one core, and CI had no room for more rounds: 47.7 of 60 minutes on 2 cores with the valley table stopped at round 3.
     - serious
     - A round is split into decks by related-slew line, neighbouring lines sharing a deck until it holds about 400 estimated transients, and each table has a ceiling of 8000 transients past which it is left out with its worst probe. One deck for each line was measured and not taken: run side by side with the grouped decks on two cores each (the latch at ss_n40C_1v60 on 2026-12-20, at commit 373e5bc, one pair with the cores not swapped), it made the same grids with 5547 transients against 4804, because a probe with a neighbour in another deck is searched in full, and took 1672 CPU-s for the five tables against 801 (2.09 times) and 1037 s against 640 of wall time. The regula falsi estimate is kept a guard inside the bracket, which cut 46 searches of the valley table from 408 transients to 267. The CI run of 373e5bc on 2 cores then characterised the three SDF corners in 30.0 minutes (56.4 CPU-minutes of ngspice) with every table refined to the bound, and the whole CI took 39.5 minutes, where the CI run of 4cada2d had taken 36.8 and 47.7 minutes with the valley table stopped.
     - ``tests/grid.test`` grid-6 and grid-7 (the split, a probe between decks), grid-20 (a table at its ceiling goes on, one transient past it is left out), the CI run named in the ``goal:benchmark:three_corners`` row of ``signoff/pending``
   * - DR-44
     - ``forgedelay manifest`` made later rounds from the points recorded in ``later_rounds.txt``, so a committed corner passed unchanged under a new refinement rule (DR-35).
     - moderate
     - Each corner's manifest holds the SHA-256 of the refinement and search code (``lib/constraint.tcl``, ``lib/constraint_grid.tcl``, ``lib/table.tcl`` and the ``decks/search_*.sp`` templates), so a change to it fails the manifest until the corner is characterised and published again.
     - ``tests/manifest.test`` manifest-15 to manifest-21 (one byte changed in the refinement code, a removed or extra template, a manifest without the code lines)
   * - DR-45
     - A search whose boundary lay outside its bracket never ended in practice: the bracket tripled on each failing transient and each transient simulated past the value tried. With the data level before a hold edge swapped, constraint_check-20's first point reached 13.4 µs at its twelfth transient and ran for 26 minutes, and no test failed.
     - serious
     - Every value tried lies within 1 ns plus the point's slews of its seed. The bracket's end is cut at that range, which bounds the widenings (5 from ±5 ps, 3 from ±50 ps, at slews of 0.01 ns), and a point whose end reaches the range on the same side fails, naming the range, the seed, the widenings and the last value with its margin. The control loop is the template ``decks/search_point.sp``.
     - ``tests/constraint.test`` constraint-47 to constraint-52, ``tests/simulation.test`` simulation-6 (a setup point seeded 5 ns from its boundary fails after 5 widenings in ngspice)
   * - DR-46
     - A set's min field looked up the latch's setup at the least slews, as its delays take them, while OpenSTA takes a setup on max paths only, at the greatest slews, whichever library fills the field. In a session of ff_n40C_1v95 alone, ``report_dcalc -min`` printed no setup arc at all.
     - moderate
     - In every field a setup is looked up at the slews of max paths and a hold at those of min paths. The field check compares a SETUP field with OpenSTA's max side and a HOLD field with its min side.
     - ``tests/sdf.test`` sdf-17, the field checks of ``forgedelay sta``
   * - DR-47
     - OpenSTA's wire delays differ by driver. On the same star of resistors it gave a wire driven by a cell its Elmore delay (0.001579646 against the writer's 0.001580742 ns at tt), and a wire driven by an input port 0.693 times it (data2 to u_iso2/A, 0.000133 against 0.000191 ns), the delay of a step into one pole. A field check against OpenSTA failed every port wire by 30 %.
     - minor
     - INTERCONNECT stays the Elmore delay at every wire. The field check divides OpenSTA's delay of a port-driven wire by ln 2 and compares every wire within 1 % or 0.005 ps.
     - The field checks of ``forgedelay sta`` (94 entries a field, every INTERCONNECT among them)
   * - DR-48
     - The timed paths barely see the rise and fall swap on isobufsrc_8 A to X. The patch swaps the triples of u_iso2 and u_iso5, whose rise and fall differ by 3 ps at max and by 14 and 21 ps at min, and u_iso5's edge reaches an output only through a level shifter. With the fault applied to a copy at commit 272b746, only the cold MINIMUM run failed, on data2 to held2 by 10.27, 11.12 and 11.30 % against the 10 % bound, and the other three runs passed. The min and max swap failed every run by up to 59 %, and the TIMESCALE fault failed the annotation check of all four runs.
     - minor
     - The ``[[fault]]`` of the swap stays on the IOPATH check of ``forgedelay sta``, which catches it by 14.1 ps against 1.1 ps at min. The timed paths are not counted as its guard.
     - The ``[[fault]]`` entries of the three SDF faults, run by signoff on every CI run
   * - DR-49
     - A negative hold written as 0 in ``$hold`` lies outside its own tt table. The middle entry of the tt ``hold_falling`` fall_constraint of D is −0.31237 ns and the table spans −0.4827 to −0.0169 ns, so the default 0 is above every entry, as it is at ss_100C_1v60 and ff_100C_1v95. signoff's liberty check, which asks that each ``specify`` limit lie within its tables' range, passed all 116 items with it.
     - minor
     - The 0 stays, because ``$hold`` cannot carry a negative limit (R2-2). The comment on the item gives the signed table entry.
     - ``tests/verilog.test`` verilog-4 and verilog-5, signoff's liberty check on every CI run
   * - DR-50
     - Four conditions of the tables were unstated, and direct runs under others missed bounds: ngspice's default mode, the latch's end-level time, LOWLVPWR at VPWR, and the closed time before SLEEP_B opens.
     - moderate
     - The README states each.
     - None, a document change
