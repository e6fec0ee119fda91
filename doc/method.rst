Method
======

This note describes how a net is modelled, simulated and measured. Each figure it quotes names the run that made it. ``make proof`` writes ``reports/release1_tt.md`` over the proof set, and ``make run`` writes the development report under the build folder.

Net model
---------

Each line of a net is a chain of identical RC-pi segments, as in the distributed model of Liu, Ma, Shao, Yang and Wang, "Interconnect crosstalk noise evaluation in deep-submicron technologies", Microelectronics Reliability 49 (2009), section 2. A segment has its series resistance, half its ground capacitance at each end, and half of its coupling capacitance at each end, joined to the same node of the neighbouring line. End nodes therefore carry half a share, inner nodes a whole one.

.. list-table::
   :header-rows: 1

   * - Form
     - Segments a line
     - Used for
   * - reduced
     - 25, and each reducible quiet line in sections
     - the prediction, SPEF
   * - full
     - 25
     - the full net, reported beside the prediction
   * - reference
     - 100
     - the reference run, the settling window

A net has two or three lines in any order across the channel. The victim is named by the net, and every other line is an aggressor, which switches in the scenarios, or a quiet line, which holds the victim's starting level throughout. Every form keeps the real receivers and the real drivers of the victim and of every aggressor at transistor level. Node 0 of a line is the driver's output pin and the last node the receiver's D pin. A line may also carry side branches, each an RC line from one of its inner nodes to a receiver of its own. Where a net has no reducible quiet line and no branch, its reduced form equals its full form, and a run asked for both simulates it once.

Layer values
------------

Every per-um value is read from ``rcx_patterns.rules`` as the platform's extractor, OpenRCX, reads it, so that our nets carry what ``extract_parasitics`` would give the same wires. Width, spacing and pitch come from the technology LEF.

- Resistance comes from the table ``Metal n RESOVER 0`` (M4: 0.0180365 kOhm/um). Its rows all hold the same value, and a table whose rows differ is refused.
- Capacitance comes from one table per context, chosen by the layers below and above the net. The table is ``Metal n OVER b UNDER a`` with both, ``OVER b`` or ``UNDER a`` with one, and ``OVER 0`` with none. A net names its context with the keys ``below`` and ``above``, each a layer from M1 to M9 or ``none``. The default is the adjacent layers on both sides, as in dense routing. A context the rule file has no rows for is an error.
- Column 2 of the table is the coupling to one neighbour at that neighbour's spacing.
- Column 3 is ground capacitance, taken once for each side of a line. A side with a neighbour takes it at the neighbour's spacing. An open side takes the table's last row (0.288 um on M4).
- Column 4 enters no capacitance.

Lines sit at the layer's LEF pitch, so a neighbour is always at the LEF spacing. On M2 to M5 the table has a row there. On M6 and M7 the LEF spacing of 0.032 um falls between the rows at 0.024 and 0.048 um, and the extractor interpolates linearly between them, so we do too. ``make proof`` also runs the glitch scenarios of m6_l225 in its reference form with the values of the first row, at 0.024 um, and the report sets both readings of the M6 and M7 tables and the two peak glitches side by side.

.. list-table::
   :header-rows: 1

   * - M4 line, M3 below and M5 above
     - Ground (fF/um)
     - Coupling to each neighbour (fF/um)
   * - alone
     - 0.1576
     -
   * - edge line of two or three
     - 0.1172
     - 0.0929
   * - inner line of three
     - 0.0768
     - 0.0929

With nothing below or above, an M4 edge line takes 0.0433 fF/um of ground and 0.1128 fF/um of coupling, so the context moves the coupling share a long way. The report states each net's context.

``tests/test_openrcx.py`` writes a DEF of parallel wires on each layer from M2 to M7, alone and in groups of two and three, with ground plates on the adjacent layers and with nothing around them, and on M4 also with one plate, or plates two layers away. It runs ``extract_parasitics`` in ``openroad`` and requires every line's resistance, ground and coupling per um to match ours within 0.1%. The extracted SPEF puts half of a net's ground on each end node, so the test adds all of them. A routed wire reaches half its width past each end point, so the per-um values divide by the drawn length plus the width.

The report prints every layer's values for each context used, with the file and line each came from, and each line's total capacitance per um beside ``setRC.tcl``'s. ``setRC.tcl`` gives one R and one C per layer for routing estimates (M4: 20.31 ohm/um and 0.189 fF/um). It is reported beside ours and enters no net.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Role
     - Pins used
     - Held and switching
   * - DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R
     - driver, QN
     - CLK, D, QN
     - the value is clocked in at the first edge and shown at the measured edge
   * - ICGx2_ASAP7_75t_R
     - driver, GCLK
     - CLK, ENA, GCLK, SE tied low
     - a switching gate is enabled and GCLK follows CLK; a quiet gate is gated (ENA low) and holds GCLK low
   * - DHLx1_ASAP7_75t_R
     - receiver, D
     - CLK, D, Q
     - a latch, transparent while CLK is high, closed with CLK low
   * - DLLx1_ASAP7_75t_R
     - receiver, D
     - CLK, D, Q
     - a latch, transparent while CLK is low, closed with CLK high
   * - SDFHx2_ASAP7_75t_R
     - receiver, D
     - CLK, D, QN, SE and SI tied low
     - a flip-flop, CLK held low through the run

A cell's role names each of its pins once, and every pin of the kit netlist must have a role or a tie. A role that names a pin the cell lacks, or leaves one unconnected, is an error. Instances take their nodes in the netlist's pin order.

A clock gate's GCLK is CLK and the enable latched while CLK is low, so GCLK can stay high only while CLK is high. Its clock therefore follows the level it must show.

- A gate whose GCLK rises at the measured edge is enabled, and its CLK stays low until that edge.
- A gate whose GCLK falls there is enabled, its CLK rises at the first edge and falls at the measured edge. A clock-gate victim that falls is timed from that falling edge.
- A quiet gate, and a gate beside a quiet-delay victim, is gated and holds GCLK low whatever the victim holds.
- A victim gate held high would need its CLK high past its own clock edge, so a net with a clock-gate victim and glitch scenarios is refused.

A flip-flop receiver is never transparent, so a net that keeps its receivers transparent cannot have one.

Characterisation
----------------

Each run first measures every cell it uses once, in runs of their own, and keeps the figures in a small table, ``cells/CORNER.json`` in the build folder. Net building, the timeline and the reductions take their values from that table, and rendering a deck runs no simulation.

Run timeline
------------

