CI budget
=========

CI must end within 60 minutes on a machine of two cores. We size its sample so that the quiet pinned total stays under 40 minutes, because a loaded host has stretched it by a factor of 1.47 before. Every change that adds to CI runs it again on a clean clone pinned to two cores, once on a quiet host and once beside a loaded one, and brings this table up to date.

The run below is ``taskset -c 0,1 .ci/run`` with an empty ``HOME`` on a clean clone of commit 6908c29, with nothing else running on the host. It took 1087 s of wall time. The minutes of pytest, of the spec step whole and of the faults whole are those they printed, and the venv row is what is left of the wall time. The minutes of each bench and fault are the spans between the first and last file written in its folder under ``build/signoff/crosstalk``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Part
     - Minutes
     - What runs
   * - whole .ci/run
     - 18.1
     - commit 6908c29 on a clean clone pinned to two cores, ending in SIGNOFF PASS
   * - venv and pending list
     - 1.0
     - ``make venv`` into an empty ``build/``, pytest-xdist included, then ``cli pending --check``, and signoff's own start
   * - pytest
     - 7.2
     - 2252 tests over two workers, one a core. One worker runs ``tests/test_tolerance.py`` first, whose reduced glitch_high_fall of m6_l600_vbr at 1 pA holds its core for about seven minutes, and the other every other file
   * - bench glitch
     - 0.4
     - m2_l50
   * - bench delay
     - 1.5
     - m4_l110_avq
   * - bench branch
     - 1.4
     - m4_l135_vbr
   * - bench pair
     - 2.2
     - m4_l85_pair
   * - bench replay
     - 2.3
     - eight driver points, with DFFHQNx1 fitted at 20, 40, 160 and 320 ps and DFFHQNx3 and ICGx2 at 20 and 40 ps
   * - spec, whole
     - 4.2
     - the five benches, two at a time
   * - fault segment_length_glitch
     - 0.4
     - glitch bench with the planted patch
   * - fault segment_length_pushout
     - 1.1
     - delay bench with the planted patch
   * - fault quiet_grounded_delay
     - 0.9
     - delay bench with the planted patch
   * - fault opposing_sum
     - 1.7
     - pair bench with the planted patch
   * - fault rise_fall_swap
     - 1.7
     - replay bench with the planted patch
   * - fault spef_unread
     - 0.5
     - the garbled-SPEF tests of ``tests/test_cli.py``, on a clean copy and with the planted patch
   * - fault guard_left_out
     - 0.7
     - the characterisation and one run of m6_l600_vbr through pytest, on a clean copy and with the planted patch
   * - faults run by pytest
     - see right
     - 0.1 to 0.2 each: edge_line_shielded, first_crossing, quiet_grounded_moment, branch_sign, pwl_backwards, no_bisection, bench_failure_dropped
   * - faults, whole
     - 5.7
     - the fourteen faults, two at a time


Signoff runs two benches or two faults at a time, each with its workers on the two cores, so the sum of the rows is longer than the wall time. A fault given as a command also runs that command on a clean copy first.

The run leaves 21.9 minutes under the 40 minute mark for the Liberty sample and the linear bench that come next. The capture thresholds added 165 tests and no bench. Their ngspice runs are one bisection of DHLx1, two single glitch runs, and the short nets' runs and direct runs of the capture command's tests, which the second pytest worker takes beside the tolerance test, so the pytest time is still set by that test.

On clean clones of commits 591e99e and c9b9f34, which add the capture step with its tests, the same command shared the host with ``make proof`` on the other six cores. It took 1549 s (25.8 minutes) on 591e99e, with 10.2 minutes of pytest, 5.6 of the spec step and 9.1 of the faults, and 1501 s (25.0 minutes) on c9b9f34, with 9.1, 6.3 and 8.7. Both ended in SIGNOFF PASS.

The capture verdict's allowance and the sweep of the capturing edge add 40 tests and no bench. Their ngspice runs are one reference run and one direct run of SDFHx2 on a 40 um net, and eleven direct runs a pin in place of one in the capture command's tests. On a clean clone of commit b471e1d, which adds them, the same command shared the host with ``make proof`` on the other six cores. It took 1428 s (23.8 minutes), with 10.8 minutes of pytest (2293 tests), 5.3 of the spec step and 6.7 of the faults, and ended in SIGNOFF PASS. A pinned run of commit 2939dc8, whose code is that of b471e1d, took 1353 s (22.6 minutes) on a quiet host, with 9.6 minutes of pytest, 4.2 of the spec step and 8.0 of the faults, and ended in SIGNOFF PASS. It leaves 17.4 minutes under the 40 minute mark.

