CI budget
=========

CI must end within 60 minutes on a machine of two cores, and we size its sample so that the total stays under 50 minutes, which leaves 10 minutes for machine noise. Every change that adds to CI runs it again on a clean clone pinned to two cores and brings this table up to date.

The run below is ``taskset -c 0,1 .ci/run`` with an empty ``HOME`` on a clean clone of commit f782682, with nothing else running on the host. It took 1716 s of wall time. The minutes of pytest, of the spec step whole and of the faults whole are those they printed, and the venv row is what is left of the wall time. The minutes of each bench and fault are the spans between the first and last file written in its folder under ``build/signoff/crosstalk``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Part
     - Minutes
     - What runs
   * - whole .ci/run
     - 28.6
     - commit f782682 on a clean clone pinned to two cores, ending in SIGNOFF PASS
   * - venv and pending list
     - 0.6
     - ``make venv`` into an empty ``build/``, then ``cli pending --check``
   * - pytest
     - 9.6
     - 1220 tests, among them the short ngspice runs of the unit tests
   * - bench glitch
     - 0.5
     - m2_l50
   * - bench delay
     - 4.0
     - m4_l110_avq
   * - bench branch
     - 2.9
     - m4_l135_vbr
   * - bench pair
     - 5.0
     - m4_l85_pair
   * - spec, whole
     - 8.4
     - the four benches, two at a time
   * - fault segment_length_glitch
     - 0.6
     - glitch bench with the planted patch
   * - fault segment_length_pushout
     - 4.2
     - delay bench with the planted patch
   * - fault quiet_grounded_delay
     - 3.9
     - delay bench with the planted patch
   * - fault opposing_sum
     - 5.2
     - pair bench with the planted patch
   * - fault spef_unread
     - 0.7
     - glitch bench with the planted patch
   * - faults run by pytest
     - 0.1 each
     - edge_line_shielded, first_crossing, quiet_grounded_moment, branch_sign, pwl_backwards, no_bisection, bench_failure_dropped
   * - faults, whole
     - 9.9
     - the twelve faults, two at a time

Signoff runs two benches or two faults at a time, each with its workers on the two cores, so the sum of the rows is longer than the wall time.

Two earlier pinned runs, whose code differed from this one only by a shared writer of two report tables and three tests of the run command, shared the host with ``make proof`` on the other six cores. On commit eb72b12 the run took 1851 s (30.9 minutes), and on commit 20f7d1d 2528 s (42.1 minutes), with 13.7 minutes of pytest, 13.4 of the spec step and 14.2 of the faults. Those two ran the same code, so the spread between them comes from the host.

Sample
------

Each bench runs one proof net, and each fault of a bench runs on the same net, so a bench's net must be one on which its faults are caught.

- The glitch bench runs m2_l50, the shortest proof net. With the segment-length patch applied to the code of commit 697a2f7, its glitch error was 6.65% of VDD, over the bound of 3.
- The delay bench runs m4_l110_avq. The grounded-quiet-line fault needs a switching victim beside a reduced quiet line, and on the shorter m3_l65_avq the same patch reached only 0.873 of the delay bound (code of commit 697a2f7), so it would not be caught there.
- The branch bench runs m4_l135_vbr, the shortest proof net with a branch on its victim.
- The pair bench runs m4_l85_pair. The shorter m7_l65_pair also catches the opposing-sum fault (6.81% of VDD, code of commit 697a2f7), but in the first round of a run of the whole proof set on commit 826fa3f, which stopped in its second round, its runs took 459 s of CPU against 421 s for m4_l85_pair, so it would not shorten CI.

Earlier runs
------------

A pinned run of commit c1afd21, with two nets in each of the glitch and delay benches, took 1902 s (31.7 minutes), with 6.5 minutes of pytest, 10.1 of the spec step and 14.5 of the faults.

A pinned run of commit 8299772, before the coupled-net decks set Newton's absolute current tolerance to 10 pA, took 3780 s (63 minutes) and was over the limit. The tolerance shortened the reference runs most, as the method note describes under "Run timeline".