A deck is rendered from ``idle_aggressor/simulation/decks/coupled_net.sp.j2``. Every line has its own ideal clock, data source and latch clock. Times below are from the start of the run, and the clock ramps take the net's 10% to 90% slew divided by 0.8.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - operating point: drivers' clocks low, latches transparent
   * - 20 ps
     - first rising edge, which clocks each flip-flop driver's starting value in and raises the clock of a gate that starts high
   * - 120 ps, or 50 ps after the first rising edge ends, if that is later
     - the first clock pulse falls and the data inputs move to the final values
   * - first switching less a ramp and 20 ps
     - each latch closes, unless the net keeps it transparent
   * - 20 ps plus the settling window, or 50 ps after the first pulse has fallen and the data have moved, if that is later
     - first switching, the earliest clock edge that any line's window allows
   * - first switching and the earliest window bound before the edge
     - measured edge at the victim's driver, and at each other driver after its shift
   * - measured edge, latest window bound and settling window
     - stop

A slow clock thus stretches the first pulse and the run, so that the clock holds each level for at least 50 ps and the data settle 50 ps before the next rising edge. The settling window is the ramp, 100 ps for the driver's clock to output delay, and three times the slowest line's Elmore delay. That Elmore delay is taken on the reference form, from the larger of the driver's two holding resistances, with coupling counted twice. Both forms of a net and every alignment of it share the timeline. A line switches at most one settling window before or after the victim's edge, and a window reaching farther is an error.

The operating point needs gmin stepping in every deck, and gmin stepping lands the flip-flops in whatever state it finds, ignoring the ``.nodeset`` on their outputs. The first clock edge therefore gets a whole settling window before the measured edge. This doubles the simulated time, which the run-cost table shows.

The net decks raise ngspice's first iteration limit (``itl1``) to 1000 and keep its limit of each gmin step (``itl2``) at 50. Both were raised to 1000 when a deck of three flip-flops failed its operating point at ngspice's limits (commit 073e069), and with both raised gmin stepping took most of a run's CPU. We ran decks as commit af5ae81 renders them, with ngspice's ``rusage``.

- The full-form glitch_low_rise of m4_l85_pair with every line held took 28,396 Newton iterations and 66.9 s with both limits at 1000, of which 1,663 iterations and 3.9 s were the transient, and 4,781 iterations and 9.3 s with the gmin step limit at 50. Every waveform agreed within 3 uV.
- The same deck for glitch_high_fall took 5,565 and 3,343 iterations.
- The reduced glitch_high_fall of m6_l600_vbr at 1 pA, whose transient dominates, took 423 s with both limits at 1000 and 418 s with both at ngspice's own.
- In a ``make proof`` of commit 29b5ffc, with both limits at ngspice's own and stopped partway, the operating points of the reduced delay_rise_opposite and the reference delay_fall_opposite of m6_l55_sdf failed every stepping method. Both converged with the first limit at 1000, which is why it stays raised.
- The ``make proof`` of commit 6e24d78, with the gmin step limit at 50, ran every net of the proof set with no failed run. Its worst figures moved by at most 0.0001 of a bound against the ``make proof`` of ad45362, and the proof set's CPU fell from 12,914 s to 8,772 s, the reference form's from 6,033 s to 4,347 s. The ``make run`` of the same commit ran the 18 development nets with no failed run and met every bound.
- Each bench of the CI sample ran on two cores of its own, first as commit af5ae81 has it and then with the gmin step limit at 50, the replay bench's driver decks with both limits at ngspice's own: 19 s and 17 s (glitch), 110 s and 53 s (delay), 67 s and 61 s (branch), 214 s and 85 s (pair) and 134 s and 96 s (replay). Over their 76 printed figures, a glitch error moved by at most 0.000022% of VDD and a delay or push-out error by at most 0.0010 of its bound, and every replay figure printed the same.

We measured a faster start and did not adopt it. Each driver's storage nodes (the transistor gates whose settled level differs between the two stored states in two runs of the driver alone) were held by ``.ic`` in the operating point, without ``uic``, so that the first pulse could go and the measured edge come 95 ps into a run at a 20 ps slew. ``make studies`` repeats the comparison on one net of each driver, m4_l100, m4_l125_icg and m4_l95_gv, every scenario of the reduced form from both starts. In its first run, on commit 4891d49 with two workers while another batch loaded the machine:

- The figures moved by up to 0.61 mV of peak glitch and 1.66 ps of delay, against the adoption bounds of 0.05 mV and 0.05 ps. Inner stack nodes of the flip-flops keep charge from the first pulse, and the same shift appears on DFFHQNx1 alone into 20 fF (0.40 ps). Holding every node of the driver at its settled voltage removed it, but those voltages are not at a rail.
- The operating point did not get faster. gmin stepping still ran in every deck, and on m4_l100 delay_rise_quiet the operating point took 8.9 s of CPU with the held nodes against 4.5 s without.
- With a clock gate whose output starts high, the held latch broke the operating point. Three runs of m4_l125_icg failed every stepping method, and m4_l95_gv's falling delays needed source stepping at about 40 s of CPU a run.
- Over the 19 scenarios that ran from both starts, the settling window took 156.8 s of CPU and the ``.ic`` start 286.3 s.

The ``make studies`` of commit 58cebfd, with the guard points described below, found the same: differences of up to 0.61 mV and 1.66 ps, the same three failed runs of m4_l125_icg, and 120.9 s of CPU from the ``.ic`` start against 67.9 s from the settling window.

Every run checks that each line's D pin sits within 5% of VDD of its starting rail at the first switching, and within 10% of VDD of its final rail at the stop time. A run that fails either check, exits non-zero, prints an ngspice error line or lacks a measurement raises an error naming its deck. No figure is ever defaulted.

Each run has its own folder under ``build/runs`` (under ``$SIGNOFF_DIR`` when signoff runs the bench), a ``.spiceinit`` that loads ``bsimcmg.osdi`` and sets one thread, and the KLU solver. The maximum time step is 2 ps. One net is also run at 0.5 ps and the difference is reported.

Every corner of every source in a coupled-net deck has a guard point half a maximum step before it, on the same straight segment, and so does the end of the run, through the supply. A guard is a breakpoint that leaves the waveform as it was. ngspice restarts its steps small after each breakpoint, so the corner after a guard is met exactly.