The histories of D add 40 tests and no bench. Their ngspice runs are two launched runs of m4_l20, and three histories in place of one in the direct runs of the capture command's tests. On a clean clone of commit 060268d, which adds them, the same command shared the host with ``make proof`` on the other six cores. It took 808 s (13.5 minutes), with 6.8 minutes of pytest (2333 tests), 2.5 of the spec step and 3.7 of the faults, and ended in SIGNOFF PASS. Every part ran faster than in the quiet run of 2939dc8, so the host itself was faster that day. A pinned run of commit 4f86a28, whose code is that of 060268d, took 733 s (12.2 minutes) on a quiet host, with 6.2 minutes of pytest, 2.1 of the spec step and 3.5 of the faults, and ended in SIGNOFF PASS. It leaves 27.8 minutes under the 40 minute mark.

Three changes before the capture step brought CI down from the runs of af5ae81 below, and none of them leaves a test, bench, fault or sample point out or moves a bound.

- pytest runs over one worker a core (pytest-xdist). Each worker keeps to one core, has a build folder of its own and takes whole files, and the file of the Newton tolerance test goes first, so its run of m6_l600_vbr at 1 pA holds one core while the other worker takes every other file.
- The characterisation of the cells of both net sets runs once a pytest run and worker, not once a module.
- The net decks keep ngspice's own limit of each gmin step, and the driver decks both of its iteration limits, which ``doc/method.rst`` gives under "Run timeline". The benches run the nets and points given under Sample below, as before.

Before these changes, pytest alone, pinned to two cores on a clean clone of af5ae81 on the day of the quiet run of 5ef6c52, with the benches of af5ae81 running on two other cores, took 794 s for 2055 tests, of which the Newton tolerance test took 437 s.

On a clean clone of commit 6e24d78, whose code differs from 5ef6c52 only in the ``.measure`` check's test of its RC, with five tests fewer, the same command shared the host with ``make proof`` on the other six cores. It took 1537 s (25.6 minutes), with 8.9 minutes of pytest, 5.9 of the spec step and 9.9 of the faults, and ended in SIGNOFF PASS.

Sample
------

Each net bench runs one proof net, and each fault of a bench runs on the same net, so a bench's net must be one on which its faults are caught.

- The glitch bench runs m2_l50, the shortest proof net. With the segment-length patch applied to the code of commit 697a2f7, its glitch error was 6.65% of VDD, over the bound of 3.
- The delay bench runs m4_l110_avq. The grounded-quiet-line fault needs a switching victim beside a reduced quiet line, and on the shorter m3_l65_avq the same patch reached only 0.873 of the delay bound (code of commit 697a2f7), so it would not be caught there.
- The branch bench runs m4_l135_vbr, the shortest proof net with a branch on its victim.
- The pair bench runs m4_l85_pair. The shorter m7_l65_pair also catches the opposing-sum fault (6.81% of VDD, code of commit 697a2f7), but in the first round of a run of the whole proof set on commit 826fa3f, which stopped in its second round, its runs took 459 s of CPU against 421 s for m4_l85_pair, so it would not shorten CI.
- The replay bench runs no net. Its eight points drive every driver at its max_capacitance, where the swapped-resistance fault moves each driver's delay most, at a clock slew of 28.28 ps between the grid's 20 and 40 ps, whose runs are short. One DFFHQNx1 point at 226.27 ps and 32.583 fF lies in the last interval of both axes and adds the runs at 160 and 320 ps. In the run of 4f08844, the fault took the bench's worst delay ratio to 3.24, and the two edges of each driver at its max_capacitance gave delay ratios of at least 2.33 (DFFHQNx1), 1.88 (DFFHQNx3) and 2.83 (ICGx2).

Earlier runs
------------

The quiet run of commit 5ef6c52 took 1190 s (19.8 minutes), with 0.8 minutes for the venv and the pending list, 7.2 of pytest (2087 tests), 4.8 of the spec step and 7.1 of the faults. Its benches took 0.4 (glitch), 1.5 (delay), 1.6 (branch), 2.5 (pair) and 2.8 (replay) minutes.

