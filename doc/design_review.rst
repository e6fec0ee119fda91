Design review
=============

The reviews of the plan found the cases below. Each row names the test or run that covers it in this project, or the row of ``signoff/pending`` under which it waits with its part.

First review
------------

Three reviewers each hunted one kind of failure across the plan, with ngspice runs of kit cells on M4 and numpy models.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Superposing single-aggressor responses misses both bounds
     - high
     - 200 um M4 with an opposite aggressor: superposed push-out 71 ps short of the reference. 300 um three-line net with two same-direction aggressors: 4.3% of VDD low
     - every figure comes from one run with all switching aggressors; superposition only chooses the alignment
     - the glitch and delay benches, which run every scenario in one run of each form. The two-aggressor case is m4_l230_ava and m2_l70_ava (proof) and m4_l220_ava (development), both aggressors switching in one run of each form; in ``reports/release1_tt.md`` the reduced form of both proof nets meets the reference within 0.0014% of VDD. Superposition chooses the glitch alignment of nets with windows, and the figure is one run at that alignment: the pair bench runs m4_l85_pair in CI, and ``make proof`` also runs m7_l65_pair and m4_l400, each within 0.0010% of VDD of the reference's worst. The delay alignment is searched with whole runs of the reduced form, with no superposition
   * - 2
     - A quiet aggressor reduced segment by segment behaves as grounded
     - high
     - three-line M4 net: 3.35% of VDD low at 100 um, and the grounded fault then moves the prediction by under 0.4% of VDD
     - the whole quiet line is reduced through its holding resistance, coupling caps kept; a line coupled to a switching aggressor is never reduced
     - ``idle_aggressor/model/reduce.py``. The nets with a quiet neighbour and a switching victim are m4_l110_avq, which the delay bench runs in CI, and m4_l190_avq, m3_l65_avq and m5_l260_qvq (two quiet lines), which ``make proof`` runs, with their reduced-form errors in ``reports/release1_tt.md`` (worst delay 0.3947 of the bound, on m5_l260_qvq). m4_l205_sdf and m6_l55_sdf (proof) and m4_l185_sdf (development) reduce a quiet line beside a DFFHQNx3 victim and a clock-gate aggressor. The A-Q-V nets m4_l170_aqv and m4_l120_aqv keep their quiet line whole (``tests/test_reduce.py``). The hand values of y1 and y2 are in ``tests/test_reduce.py``, and the faults ``quiet_grounded_delay`` and ``quiet_grounded_moment`` plant the grounded line
   * - 3
     - A negative pi element that keeps the branch whole hides the sign fault
     - high
     - 20 um branch: any single sign flip gives a negative element, the branch is kept whole, and every check compares exact with exact
     - a negative element is an error; moments checked against hand values; stub admittance against an AC run near 1/(2 pi R C_far)
     - ``idle_aggressor/model/moments.py``, where a negative element raises ``MomentError``. ``tests/test_moments.py`` checks the moments against hand values on a single RC and a two-segment ladder, and against the conductance matrix on a branched tree. The fault ``branch_sign`` flips the sign of the cross term in the recursion, and that test fails by assertion. On our 30 um development branch the fault also turns y3 negative, and building the stub then raises. ``tests/test_branches.py`` runs the AC comparison of stub and whole branch on every branch of both sets, and shows that a doubled R or swapped C_near and C_far misses its 2% bound. ``reports/release1_tt.md`` gives the AC error of every proof branch
   * - 4
     - The Release 3 proof has no power at 2% of VDD
     - high
     - short M4 nets: dropping the correlation moves sigma by 0.13 to 0.56% of VDD, so a sigma of 0 would pass
     - grid cells of fixed size, Lseg in um, the proof net chosen beforehand from the linear form, a Monte Carlo sampler of its own
     - planned: the correlation matrix against hand values (0.368 at d = Lseg, 0.905 under the fault), the Monte Carlo comparison and the correlation-drop shift, under ``release3:spatial_correlation``, ``release3:monte_carlo`` and ``release3:fault_correlation_length``
   * - 5
     - Run cost, fixed windows and CI arithmetic
     - high
     - decks started with uic took 68 to 230 s; a 300 um glitch was still above half its peak 550 ps after the edge
     - operating-point start, 2 ps step checked against 0.5 ps, stop time from the net's RC, a run-cost table, CI on a fixed sample
     - ``reports/release1_tt.md`` (time step and run-cost sections, the CI sample with its time) and ``doc/ci_budget.rst``. Every run fails when a line has not settled at the stop time or a glitch is still above half its peak
   * - 6
     - Deviations taken as Gaussian sigma give non-physical geometry
     - medium
     - T with a 35% sigma falls to zero or below in 10 to 47% of samples
     - deviations taken as 3 sigma; a dimension at or below zero is an error
     - planned: a sampler test with a garbled sigma that must fail, under ``release3:geometry``
   * - 7
     - Edge lines get the shielded ground capacitance on their open side
     - medium
     - two-line M4 net: 0.131 fF/um a line against setRC.tcl's 0.189, glitch 4.3% of VDD high, and the proof cannot see it
     - the open side takes the ground of the rule table's last row, as OpenRCX reads it (finding 14 replaced the first fix, half the isolated line's ground)
     - the M4 hand calculation in ``tests/test_wires.py``, the OpenRCX comparison in ``tests/test_openrcx.py`` and the fault ``edge_line_shielded``; the report prints every line's total beside setRC.tcl's
   * - 8
     - Branch pin capacitance counted twice
     - minor
     - 20 um branch: 1.325 fF becomes 1.88 fF
     - C_far excludes the pin capacitance in SPEF and in the reduced deck
     - ``tests/test_branches.py`` requires the reduced branch with its pin to hold y1, the full branch's capacitance plus the pin, and shows that a pin counted twice moves the total by the pin. ``tests/test_spef.py`` requires the victim's SPEF total of the reduced form to equal the full form's. The report gives both totals for every branch