- Without guards, a run that reached a corner or its end after a long stretch of 2 ps steps could arrive a few hundred units in the last place short of it. ngspice 45 takes a point within 100 such units for the breakpoint itself, and from further away it tries the step that is left.
- On m6_l600_vbr, whose lines settle at 2 ps steps from 3978 ps to the end of the run at 7682 ps, the last point fell 3.1e-22 s (190 units) short of the end. No Newton iteration converged on a step that short, so the reduced glitch_high_fall run stopped with 'Timestep too small' at its end time, naming the branch current of a latch clock source. At the fourth review every run of every form of that net stopped in the same way.
- The reference glitch_high_fall run of the same net at ngspice's default current tolerance arrived 2.8e-22 s (335 units) short of the latch clocks' last corner at 3830 ps, and stopped there with 'Timestep too small'. The lattice of 2 ps steps had started at 3708 ps, 2.67e-22 s short, out of the small steps that follow the corner at 3705 ps. With guards it ran to its end, and its peak glitch and width differed from the run at 10 pA by 0.0027 mV and 0.038 ps.
- A guard a whole step before its corner can lie on the same lattice. With a guard at 7680 ps before the end alone, the reduced glitch_high_fall run at 10 pA stopped as before, and with one at 7681 ps it ran to its end.
- With every guard in place, the 10 pA reference run of that glitch gave a peak glitch 0.0001 mV and a width 0.001 ps away from the run without guards, and the reduced run's waveform file matched the earlier one row for row up to 7680 ps when only the end had its guard.

These runs used the decks of m6_l600_vbr as commits 0c45721 and e17d922 render them, with guards added by a script where the text says so. ``tests/test_spice.py`` runs the reduced glitch_high_fall of m6_l600_vbr to its end, and the fault ``guard_left_out`` takes the guards away and makes it stop. The timeline test checks the guard before every corner of every deck at each slew of the kit's index.

Newton's absolute current tolerance is 10 pA in every coupled-net deck, ten times ngspice's default. At the default, a net with three DHLx1 latches needed about 20 iterations a time point once its lines had settled, because the branch currents of its ideal sources did not meet 1 pA, and a run took four to five times longer. Turning the supply or the latch clocks into Norton sources removed the extra iterations as well, which is how the branch currents were found. We checked the change by running the decks again at both settings.

- Every coupled-net deck of the CI sample, 66 in all from the clean-clone CI run of 8299772, was rerun with the new tolerance. Peak glitch at every victim pin moved by at most 0.035 mV and every 50% crossing of a victim pin by at most 0.009 ps. The reference delay deck of m4_l110_avq went from 72.6 s to 15.8 s of CPU, and a reference glitch deck of m4_l85_pair from 103.3 s to 19.8 s.
- ``make tolerance`` repeats the comparison with the guard points in place on the longest and the slowest net of every net set, every scenario in every form, and writes ``reports/tolerance_tt.md``. The slowest net of a set is the one whose first scenario took the most CPU in its reference form at 10 pA, in a run of every net of every set with the code of commit 18f12d5.

.. list-table::
   :header-rows: 1

   * - Net set
     - Nets
   * - development
     - m6_l600_vbr, the longest and the slowest
   * - window box
     - m4_l155_ww
   * - proof
     - m2_l480_x3, the longest, and m5_l260_qvq, the slowest
   * - windows
     - m4_l140_window
   * - slews
     - m4_l50_flops, the slowest of four nets of 50 um
   * - review
     - m4_l250_late_aggressor, the slower of two nets of 250 um
   * - two short
     - m4_l25, the longer, and m4_l20, the slower
   * - wide windows
     - m4_l155_wide

In the ``make tolerance`` of commit 58cebfd every run ended, and every figure agreed within 0.0028 mV of peak glitch and 0.0391 ps of width or delay, both on the full glitch_high_fall of m6_l600_vbr. The default took 10 to 14 times the CPU of 10 pA on m6_l600_vbr, and up to 5.2 times on the other nets. The ``make tolerance`` of commit 6e24d78, with the iteration limits above, found the same: every run ended, every figure agreed within 0.0029 mV and 0.0382 ps, both on the full glitch_high_fall of m6_l600_vbr, and the default took 17 to 19 times the CPU of 10 pA on m6_l600_vbr and up to 8.2 times on the other nets. The slowest nets of the sets were not chosen again at those limits.

- ``tests/test_tolerance.py`` runs the reduced glitch_high_fall of m6_l600_vbr at both settings and requires the peak within 0.05 mV and the width within 0.05 ps. Its decks are those of the same scenario in ``make tolerance``, whose runs of commit 58cebfd differed by 0.0025 mV and 0.034 ps, the default taking 247 s of CPU against 15 s.

Holding resistance
------------------

Each driver's holding resistance is measured in a transient run, because a static clock leaves one of the flip-flop's latches undetermined. The value is clocked in, then the output is pulled by -10 uA and +10 uA in turn, and the resistance is the slope between the two settled levels. It sets the settling window and drives each reduced quiet line.

A DC sweep of +-1 uA at the output gives a second determination at the one held state where the operating point lands the driver in it. For the flip-flops that is QN high, and for the clock gate GCLK low, which a gated gate holds whatever its clock does. The report gives both, and a test requires them to agree within 10%.

Quiet-aggressor reduction
-------------------------

A quiet line is reduced as a whole, never segment by segment, because each segment would then get the whole holding resistance and the line would act as if grounded.

- A quiet line is reducible when none of its neighbours is a switching aggressor. A quiet line between an aggressor and the victim (A-Q-V) carries the aggressor's noise to the victim, so it stays whole in every form.
- Its driver becomes the holding resistance of the held state, from node 0 to the held rail. It is part of the driver cell, so it is in the deck and never in SPEF.
- Its 26 nodes merge into k sections in series. Each section takes the ground capacitance of its nodes and the resistance of its segments, and sits at the middle of that resistance. Every coupling cap stays, joined to the section that holds its end.
- The receiver stays at the far end, half a section's resistance past the last section, so the quiet net keeps its driver and receiver pins in SPEF.

k is chosen on the development nets only. ``make studies`` also runs their reduced form at every count in ``reduce.SECTION_CHOICES`` (1, 2 and 4), and the report gives the worst errors at each. The smallest count whose worst errors on those nets meet every bound is used, which is k = 1, and the report gives the errors that chose it.

With one section, the admittance seen from a victim node through a coupling cap Cc is Y(s) = Cc s - Cc^2 (R_hold + R_line / 2) s^2 + ..., where R_line is the quiet line's resistance. ``tests/test_reduce.py`` checks y1 and y2 against these hand values. A quiet line grounded with no holding resistance has y2 = 0.

Tree-branch reduction
---------------------

A branch is named by its line, its point ``at_um`` from the driver pin, its length and its receiver. The point must be an inner node of the 25-segment form, so that every form has it. The branch leaves the channel, so it has no coupling and takes the ground capacitance of a lone wire in the net's context (M4 between M3 and M5: 0.1576 fF/um). It is built in as many segments as its line, 25 in the full form and 100 in the reference form, and its far node is its receiver's D pin.

