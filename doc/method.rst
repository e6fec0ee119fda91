Method
======

This note describes how a net is modelled, simulated and measured. The figures it quotes come from ``make proof``, whose output is ``reports/two_line_tt.md``.

Net model
---------

Each line of a net is a chain of identical RC-pi segments, as in the distributed model of Liu, Ma, Shao, Yang and Wang, "Interconnect crosstalk noise evaluation in deep-submicron technologies", Microelectronics Reliability 49 (2009), section 2. A segment has its series resistance, half its ground capacitance at each end, and half of its coupling capacitance at each end, joined to the same node of the neighbouring line. End nodes therefore carry half a share, inner nodes a whole one.

.. list-table::
   :header-rows: 1

   * - Form
     - Segments a line
     - Used for
   * - full
     - 25
     - the prediction, SPEF
   * - reference
     - 100
     - the reference run, the settling window

Both forms keep the real drivers and receivers at transistor level. Node 0 of a line is the driver's output pin and the last node the receiver's D pin.

Layer values
------------

Resistance per um comes from ``setRC.tcl``. Coupling and shielded ground capacitance per um come from the table ``Metal n OVER n-1 UNDER n+1`` of ``rcx_patterns.rules`` at the layer's minimum spacing from the technology LEF, and the isolated line's ground from the first row of the same table without coupling.

- On M2 to M5 the table has a row at the LEF spacing, which is its first row.
- On M6 and M7 the table starts at 0.024 um, below the LEF spacing of 0.032 um, so coupling and ground are interpolated linearly between the rows either side. Coupling falls with spacing along a convex curve, so the interpolated coupling is on the high side.
- An inner line takes the shielded ground. An edge line takes half the shielded and half the isolated ground, because its open side has no neighbour.

The report prints every layer's values with the file and line each came from, and each line's total capacitance per um beside ``setRC.tcl``'s.

Run timeline
------------

A deck is rendered from ``idle_aggressor/decks/coupled_net.sp.j2``. Every line has its own ideal clock, data source and latch clock. Times below are from the start of the run, and the clock ramps take the net's 10% to 90% slew divided by 0.8.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - operating point: drivers' clocks low, receivers transparent
   * - 20 ps
     - first rising edge, which clocks each driver's starting value in
   * - 120 ps
     - data inputs move to the final values
   * - measured edge less a ramp and 20 ps
     - each receiver closes, unless the net keeps it transparent
   * - 20 ps plus the settling window
     - measured edge at the victim's driver, and at each other driver after its clock offset
   * - measured edge, latest offset and settling window
     - stop

The settling window is the ramp, 100 ps for the driver's clock to output delay, and three times the slowest line's Elmore delay. That Elmore delay is taken on the reference form, from the larger of the driver's two holding resistances, with coupling counted twice. Both forms of a net share the timeline.

The operating point needs gmin stepping in every deck, and gmin stepping lands the flip-flops in whatever state it finds, ignoring the ``.nodeset`` on their outputs. The first clock edge therefore gets a whole settling window before the measured edge. This doubles the simulated time, which the run-cost table shows.

Every run checks that each line's D pin sits within 5% of VDD of its starting rail at the measured edge, and within 10% of VDD of its final rail at the stop time. A run that fails either check, exits non-zero, prints an ngspice error line or lacks a measurement raises an error naming its deck. No figure is ever defaulted.

Each run has its own folder under ``build/runs`` (under ``$SIGNOFF_DIR`` when signoff runs the bench), a ``.spiceinit`` that loads ``bsimcmg.osdi`` and sets one thread, and the KLU solver. The maximum time step is 2 ps. One net is also run at 0.5 ps and the difference is reported.

Holding resistance
------------------

Each driver's holding resistance is measured in a transient run, because a static clock leaves one of the flip-flop's latches undetermined. The value is clocked in, then the output is pulled by -10 uA and +10 uA in turn, and the resistance is the slope between the two settled levels. It sets the settling window now, and the quiet-aggressor reduction will use it.

A DC sweep of +-1 uA at the output gives a second determination where the operating point lands in the held state, which for DFFHQNx1_ASAP7_75t_R is QN high. The report gives both, and a test requires them to agree within 10%.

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

A late opposing aggressor can pull a rising victim back across 50% after its first crossing, and the data is valid only from the last one. The stage delay therefore ends at the last crossing (late sense) for opposite aggressors and at the first (early sense) for same-direction aggressors, where the speed-up matters for hold. Quiet runs are measured in both senses, and each push-out subtracts the quiet delay of the same sense. A glitch whose excursion is still above half its peak at either end of the window has no width, and the run fails.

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

The push-out row exists because both stage delays can meet their bound while their difference, the figure a user asks for, is far off. A net that misses any bound is not written as SPEF, and the report names it with its figure.

SPEF
----

The full form of each net is written as SPEF (IEEE 1481) with ``*C_UNIT 1 FF``, ``*R_UNIT 1 KOHM`` and ``*T_UNIT 1 PS``. Each line is a ``*D_NET``, its coupling caps are listed in both nets, and pin capacitance is left out because STA adds it from Liberty. A Verilog netlist of the same cells goes with each file, and OpenSTA links it against the kit's TT Liberty and reads the SPEF with no warning.

Rules for parts not built yet
-----------------------------

- Alignment of delay scenarios refines the shift around the worst sampled point with a fixed number of steps on the reduced net, and the reference gets its own shifts around the victim's 50% crossing, spaced finely enough to resolve the delay bound.
- The worst delay alignment is the smallest stage delay for same-direction aggressors and the largest for opposite ones. With aggressors in both directions both extremes are reported.
- Glitch, delay and capture margin are measured at every victim D pin, branch pins included, in the prediction and the reference, and a branch whose stub misses a bound is kept whole.

Each stands in ``signoff/pending`` until it is built.