Found at the first review, later
--------------------------------

An extraction of straight wires with the platform's own extractor showed that the first reading of the rule file, finding 7's fix included, was not the extractor's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The rule file was read differently from OpenRCX
     - high
     - 100 um M4 wires with ground plates on M3 and M5: OpenRCX gives 0.1576 (alone), 0.1172 (edge) and 0.0768 (inner) fF/um of ground and 18.04 ohm/um, against our 0.0827, 0.0605, 0.0384 and 20.31
     - resistance from ``RESOVER``, ground once per side with the last row for an open side, one rule table per net context
     - ``tests/test_openrcx.py`` on every layer M2 to M7 with plates on the adjacent layers and with none, and on M4 in three more contexts, within 0.1%; with the first reading's values in place of ours, all 72 lines of its adjacent and open contexts miss. ``reports/release1_tt.md`` gives the figures, and each net set holds a net with nothing below or above. Where the LEF spacing of M6 and M7 falls between rows, ``reports/release1_tt.md`` also gives the first row's values, under which m6_l225's reference glitch rises by up to 3.1% of VDD

Second review
-------------

The second review read the plan and the specification and simulated nothing. Every case held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 20 22

   * - #
     - Case
     - What we ran or changed
     - Status
     - Covered by
   * - 1
     - Stage delay did not say which 50% crossing counts, so a late opposing aggressor can show no push-out
     - On the 250 um development net with the aggressor clocked 150 ps late, the rising victim crosses 50%, is pulled back and crosses again well over 100 ps later. The stage delay now ends at the last crossing for opposite aggressors and at the first for same-direction ones, in prediction and reference alike
     - fixed
     - ``tests/test_review_cases.py`` (the run), ``tests/test_measure.py`` (the rule) and the fault ``first_crossing``
   * - 2
     - Glitch and delay are never measured at the D pins of side branches
     - Every figure is measured at the victim's receiver pin and at each branch receiver pin on the victim, in the prediction and in the reference, each as a row of its own
     - fixed
     - the branch bench, which runs m4_l135_vbr in CI, and the branch nets of the proof set on M3, M4 and M5 in ``reports/release1_tt.md``. ``reports/capture_tt.md`` gives the capture margin and verdict at the same pins, branch pins included
   * - 3
     - Prediction and reference can both miss the worst delay alignment
     - The reduced form samples each window and refines around its worst. The reference runs its own search with the reduced form's choice among its runs. Its first version ran a grid across each window at 2.5 ps and failed wherever the delay moved by a quarter of the delay bound or more between neighbouring grid shifts; findings 15 and 16 below replaced that rule by a fixed-count search with bisection. In the ``make proof`` of commit 0ab781c, run under the first version, the largest such move is 0.214 of the bound (m4_l75_mix), and every aligned delay scenario meets the reference's worst within 0.0025 of the bound
     - fixed
     - the development nets m4_l115_dw and m4_l75_mix in the report of ``make run``, the proof nets m4_l165_dw, m3_l290_dw and m4_l400 in ``reports/release1_tt.md``, where every aligned delay scenario meets the reference's worst within 0.0025 of the bound, and ``tests/test_alignment_runs.py`` with the runs replaced by known delay curves
   * - 4
     - Push-out has no bound, so both stage delays can pass while the push-out is far off
     - A push-out error figure and our own row ``pushout_error`` on the delay bench. Full and reference forms agree far inside it now, because both keep every driver at transistor level. The row matters once the reduced form is the prediction
     - fixed
     - the row ``pushout_error`` and the fault ``segment_length_pushout``
   * - 5
     - The worst delay alignment, read as the largest delay, hides the speed-up from same-direction aggressors
     - Same-direction scenarios are measured in the early sense and reported as a speed-up. The alignment takes the smallest delay in the early sense and the largest in the late sense, and a scenario with aggressors in both directions reports both, each at its own alignment
     - fixed
     - m4_l75_mix, whose opposed aggressor makes every delay scenario mixed, in the report of ``make run``, where the two senses of one scenario take opposite ends of the window. ``tests/test_alignment_runs.py`` and ``tests/test_align.py`` check the sense rule