In the reduced form each branch becomes a pi stub at its point, after O'Brien and Savarino.

- The moments y1, y2 and y3 of the branch's driving-point admittance, Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., come from the usual recursion from the leaves to the point. A subtree of moments a1, a2, a3 seen through a series R gives a1, a2 - R a1^2 and a3 - 2 R a1 a2 + R^2 a1^3, and the moments of a node's subtrees add to its own capacitance. The far node carries the receiver's D-pin capacitance.
- C_far = y2^2 / y3, C_near = y1 - C_far and R = -y3^2 / y2^3. C_near sits at the point, R runs from the point to the receiver pin, and C_far sits at the pin.
- The receiver adds its own pin capacitance at the pin, so C_far is written less the pin. The pin is counted once, and the reduced branch with its pin holds y1, the full branch's capacitance plus the pin.
- An RC tree gives positive elements, so a negative element is an error that names the moments. It is never a reason to keep the branch whole, because a wrong moment would then pass unseen.
- A branch whose C_far is below its pin capacitance is kept whole, and the report names it. For a chain with its pin at the far end C_far is never below the pin, so no branch of our net sets is kept whole.
- A quiet line that carries a branch is not reduced, because its sections would have no node for the branch point.

The recursion is checked against hand values on a single RC (y1 = C, y2 = -R C^2, y3 = R^2 C^3) and on a two-segment ladder, where a flipped sign in the cross term shows. The stub is checked against an ngspice AC run of the whole branch at 1/(2 pi R C_far), where the y2 term shows in the real part of Y. At low frequency it would not: the imaginary part y1 w dominates. The bound is 2% of the whole branch's abs(Y), and a stub with R doubled, or with C_near and C_far swapped, misses it. The report gives each branch's moments, stub, AC error and totals.

Receiver D-pin capacitance
--------------------------

The D-pin capacitance of each receiver is measured in our own transient run. A source drives the pin over a full swing in 20 ps (16 ps from 10% to 90%), and the capacitance is the charge it delivers over a window around the ramp, divided by VDD. A latch is closed and holds the level the pin had before the swing, as in the nets. Its run first stores a low level and measures the rise, then opens the latch to store the high level, closes it again and measures the fall. A flip-flop's clock stays low, and its output must not move in either window. The same deck with an ideal capacitor in place of the receiver must read its value within 1% on both edges.

A branch's pi stub in a run takes the pin capacitance of the edge that the scenario drives at its pin. That is the line's own edge where it switches, and the edge away from its rail where it is held. The stub in SPEF takes the average of the two, because SPEF holds one stub a branch and STA adds the pin from Liberty. The report gives both edges and their ratio.

Driver loads
------------

Each line's load on its driver is its full form's wire and branch capacitance, coupling counted to ground, and its receivers' average D-pin capacitance. The report compares it with max_capacitance of the driver's output, read from the kit's Liberty at each run, and flags a load over it. A flagged net is still run and proved.

Scenarios and measurements
--------------------------

.. list-table::
   :header-rows: 1

   * - Scenario
     - Victim
     - Aggressor
   * - glitch_high_fall, glitch_low_rise
     - held high or low
     - falls or rises
   * - delay_rise_quiet, delay_fall_quiet
     - rises or falls
     - held at the victim's starting level
   * - delay_rise_same, delay_fall_same
     - rises or falls
     - the same way
   * - delay_rise_opposite, delay_fall_opposite
     - rises or falls
     - the other way

An opposed aggressor switches against the net's other aggressors in every scenario, so a glitch scenario holds the victim between a rising and a falling aggressor, and each delay scenario with it has aggressors in both directions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - peak glitch
     - largest excursion of the victim's D pin after the measured edge from the rail its driver holds, toward the other rail
   * - overshoot
     - largest excursion beyond the held rail, reported and not bounded
   * - glitch width
     - the pulse around the peak during which the excursion is at least half the peak, with linear interpolation between samples
   * - stage delay
     - from the victim clock's rising 50% crossing to a 50% crossing of the victim's D pin in its final direction
   * - push-out
     - stage delay with the aggressor switching less stage delay with it quiet, positive when slower

Every figure is measured at the victim's own receiver pin and at the receiver pin of each branch on the victim, in the prediction and in the reference. Each pin is a row of its own, and the benches and ``make proof`` take the worst over all pins.

A late opposing aggressor can pull a rising victim back across 50% after its first crossing, and the data is valid only from the last one. The stage delay therefore ends at the last crossing (late sense) for opposite aggressors and at the first (early sense) for same-direction aggressors, where the speed-up matters for hold. Quiet runs are measured in both senses, and each push-out subtracts the quiet delay of the same sense. A glitch whose excursion is still above half its peak at either end of the window has no width, and the run fails.

Timing windows and alignment
----------------------------

An aggressor line may carry a timing window, its earliest and latest clock edge in ps relative to the victim's clock edge. A line without one switches at its clock offset, zero by default. A scenario whose switching aggressors all have windows of zero width runs once, as above. Any other scenario is aligned: each form runs it at the alignment it finds worst, and its figures are those of that run. A line that is held in a run keeps the shift nearest zero inside its window.

A glitch is aligned by superposition on the reduced form. We run the scenario once with every aggressor held, and once with each switching aggressor alone. Each lone run's excursion at the victim's receiver pin, less the held run's, is its response. The responses are signed in the victim's held direction, so same-direction glitches add and opposite ones subtract, as in section 5 of "Interconnect crosstalk noise evaluation in deep-submicron technologies". On a common grid of 0.5 ps we try 41 evenly spaced shifts in each window, which is 41 sums for one window and 1681 for two, and keep the shifts whose sum has the largest peak. The figure is then one run of the reduced form with every aggressor at those shifts, since superposition of transistor drivers is not accurate enough for a figure. The full form is run at the same shifts.

The reference runs the glitch at every combination of the window ends, at the reduced form's choice and at the peak-aligned point, where every response's largest excursion falls at one instant, as near the windows' middles as they allow. Its figure is the run with the largest peak.

A delay is aligned by sampling. The worst is the largest stage delay in the late sense and the smallest in the early sense, so a same-direction scenario takes the smallest delay, an opposite one the largest, and a scenario with aggressors in both directions reports both. The reduced form runs each window's ends and middle, then refines around the worst in two steps. A step tries one step either side of the worst in each window, and halves the step, which starts at a quarter of the window. That is 3 runs for one window and at most 4 more for the refinement in each sense. The full form is run at each sense's choice.

