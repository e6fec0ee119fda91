CI budget
=========

CI must end within 60 minutes on a machine of two cores. We size its sample so that the quiet pinned total stays under 40 minutes, because a loaded host has stretched it by a factor of 1.47 before. Every change that adds to CI runs it again on a clean clone pinned to two cores, once on a quiet host and once beside a loaded one, and brings this table up to date.

The run below is ``taskset -c 0,1 .ci/run`` with an empty ``HOME`` on a clean clone of commit b0f9387, with nothing else running on the host. It took 997 s of wall time. The minutes of pytest, of the spec step whole and of the faults whole are those they printed, and the venv row is what is left of the wall time. The minutes of each bench and fault are the spans between the first and last file written in its folder under ``build/signoff/crosstalk``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Part
     - Minutes
     - What runs
   * - whole .ci/run
     - 16.6
     - commit b0f9387 on a clean clone pinned to two cores, ending in SIGNOFF PASS
   * - venv and pending list
     - 0.3
     - ``make venv`` into an empty ``build/``, then ``cli pending --check``
   * - pytest
     - 7.8
     - 1264 tests, among them the short ngspice runs of the unit tests and the reduced glitch_high_fall of m6_l600_vbr at both Newton current tolerances, whose run at the default takes about 4 minutes of CPU
   * - bench glitch
     - 0.4
     - m2_l50
   * - bench delay
     - 1.8
     - m4_l110_avq
   * - bench branch
     - 1.2
     - m4_l135_vbr
   * - bench pair
     - 1.8
     - m4_l85_pair
   * - spec, whole
     - 3.4
     - the four benches, two at a time
   * - fault segment_length_glitch
     - 0.3
     - glitch bench with the planted patch
   * - fault segment_length_pushout
     - 1.9
     - delay bench with the planted patch
   * - fault quiet_grounded_delay
     - 1.7
     - delay bench with the planted patch
   * - fault opposing_sum
     - 2.9
     - pair bench with the planted patch
   * - fault spef_unread
     - 0.4
     - glitch bench with the planted patch
   * - fault guard_left_out
     - 0.5
     - the characterisation and one run of m6_l600_vbr through pytest, with the planted patch
   * - faults run by pytest
     - 0.1 each
     - edge_line_shielded, first_crossing, quiet_grounded_moment, branch_sign, pwl_backwards, no_bisection, bench_failure_dropped
   * - faults, whole
     - 5.1
     - the thirteen faults, two at a time

Signoff runs two benches or two faults at a time, each with its workers on the two cores, so the sum of the rows is longer than the wall time.

The same command on a clean clone of commit 58cebfd, whose code differs from b0f9387 only in the text of a failed run in the tolerance report and a comment, shared the host with ``make studies`` on the other six cores. It took 1203 s (20.1 minutes), with 9.2 minutes of pytest, 4.7 of the spec step and 5.8 of the faults, so the loaded host stretched it by a factor of 1.21.

Sample
------

Each bench runs one proof net, and each fault of a bench runs on the same net, so a bench's net must be one on which its faults are caught.

- The glitch bench runs m2_l50, the shortest proof net. With the segment-length patch applied to the code of commit 697a2f7, its glitch error was 6.65% of VDD, over the bound of 3.
- The delay bench runs m4_l110_avq. The grounded-quiet-line fault needs a switching victim beside a reduced quiet line, and on the shorter m3_l65_avq the same patch reached only 0.873 of the delay bound (code of commit 697a2f7), so it would not be caught there.
- The branch bench runs m4_l135_vbr, the shortest proof net with a branch on its victim.
- The pair bench runs m4_l85_pair. The shorter m7_l65_pair also catches the opposing-sum fault (6.81% of VDD, code of commit 697a2f7), but in the first round of a run of the whole proof set on commit 826fa3f, which stopped in its second round, its runs took 459 s of CPU against 421 s for m4_l85_pair, so it would not shorten CI.

Earlier runs
------------

A pinned run of commit f782682 on a quiet host, with twelve faults and without the tolerance test on m6_l600_vbr, took 1716 s (28.6 minutes), with 9.6 minutes of pytest, 8.4 of the spec step and 9.9 of the faults. Two pinned runs of the same sample beside ``make proof`` on the other six cores took 1851 s on commit eb72b12 and 2528 s (42.1 minutes) on commit 20f7d1d. The runs of b0f9387 and 58cebfd were faster on every part, the benches by about half, on a host whose nets also ran faster in ``make run`` and ``make studies`` than in the earlier runs that ``doc/method.rst`` quotes.

A pinned run of commit c1afd21, with two nets in each of the glitch and delay benches, took 1902 s (31.7 minutes), with 6.5 minutes of pytest, 10.1 of the spec step and 14.5 of the faults.

A pinned run of commit 8299772, before the coupled-net decks set Newton's absolute current tolerance to 10 pA, took 3780 s (63 minutes) and was over the limit. The tolerance shortened the reference runs most, as the method note describes under "Run timeline".