Found at the second review, later
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - A delay scenario with two windowed aggressors could not be timed unless each window was about 10 ps or less
     - medium
     - three lines on M4, 235 um, windows of -30 to 10 and -10 to 30 ps: the reference's 2.5 ps grid needed 289 transistor runs against its limit of 25, and the run stopped with "narrow a window"
     - the reference searches with a run count fixed beforehand (120 a scenario, 60 for the reduced form): the window box's corners and middle, the reduced form's choice, a grid along each window through its worst so far, and a small grid around the final worst. A plan or a search past its count is an error that names the count
     - the development net m4_l155_ww (windows of -30 to 10 and -10 to 30 ps, the second opposed, both crossings), run by ``make studies`` (by ``make run`` until commit 0c45721) with its runs and CPU time in the report's alignment table. In the ``make run`` of 31035df on eight workers each of its four aligned delay scenarios took 71 reference runs, of the 91 its plan allows before bisection, and 17 or 18 runs of the reduced form, with 1042 to 3554 s of reference CPU a scenario. Every worst lay on a corner of the window box, no cliff was met, and the reduced form met the reference's worst within 0.0011 of the delay bound. ``tests/test_alignment_runs.py`` runs the search on the same net with a known delay surface, and refuses windows of 120 ps naming the count; ``tests/test_cli.py`` does so through a bench
   * - 16
     - The reference's step check failed wherever an opposing aggressor's worst alignment lay in a window
     - high
     - 100 um M4, rising victim, falling DFFHQNx1 aggressor: the wire delay falls from 102.0 to 71.1 ps in one 2.5 ps step, against a quarter-bound of 2.0 ps. With two opposing aggressors the last crossing jumps by 170 ps
     - where neighbouring shifts move the delay by a quarter of the bound or more, the interval is halved down to 0.25 ps, in the reference on every grid it samples and in the reduced form beside its worst. A jump that survives is a cliff: the worst is taken on its high side and the report names it with its interval
     - ``tests/test_alignment_runs.py``: a delay curve with a cliff, on one window and on two, where both searches land on the high side within 0.25 ps and name the cliff; ``tests/test_align.py`` on the bisection's limits; the fault ``no_bisection``. No net of the development set has met a cliff yet (``make run`` of 31035df), so the cliff is shown on known curves only