The reference searches on its own, each sense in turn through the worst it has found so far.

- Its first runs are a grid across the window, 2.5 ps apart, where there is one window, and the corners and middle of the window box where there are more.
- It then runs the reduced form's choice, a grid 2.5 ps apart along each window in turn through its worst so far with the other shifts held, and a small grid one step of 1.25 ps either side of the final worst in every window.
- Its figure in each sense is the worst over all of these runs.

Where neighbouring shifts on a line move the stage delay by a quarter of the delay bound or more, the interval is halved until it is 0.25 ps wide or less. The reference does so on every grid that it samples. The reduced form does so only beside its worst, since its samples lie half a window apart, where a smooth delay moves by more than a quarter of the bound. A jump that survives is a cliff. With an opposing aggressor the victim's dip can stop reaching 50% as the aggressor moves, so the last crossing jumps. Cliffs are physical. The worst is then the run on the cliff's high side (its low side in the early sense), and the report's alignment table names each cliff of each form with its interval and the other shifts held.

Runs are counted, never timed. One delay scenario may take at most 60 runs of the reduced form and 120 of the reference, bisections included. A reference whose plan asks for more before any bisection, or a search that would pass either count, stops with an error that names the count. Two windows of 40 ps with both crossings plan 91 reference runs.

The alignment is chosen for the victim's own receiver pin, and every pin is reported at that alignment.

Runs are made in rounds that go to the workers together. The first round holds every run that needs no alignment and the first runs of each alignment, and each later round the next step of every alignment still searching.

Errors and bounds
-----------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Source
   * - glitch_error
     - glitch_error_pct_vdd
     - 3% of VDD
     - the specification
   * - delay_error
     - delay_error_ratio, the error over the larger of 5% of the reference delay and 2 ps
     - 1
     - the specification
   * - pushout_error
     - pushout_error_ratio, the error over the larger of 10% of the reference push-out and 2 ps
     - 1
     - our own configuration
   * - branch_glitch_error
     - glitch_error_pct_vdd of the branch bench
     - 3% of VDD
     - our own configuration, at the specification's bound
   * - branch_delay_error
     - delay_error_ratio of the branch bench
     - 1
     - our own configuration, at the specification's bound
   * - pair_glitch_error
     - glitch_error_pct_vdd of the pair bench
     - 3% of VDD
     - our own configuration, at the specification's bound

Each run also counts the glitch and delay errors of each net set and form, over the nets that are not listed, in bins whose edges are 0, 0.0003, 0.001, 0.003, 0.01, 0.03, 0.1 and 0.3 of the figure's bound and the bound itself. The last bin holds every error at or over the bound. The report gives the counts, and the run draws each histogram as a PNG file under ``build/reports/histograms``.

The push-out row exists because both stage delays can meet their bound while their difference, the figure a user asks for, is far off. ``make proof`` gates every net by one bound a figure, so the rows of two benches on the same figure must agree, and a configuration where they differ is refused.

The benches that ``signoff`` runs in CI take one proof net each, so that CI ends within 60 minutes on two cores. The glitch bench runs m2_l50, the shortest proof net. The delay bench runs m4_l110_avq, a switching victim beside a reduced quiet line. The branch bench runs both kinds of scenario on m4_l135_vbr, whose victim has a branch near its receiver. The pair bench runs the glitches of m4_l85_pair, a held victim between a rising and a falling aggressor in overlapping windows. ``make proof`` runs every net of the proof set against the same bounds.

Listed misses
-------------

A net whose model misses a bound is named in ``signoff/pending``, one row a net, in the form below. The key names the net and no spec row or figure, so ``pending --check`` still refuses an accuracy row.

.. code-block:: text

   missed_net:NET  FIGURE VALUE over BOUND, measured by RUN: reason

The list is committed, and ``make proof`` and the benches read the same list. A list computed during the run would be wrong, because a planted fault that made every net miss would then leave every net out and the gate would judge nothing.

- A listed net is still run, then left out of the worst figures and of the SPEF set. The bench names it on its error output.
- Every other net is gated. A bench prints its worst figure over them, so an unlisted net that misses fails the bench's row. ``make proof`` writes its report, writes no SPEF for the net, and exits with an error that names it.
- A listed net that meets every bound in a run that computed its listed figure is an error, so the row must come off and the net is written again.
- A run whose nets are all listed is an error, because it has no figure.
- A row that does not read as above, names a figure with no bound, gives a bound other than the specification's, or gives a value within its bound is an error. ``pending --check`` also refuses a row whose net is in neither net set.

A driver model whose replay misses is listed the same way, one row a driver and edge, and the replay bench and ``make proof`` leave it out of their worst figures and of the models they write. ``make proof`` replays every unseen point, so there a listed driver and edge whose every point meets the listed figure's bound is an error. ``pending --check`` refuses a driver we do not model.

.. code-block:: text

   missed_driver:CELL/EDGE  FIGURE VALUE over BOUND, measured by RUN: reason

Driver models
-------------

Each driver output (DFFHQNx1 QN, DFFHQNx3 QN, ICGx2 GCLK) gets, per edge and clock slew, a Thevenin model: a saturating ramp, starting t0 after the clock's 50% point and lasting dt, behind a resistance Rd, matched to the transistor's delay and transition as in the driver model of Dartu, Menezes and Pileggi.

Runs
~~~~

A driver deck (``idle_aggressor/simulation/decks/driver.sp.j2``) drives a lumped load with the cell's other pins as in the net decks, and shows both edges in one run. A flip-flop takes a value in at its first clock edge while the operating point settles, then shows QN rising at the second edge and falling at the third. A clock gate is enabled throughout and shows GCLK rising and falling with its clock, its first edge a whole window into the run, since a model's ramp may start well before the clock's 50% point. The clock ramps take the slew divided by 0.8, and every corner has its guard point. Each edge's window is the ramp, 100 ps and 40 ps for each fF of load, and the output must sit within 1% of VDD of its rail at the end of each window. The clock of a flip-flop stays high to the end of the window and falls only then.

The decks take the net decks' Newton current tolerance of 10 pA and ngspice's own iteration limits, since the operating point of a driver alone converges without the net decks' raised first limit. On two cores the replay bench took 96 s with both limits at ngspice's own and 127 s with the first at 1000, and printed the same figures. In the ``make proof`` of commit 6e24d78 every driver run of the grid and of the replay ended. The longest driver run is DFFHQNx3 at 92.16 fF and a 320 ps slew, and the slowest by CPU the same load at 5 ps. Run with the code of commit 57220e1 at ngspice's default of 1 pA and at 10 pA, their delays and transitions differed by at most 0.016 ps, and ``tests/test_driver_runs.py`` holds both, transistor and model, to 0.05 ps.