The quiet run of commit 4f08844 took 1996 s (33.3 minutes), with 1.0 minute for the venv and the pending list, 12.8 of pytest (1881 tests), 7.4 of the spec step and 12.1 of the faults. Its benches took 0.4 (glitch), 2.7 (delay), 1.9 (branch), 5.0 (pair) and 3.7 (replay) minutes, and its bench faults 0.4 (segment_length_glitch), 2.5 (segment_length_pushout), 2.6 (quiet_grounded_delay), 5.7 (opposing_sum), 0.7 (spef_unread), 3.1 (rise_fall_swap) and 0.9 (guard_left_out) minutes.

The same command on a clean clone of commit 57220e1, which adds to 4f08844 the comparison of the driver runs at both Newton current tolerances, shared the host with ``make proof`` on the other six cores. It took 2377 s (39.6 minutes), with 15.3 minutes of pytest, 9.9 of the spec step and 13.6 of the faults, so the loaded host stretched it by a factor of 1.19.

On a clean clone of commit ad45362, which adds the CharLib comparison with its tests and the plain point deck with six short ngspice runs, the same command shared the host with ``make proof`` on the other six cores. It took 2611 s (43.5 minutes), with 17.1 minutes of pytest, 11.3 of the spec step and 14.1 of the faults.

A pinned run of commit a09b1fc, whose tests and benches are those of ad45362, took 2704 s (45.1 minutes) on a host with nothing else running, with 16.4 minutes of pytest, 12.2 of the spec step and 15.4 of the faults. It is over the 40 minute mark. Its net benches ran the same nets as the run of 4f08844 and took 0.6 (glitch), 4.0 (delay), 3.0 (branch) and 8.5 (pair) minutes, against 0.4, 2.7, 1.9 and 5.0 in that run, so the host ran about 1.5 times slower than in the run of 4f08844. The change itself added under a minute to pytest, and about a second to the start of every command, which liberty-parser and sympy took on import until the CharLib modules were imported by the charlib command alone. With that import moved, a pinned run of commit dee9922 on a quiet host took 2648 s (44.1 minutes), with 16.4 minutes of pytest, 11.1 of the spec step and 15.6 of the faults. A pinned run of commit af5ae81 on a quiet host took 2441 s (40.7 minutes), with 16.6 minutes of pytest, 10.2 of the spec step and 12.9 of the faults.

A pinned run of commit ca23884, whose code adds to 57220e1 the clock gate's longer lead and one refinement limit, took 2412 s (40.2 minutes) on a host with nothing else running, with 16.7 minutes of pytest, 10.1 of the spec step and 12.8 of the faults. Every part ran slower than in the run of 4f08844 above, the benches by about a third, so the host itself was slower. It passed the 40 minute mark, so the driver tests were cut to one clock slew: 39 transistor runs of the three drivers in place of 78, and no replay of their own at 28.28 ps, which the replay bench runs.

The same command on a clean clone of commit b0f9387, before the driver models, took 997 s (16.6 minutes) on a quiet host, with 7.8 minutes of pytest, 3.4 of the spec step and 5.1 of the faults. On a clean clone of commit 58cebfd, whose code differs from b0f9387 only in the text of a failed run in the tolerance report and a comment, beside ``make studies`` on the other six cores, it took 1203 s (20.1 minutes), with 9.2 minutes of pytest, 4.7 of the spec step and 5.8 of the faults, so the loaded host stretched it by a factor of 1.21.

A pinned run of commit f782682 on a quiet host, with twelve faults and without the tolerance test on m6_l600_vbr, took 1716 s (28.6 minutes), with 9.6 minutes of pytest, 8.4 of the spec step and 9.9 of the faults. Two pinned runs of the same sample beside ``make proof`` on the other six cores took 1851 s on commit eb72b12 and 2528 s (42.1 minutes) on commit 20f7d1d. The runs of b0f9387 and 58cebfd were faster on every part, the benches by about half, on a host whose nets also ran faster in ``make run`` and ``make studies`` than in the earlier runs that ``doc/method.rst`` quotes.

A pinned run of commit c1afd21, with two nets in each of the glitch and delay benches, took 1902 s (31.7 minutes), with 6.5 minutes of pytest, 10.1 of the spec step and 14.5 of the faults.

A pinned run of commit 8299772, before the coupled-net decks set Newton's absolute current tolerance to 10 pA, took 3780 s (63 minutes) and was over the limit. The tolerance shortened the reference runs most, as the method note describes under "Run timeline".