Release 2 reviews
-----------------

The review of the Release 2 plan found that swapped rise and fall resistances are caught by the drivers' switching resistances, not their holding ones, and only at large loads. At 0.72 fF the swap moves DFFHQNx1's delay by about 0.5 ps, under the 2 ps floor of the bound. The replay bench therefore drives every driver at its max_capacitance, and the fault ``rise_fall_swap`` is caught by the row ``replay_delay_error``. In the pinned CI run of commit 4f08844 the swap took the bench's worst delay ratio to 3.24, and the two edges of each driver at its max_capacitance gave at least 2.33 (DFFHQNx1), 1.88 (DFFHQNx3) and 2.83 (ICGx2).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - The capture search errors out wherever a full-swing glitch is not captured
     - medium
     - DHLx1 closing in 20 ps: a 0.7 V glitch 20 ps wide at half height, centred 30 or 60 ps after the closing edge, moves Q by under 3 mV
     - a point where a full-swing glitch leaves the stored value is recorded as immune, and every width needs at least one offset that captures, or the search fails naming the receiver, sense and width
     - ``tests/test_capture.py``, where an offset that never captures is recorded immune beside a capturing offset of its width, and a width that no offset captures fails naming DHLx1, its sense and its width. In the ``make proof`` of commit c9b9f34, 198 of the 660 points of the three receivers are immune, among them every offset of -2, -1 and +1 widths, and every width captures at some offset (``reports/capture_tt.md``)
   * - 18
     - The plan's switching resistances of DFFHQNx3 and ICGx2 were twice too high, and the swap was invisible on DFFHQNx3 at 20 fF
     - medium
     - estimated from the kit's transition slopes over each cell's own last load interval, which ends at 92.16 fF for DFFHQNx3 and ICGx2: DFFHQNx3 1.30 and 0.98 kOhm, ICGx2 1.99 and 1.54 kOhm. The swap moves DFFHQNx3 by 4.2 ps at 20 fF against a bound of 5.2 ps
     - the replay bench drives every driver at its own max_capacitance, where the swap moved DFFHQNx3's delay by about 19 ps against 10 ps
     - the bench's sample in ``idle_aggressor/simulation/replay.py``: DFFHQNx1 at 46.08 fF, DFFHQNx3 and ICGx2 at 92.16 fF, each at a 28.28 ps clock slew. Our own fits give the switching resistances over the seven clock slews as 3.71 to 3.76 kOhm rising and 2.69 to 2.73 kOhm falling for DFFHQNx1, 1.29 and 0.94 kOhm for DFFHQNx3, and 1.87 to 1.90 and 1.38 to 1.39 kOhm for ICGx2, each 0.86 to 0.97 of the slope of our own transition over ln 9 (``reports/drivers_tt.md``, from the ``make proof`` of commit c74d312). ``tests/test_driver_runs.py`` runs each driver's model alone at its max_capacitance and a 20 ps clock slew with the other edge's Rd, and each exceeds the delay bound, so the fault is caught whichever drivers are listed. The fault ``rise_fall_swap``
   * - 20
     - The capture verdict can be wrong inside the glitch bound, and wide glitches fall off the table
     - medium
     - threshold 340 mV, predicted peak 330 mV (margin +10 mV, 'not captured'), reference peak 351 mV (captured) with the prediction inside its 21 mV bound. Proof widths reach 1.5 ns against a table to 1.1 ns
     - the verdict is undecided within the glitch bound plus one bisection step past the measured allowance of finding 37, and direct transistor runs of the reference net settle each undecided pin. The widths run from 40 to 2500 ps, and a width outside them is an error
     - ``tests/test_immunity.py``, where a width just outside each end of the table fails and a margin just past each edge of the band changes its verdict, and ``tests/test_capture_margins.py``, where every undecided pin is chosen for a direct run and agrees with either outcome. In the ``make proof`` of commit c9b9f34 the proof set's predicted widths run from 48.4 to 1318.2 ps, inside the table. The one undecided pin, the rising glitch of our own net m4_l150_open_x3 at a margin of +7.78 mV, was captured in its direct run, so the margin alone would have called it not captured (``reports/capture_tt.md``)
   * - 21
     - A waveform least-squares Thevenin fit misses the transition bound at large loads
     - high
     - DFFHQNx1 at a 20 ps clock slew, Rd shared over the kit's seven loads: delay within 2.3 ps everywhere, but the 10% to 90% transition 6 to 9% long from 11.5 fF up, 1.73 of the bound on QN rise at 46.08 fF
     - Rd is kept from the waveform fit, and each load's t0 and dt are then solved so that the model's delay and transition equal the transistor's. The report gives each load's waveform residual after matching
     - ``tests/test_driver_runs.py``, where the matched t0 and dt of every driver at a 20 ps clock slew give back each grid point's delay and transition within 0.1 ps. In the ``make proof`` of commit c74d312 all 252 replay points at unseen slews and loads meet both bounds, loads from 11.5 fF up included, the worst at 0.3126 of the delay bound (ICGx2 rise, 226.27 ps, 2.036 fF) and 0.2186 of the transition bound (DFFHQNx3 rise, 28.28 ps, 4.073 fF), with waveform residuals after matching of up to 47.4 mV (``reports/drivers_tt.md``). The replay bench's eight points gave 0.109 and 0.219 in the pinned CI run of commit 4f08844
   * - 37
     - Triangle thresholds miss a net's own glitch shape and source
     - high
     - SDFHx2 rise on m4_l159p4_open_x3_sdf, margin +21.76 mV, stored
     - the band holds a measured allowance, and direct runs sweep eleven edges
     - ``reports/capture_tt.md``
   * - 38
     - Capture runs held D from the operating point only
     - high
     - SDFHx2 fall on m4_l97_open_x3_sdf, +25.23 mV, kept there but stored once D rose recently
     - direct runs and allowance searches also launch D shortly before the glitch
     - ``tests/test_history.py``, ``reports/capture_tt.md``