- The clock stays high because a clock falling while QN still moves bends QN's edge. In a probe with the clock falling 50 ps after its ramp, DFFHQNx3's falling QN at a 20 ps slew paused just under 10% of VDD, and its transition jumped from 35.5 to 45.4 ps between 2.88 and 3.6 fF. With the clock held high it grows smoothly, from 33.8 to 36.1 ps.
- The grid is the kit Liberty's own index of the output's delay and transition tables, read at each run: clock slews 5 to 320 ps, and loads from the first index point up to max_capacitance (0.72 to 46.08 fF for DFFHQNx1, 1.44 to 92.16 fF for DFFHQNx3 and ICGx2). The index and its units are read, never its table values.
- Every load interval at every slew is run at its centre. Where our own delay or transition there misses the straight line between the ends by half the delay bound or more, the centre joins the grid and both halves are checked the same way. Where the fourth round of checks still adds a centre, the run stops with an error naming those intervals.

Each point gives the clock-to-output delay (clock 50% to output 50%) and the 10% to 90% output transition of each edge, into ``drivers/CORNER.json`` in the build folder. The same file holds each fit and the models.

Fit
~~~

Rd is fitted with lmfit, shared by every load of an edge and slew, jointly with each load's t0 and dt, over the output between 5% and 95% of its swing. The fit starts from 2 kOhm for every driver. Then, with Rd held, each load's dt is solved so that the model's 10% to 90% transition equals the transistor's, and t0 so that its 50% delay does. A step behind Rd already takes Rd C ln 9, so a transition at or under that has no solution.

The waveform fit alone is not enough, because the transistor output is not an exponential. The shapes differ, and after matching the waveform residuals grow, which the report gives for every load.

These are errors, each naming the driver, edge, slew and load, and no default takes their place:

- a fit that does not converge within 20000 evaluations;
- a shared Rd outside 100 ohm to 20 kOhm;
- a match with no solution, or a matched dt over 1.25 times the transistor's transition;
- a waveform residual after matching over 15% of VDD.

A second determination of Rd comes from our own tables. For a ramp into an RC the transition grows by about ln 9 times Rd for each unit of load, so the slope over the last load interval, divided by ln 9, gives Rd again. ``tests/test_driver_runs.py`` requires the fitted Rd of DFFHQNx1 at 20 ps to lie between 0.8 and 1.05 of it on both edges, and shows that a factor of 2 or the other edge's Rd falls outside. The same tests require the matched t0 and dt of every driver at 20 ps to give back each grid point's delay and transition within 0.1 ps.

Off the grid, t0 and dt are interpolated linearly in load within each of the two grid slews about the point, then linearly in slew, and Rd linearly in slew. A point outside the grid is an error.

Replay
~~~~~~

The model and the transistor netlist drive the same lumped load from the same deck template, at slews and loads that the fit never saw. The points are the geometric middle of each slew interval, with the geometric middle of each load interval and with the driver's max_capacitance, so the last interval of each axis is among them. A centre added by the refinement lies at an interval's arithmetic middle, off these points. Delay and transition at the driver pin are compared, and each error is divided by the larger of 5% of the transistor's figure and 2 ps. The rows ``replay_delay_error`` and ``replay_slew_error`` in ``signoff/replay.limits.toml`` bound the worst of each at 1.

The replay bench runs a fixed sample of eight points and fits afresh only the grid slews about them (``idle_aggressor/simulation/replay.py``, ``SAMPLE``). Every driver is replayed at its max_capacitance, where swapped rise and fall resistances show most, and one DFFHQNx1 point lies in the last interval of both axes. The fault ``rise_fall_swap`` drives each edge through the other edge's Rd, and the bench's delay row catches it. ``tests/test_driver_runs.py`` shows that each driver's point at its max_capacitance alone exceeds the delay bound under the swap, so the fault is caught whichever drivers are listed. ``make proof`` fits every driver on its whole grid, replays it at every unseen point and writes ``reports/drivers_tt.md``.

Capture thresholds and margins
------------------------------

A glitch at a D pin matters only where the receiver stores it. We find, for each receiver and glitch sense, the smallest glitch that changes the stored value, and set each proof net's predicted glitch against it.

Thresholds
~~~~~~~~~~

A glitch deck (``idle_aggressor/simulation/decks/capture.sp.j2``) drives the receiver's D pin from an ideal source holding its level, with one triangular glitch whose width is taken at half height, so the triangle's base is twice the width. The receiver is connected as in the net decks, with no load on its output. A rising glitch sits on D held low and a falling one on D held high.

.. list-table::
   :header-rows: 1

   * - Receiver
     - Capturing edge
     - Before the edge
   * - DHLx1
     - CLK falling
     - transparent from the start
   * - DLLx1
     - CLK rising
     - transparent from the start
   * - SDFHx2, SE and SI low
     - CLK rising
     - a first clock pulse stores the held level

The capturing edge has a 20 ps slew (a 25 ps ramp), and its 50% point is the edge time. The glitch's peak lies at a fixed share of its width from that edge, negative before it. Nothing moves between 300 ps and the start of the glitch or of the edge, and the output is read 1 ns after both have ended. It must sit at the held level's rail at 300 ps and within 10% of VDD of a rail at the end. An output between the rails is undecided, and the run fails.

The widths are 40, 60, 100, 160, 250, 400, 650, 1000, 1600 and 2500 ps, which span every glitch width of the proof set (48 to 1318 ps in ``reports/release1_tt.md``). The offsets are -2, -1, -0.5, -0.3, -0.2, -0.12, -0.06, 0, 0.1, 0.3 and 1 widths.

For each receiver, sense, width and offset the search runs in this order:

- A glitch of zero height must leave the stored value, or the point fails.
- A full-swing glitch that leaves the stored value makes the point immune, which is recorded and is not an error. A latch is immune to a glitch that ends before it closes, and every receiver to one that comes well after its hold time.
- Ten halvings of the bracket from 0 to VDD follow, ending 0.68 mV apart at 0.7 V. The threshold is the smallest height seen to capture.
- A second pair of runs, one step below and one step above the threshold, must leave the value and change it, or the point fails.

Every width needs at least one offset that captures, or the search fails naming the receiver, sense and width. The searches of every point run together in rounds, one ngspice run a worker, and a failed point stops the table with every failed point named.