Fourth review
-------------

Hidden nets and a draw of planted changes were run with the project's own commands on what had landed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - A solver tolerance chosen for speed on one short net stopped every run of a long latch net at its end time
     - high
     - three lines on M6, 600 um, a DFFHQNx3 victim between a quiet DFFHQNx1 line and a DFFHQNx1 aggressor, each into DHLx1, and a 30 um victim branch at 552 um into a fourth DHLx1, at a clock slew of 100 ps: with Newton's absolute current tolerance at 10 pA every run of every form ended with 'Timestep too small' at exactly its end time (7682 ps), naming a latch clock source's branch current. With the default tolerance the same deck ran to its end
     - the tolerance was not the cause. The last 1852 steps of 2 ps ended 3.1e-22 s short of the end time, further than ngspice 45 accepts as the end, and no Newton iteration converges on a step that short. The default tolerance had hidden it by cutting the steps, at 10 to 14 times the CPU, and a run at the default stopped the same way at a latch clock's corner. Every corner of every source and the end of the run now have a guard point half a step before them, and the tolerance stays at 10 pA. Every solver setting is compared with the default on the longest and the slowest net of every net set
     - the net as m6_l600_vbr in the development set, which ``make run`` runs in every form within every bound (in the ``make run`` of 58cebfd its worst reduced errors were 0.3105% of VDD of peak glitch, 0.2020 of the delay bound and 0.2075 of the push-out bound). ``make tolerance`` compares both tolerances on the longest and the slowest net of every net set in every form (``reports/tolerance_tt.md``, from the ``make tolerance`` of 6e24d78: every figure within 0.0029 mV and 0.0382 ps, and no failed run, against 0.0028 mV and 0.0391 ps in that of 58cebfd). ``tests/test_spice.py`` runs the reduced glitch_high_fall of m6_l600_vbr to its end, which the fault ``guard_left_out`` stops with 'Timestep too small', ``tests/test_tolerance.py`` compares it at both tolerances, and ``tests/test_spice.py`` checks the guard before every corner of the decks at every slew of the kit's index

Review after the driver models and CharLib
------------------------------------------

A clean CI with test durations, a CharLib probe outside the project and a draw of planted changes were run on commit af5ae81.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 34
     - CharLib cannot give a table here, because PySpice 1.5 returns no ``.measure`` result
     - high
     - an RC deck with one ``.meas`` through PySpice 1.5's shared library: ngspice prints the result on its standard output only, and ``print tr`` gives 'vector tr is not available'. CharLib's package description asks for a modified PySpice from its source repository, which we do not install
     - ``cli charlib`` runs our ``.measure`` check in CharLib's own environment before CharLib, the report gives its outcome and the pending row keeps it as the reason. The check fails, saying that the row must come off, once a PySpice from the registry returns the value. The report's table of readings adds that CharLib's ``_measure_c2q`` reads a name ``t`` it never defines, as read and not run
     - ``peers/measure_check.py``, run by ``cli charlib`` in the ``make proof`` of 6e24d78: ngspice printed 10.524 ps against a hand calculation of 10.524 ps, and PySpice returned nothing (``IndexError: tr``), as ``reports/charlib_tt.md`` gives. ``tests/test_charlib.py`` holds the hand calculation to a stepped RC, fails a check that is garbled, missing, crashed or 1.1% off the hand value, and stops the command when PySpice returns the value
   * - 35
     - One test held CI on one core for about seven minutes, which left no room for the next three benches
     - medium
     - ``pytest --durations`` on two cores: the Newton tolerance test of the longest net took 398 s of 901 s. A clean CI of af5ae81 took 35.0 min beside a loaded host, and the quiet runs 40.7 to 46.4 min
     - pytest runs over every core with pytest-xdist, each worker with its own build folder and loky pool and whole files at a time, the tolerance test's file first. The cells of both net sets are characterised once a session. The net decks keep ngspice's own limit of each gmin step, and the driver decks both its limits, because the raised limit of 1000 let gmin stepping take most of a run's CPU, as ``doc/method.rst`` gives under "Run timeline"
     - the clean-clone CI run of 5ef6c52 in ``doc/ci_budget.rst``, 19.8 minutes on a quiet host with SIGNOFF PASS, and the ``make proof`` of 6e24d78, in which no run failed and the worst figures of the proof set moved by at most 0.0001 of a bound against the ``make proof`` of ad45362
   * - 36
     - A driver model could be read across a gap in its fitted slews
     - medium
     - rows fitted at 20, 40, 160 and 320 ps, and a point at 100 ps read from the 40 and 160 ps rows without a word. The bench fits the right pair, so no figure was wrong, but the Liberty and the linear predictor will read the written models
     - each model carries its cell's grid slews, also in the table file, and refuses a slew between fitted rows that are not neighbours on the grid, naming the cell and the slews
     - ``tests/test_thevenin.py``, on a model fitted at 10, 30 and 70 ps of a grid of 10, 20, 30 and 70 ps, at 15 and 25 ps, and on a fitted row and between neighbours

The same review found four smaller faults. Each of the first three now fails a test without its repair, which we saw by applying the old line, or the change that lived, to a copy.

- ``peer.Point.difference_pct`` divided by our value, so a negative one of ours (a hold time) reversed its sign against ``difference_ps``. It now divides by the size of ours, and ``tests/test_peer.py`` gives both signs of both.
- ``kit.logical_lines`` kept a ``+`` line that comes before any other line as a line of its own. Reading such a file now fails, naming the file and the line (``tests/test_kit.py``).
- In a draw of 12 single-operator changes of the package (seed 221226), the one that lived quoted ``strings[1]`` in place of ``strings[0]`` in the message of ``peer.index_values``, because no test gave the reader an index that does not increase. ``tests/test_peer.py`` now gives it such an index in each axis and checks the message. The draw itself was not run again.
- The pending list lacked rows for several items of the releases, among them Release 3's test that dropping the correlation moves sigma by more than the mean-and-sigma bound. Reading the releases' items against the list added rows for the holding-resistance iteration, the driver grid past max_capacitance, the linear deck, the ``predict`` command, the direct capture run, the combinational cells, the receivers' arcs, the constraints, power and leakage, the Yosys mapping, SDF and the Dask path of Release 2, and for the variation shapes, the sensitivity check, the agreement of mean and sigma, the choice of proof net and the correlation drop of Release 3.