The runs take the net decks' 2 ps maximum time step and their Newton current tolerance of 10 pA. ``make proof`` checks both. The narrowest and widest glitch of DHLx1 in both senses are searched again at a 0.25 ps step, and the widest glitch of every receiver and sense, whose runs are the longest that bisect, at ngspice's own 1 pA. Each point sits at the offset of its smallest threshold, and a threshold that moves by more than one bisection step fails the command.

The table is written to ``capture/CORNER.json`` in the build folder, and the report prints it whole.

Shape and source allowance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table's glitches are triangles from an ideal source. A net's own glitch has a rounded top and a long tail, and it reaches D through the wire and the victim driver's holding resistance, so a receiver may store it at another height than the triangle's. We measure how far on nets of our own, for every receiver and sense.

The allowance set, ``tests/cases/nets_allowance.toml``, holds the capture set's three-line net once for each receiver, with that receiver on the victim. ``cli capture`` searches the length of each net and glitch scenario, six searches in all.

- Each length runs the reference net for its glitch at the victim's D pin, then the direct runs described below, one for each capturing edge, from the operating point. Where every edge keeps the value, the same edges run again for each launched history of D, since those runs cannot change a length that is stored already. The glitch is stored when any history at any edge stores it.
- Its margin is the table's smallest threshold at the reference glitch's width less the reference peak, so the prediction is taken as exact.
- The search starts from 40 um, which must keep the value at every edge, and the net's own 300 um, which must store it, or it fails. Bisection in whole um then ends on a kept length and a stored length 1 um apart.

Each search's boundary lies between the margins of its two last lengths. The allowance reaches from the least margin of a stored glitch to the greatest margin of a kept one, so it holds every boundary. The direct runs of both lengths of the search with the greatest kept margin are run again at a 1 ps step, with their edges placed from the same 2 ps reference runs, and each length must give the same outcome, or the command fails.

In the ``make proof`` of commit 8985e4c the six boundaries lay between +19.35 mV, where DHLx1 stored its falling glitch at 101 um, and +32.36 mV, where SDFHx2 kept its falling glitch at 93 um and stored it at 94 um. At every stored length the operating point kept the value at all eleven edges, and only the history launched 0 ps past settling stored the glitch, at edges between 0.2 and 0.35 widths after the peak. Each boundary is therefore 1 to 8 um shorter than from the operating point alone in the run of commit b471e1d, where SDFHx2's falling glitch was kept at 101 um. The direct runs of both lengths of SDFHx2's falling search gave the same outcome at 1 ps (``reports/capture_tt.md``).

Margins
~~~~~~~

A pin's margin is the smallest threshold over the offsets at its predicted glitch width, less its predicted peak glitch. Each offset's threshold is interpolated linearly in width between the two table widths about the glitch's, and a width outside the table is an error, never an extrapolation. An immune entry enters the interpolation as VDD. Its threshold lies above VDD, so the interpolated threshold errs low, on the side that calls more pins captured.

A net's glitch may be stored anywhere within the allowance, and the prediction may lie anywhere within its glitch bound of the reference. The verdict's band therefore reaches from the allowance's least margin to its greatest, each taken as zero where it lies on the other side of zero, and past each end by the glitch bound plus one bisection step.

.. list-table::
   :header-rows: 1

   * - Margin
     - Verdict
   * - below the band
     - captured
   * - within the band
     - undecided
   * - above the band
     - not captured

The report also gives each margin from the reference run's peak and width, and names every pin whose margin changes sign between the two. A latch that is transparent during the glitch (``latch = "transparent"``) passes it to its output whatever the threshold, and the report names such nets.

Direct runs
~~~~~~~~~~~

Every undecided pin is settled by a direct run, and three kinds of pin are run to check the verdict: the proof pin with the smallest margin, the one with the largest, and every pin of our own capture set, ``tests/cases/nets_capture.toml``. Each of its nets holds a DFFHQNx1 victim between two DFFHQNx3 aggressors on M4 with nothing routed below or above.

.. list-table::
   :header-rows: 1

   * - Net
     - Victim's receiver
     - Why it is in the set
   * - m4_l300_open_x3
     - DHLx1
     - both predicted glitches lie well under the threshold
   * - m4_l150_open_x3
     - DHLx1
     - the rising glitch lies within the band
   * - m4_l97_open_x3_sdf
     - SDFHx2
     - the falling glitch lies within the band, and the flip-flop stores it only when D reached its level recently
   * - m4_l159p4_open_x3_sdf
     - SDFHx2
     - the rising glitch lies past the glitch bound plus one step, and the flip-flop stores it

The first two lengths were chosen from the glitches of a run of the reduced, full and reference forms of several lengths, before the nets were written into the set. The length of m4_l159p4_open_x3_sdf was chosen from the allowance search and from runs of five lengths between 159.3 and 159.5 um, before it was written into the set.

A direct run is the reference net at the reference's worst alignment, with the pin's receiver clocked by a source of its own whose capturing edge has the table's 20 ps slew. Each pin gets eleven edges, from 0 to 0.5 widths of the reference glitch after its peak in steps of 0.05 widths, and each edge runs for every history of D below. The pin is captured when any history at any edge stores the glitch. A latch is transparent until the edge. A flip-flop takes the held level in with a pulse once the lines have settled, high for 60 ps between its ramps, and its clock is low again before the edge. The stored value is read before the glitch (a flip-flop as its edge starts) and 500 ps after the edge, and must sit at a rail both times. The run must agree with a captured or not captured verdict. A pin whose run disagrees stays in the report and is listed in ``signoff/pending`` with both figures:

.. code-block:: text

   missed_capture:NET/SCENARIO/PIN  verdict ..., direct run ..., measured by RUN

A receiver may store a smaller glitch on a D pin that reached its level recently. SDFHx2's scan multiplexer has a node between two p-channel pairs, one to VDD gated by D and by SE's complement and one to the multiplexer's output gated by SE and SI, and nothing drives it while D is high. After D rises it keeps charge that leaks away over nanoseconds. A falling glitch must charge it less before the output rises, so the flip-flop stores a smaller glitch than from the operating point. The direct runs therefore hold three histories of D.

.. list-table::
   :header-rows: 1

   * - History of D
     - Victim driver
   * - from the operating point
     - stores the held level at the first clock edge from a state near it
   * - launched, 0 ps past settling
     - stores the other level at the first edge, and a second clock pulse, high for 100 ps, launches the held level one settling window before the first switching
   * - launched, 1000 ps past settling
     - as above, one settling window and 1000 ps before the first switching

A launched run moves the switching, every later source and the capturing edge by the same time, and the edge keeps its place after the reference peak from the operating point. The settling window is the timeline's own, 620 ps on m4_l97_open_x3_sdf and 2420 ps on m4_l300_open_x3, so D is near its rail when the lines switch. A clock-gate victim holds only a low output, so it passes its clock's first rise and falls with it at the launch, and its enable falls while the clock is low.

In direct runs of m4_l97_open_x3_sdf's falling glitch with the code of commit edbc420 the flip-flop kept its value at every edge from the operating point. Launched 0, 250, 500, 1000 and 1500 ps past settling it stored the glitch at 6, 4, 3, 2 and 2 of the eleven edges, and launched 3000 ps past settling at none. The history just past settling stores the most, and the effect fades over a few nanoseconds, so we run 0 and 1000 ps. A D pin launched within its settling window is not run, since the glitch would ride on the tail of its own transition.

In the ``make proof`` of commit 8985e4c the smallest thresholds fall with width, for DHLx1's rising glitch from 560.5 mV at 40 ps to 363.7 mV at 2500 ps, and lie between -0.3 and -0.06 widths before the edge for every receiver. The band runs from -21.68 to +54.04 mV. Every proof pin is not captured, the smallest margin 150.29 mV (m4_l230_ava, glitch_high_fall). Three pins of the capture set are undecided, and their direct runs stored all three. The rising glitches of m4_l150_open_x3 (+7.78 mV) and m4_l159p4_open_x3_sdf (+21.76 mV) were stored from the operating point. The falling glitch of m4_l97_open_x3_sdf (+25.23 mV) was kept at every edge from the operating point and stored at 0.2 to 0.45 widths launched 0 ps past settling and at 0.3 and 0.35 widths launched 1000 ps past it. All ten direct runs agree with their verdicts.

``make proof`` runs ``cli capture`` after the proof set. The proof run writes each victim pin's predicted and reference glitch to ``results/proof_CORNER.json`` in the build folder, with each net's definition, and ``cli capture`` refuses an entry whose net has changed since. It runs the capture set's glitch scenarios and the allowance searches itself.

CharLib beside our tables
-------------------------

CharLib 1.0.0, an open characteriser, runs as a peer on the three drivers, and ``reports/charlib_tt.md`` sets its tables beside ours point by point. It runs in an environment of its own (``make charlib``, every package pinned in ``peers/charlib.txt``), because its pins conflict with ours, and nothing of ours imports it. It declares no dependence on PySpice but imports it everywhere, so its environment takes the published PySpice 1.5.

Our code writes CharLib's configuration from our own driver roles and grid (``idle_aggressor/simulation/charlib.py``), so a change of grid reaches both. CharLib's source is never edited, and what it needs that ngspice here does not give it goes in its own configuration.

- Its cells are the kit's ``.sp`` netlists as our preparation gives them for OSDI, with the cell's own block first. CharLib takes the first ``.subckt`` line that holds the cell's name, and the kit's parasitic blocks hold it too.
- One model file that CharLib includes carries ``pre_osdi`` with the kit's ``bsimcmg.osdi``, one thread a run and ``.option klu itl1=1000 itl2=1000``. ``pre_osdi`` is read before the circuit in every mode of ngspice, where a run folder's ``.spiceinit`` is not read in its server mode.
- A flip-flop has one clock slew in CharLib, so each runs once per clock slew of our grid. Its slew axis is the data slew, which takes our data ramp.
- CharLib's slews are ramps from 0 to 100% of VDD, so each of our slews is given as its whole ramp, the slew over 0.8. Thresholds are the kit's, 50% for delay and 10% to 90% for transition.
- The clock gate is wrapped with ENA tied high and SE low, as in our driver runs, since CharLib floats every pin a cell's function does not name. To CharLib it is a buffer from CLK to GCLK.
- Setup and hold are searched from 1 to 400 ps. CharLib's default range of 0.1 to 1 time units is narrower than its search step when the unit is 1 ps, so it never simulates and clocks the data 1 ps after it changes.

Each back end that PySpice offers CharLib here, its shared library and a subprocess, is tried on the first configuration, and the first that writes a Liberty runs the rest. The report gives each attempt with the lines it printed that name a cause.

Where CharLib runs, its Liberty is read with liberty-parser and its points are paired with ours by their index values. A grid that differs is an error, never a nearest point. A flip-flop's delay from CharLib is its data to output delay less the data to clock time that it measures in the same run as its setup. The report gives every point with both figures and their difference in ps and in percent, the median and worst per driver, edge and figure, and CharLib's setup and hold. A point where the two differ by more than the larger of 5% and 2 ps gets a third determination, a direct ngspice run of that point with a plain deck of its own (``idle_aggressor/simulation/decks/point.sp.j2``), and the report names the side nearer to it. ``tests/test_point.py`` holds that deck to our driver runs within 0.05 ps at one point of DFFHQNx1 and one of ICGx2.

In the ``make proof`` of commit ad45362 CharLib wrote no Liberty with either back end, so no point is compared and nothing stands in for its numbers. Its first deck, the input capacitance of DFFHQNx1's D pin, stopped both times, for reasons read in PySpice's installed code.

- Through the shared library, PySpice 1.5 counts as a failed command every line that ngspice writes to its error stream without ``Warning:`` in front. ngspice 45 wrote ``Note: Starting dynamic gmin stepping`` there on that deck's operating point, and CharLib stopped with ``NgSpiceCommandError: Command 'run' failed``.
- Through a subprocess, PySpice 1.5 expects ngspice's server output to start with ``Circuit:``, and ngspice 45 starts it with ``Note: No compatibility mode selected!``. CharLib stopped with ``NameError: Expected label Circuit instead of Note``.

CharLib's own instructions install a fork of PySpice from its source, which we do not take. Release 2's CharLib row stays on the pending list with this reason.

The readings of CharLib's definitions above come from its installed code, and none was checked against its output, since it ran no delay simulation here. CharLib runs with ``--debug``, so that where it runs, every deck it simulated is kept under ``debug/`` in its run folder to be read against them. A point that differs stays a difference unless a definition explains it.

SPEF
----

The reduced form of each net is written as SPEF (IEEE 1481) with ``*C_UNIT 1 FF``, ``*R_UNIT 1 KOHM`` and ``*T_UNIT 1 PS``. Each line is a ``*D_NET``, a reduced quiet line included, with its driver pin, sections and receiver pin. A branch adds its receiver pin to its line's ``*CONN``, and its stub adds one resistor to that pin and C_far less the pin there. Its inner nodes, in a branch kept whole, are numbered on from the line's. Coupling caps are listed in both nets, and pin capacitance is left out because STA adds it from Liberty. A Verilog netlist of the same cells goes with each file, and OpenSTA links it against the kit's TT Liberty and reads the SPEF with no warning.

