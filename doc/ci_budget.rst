CI budget
=========

CI must end within 60 minutes on a machine of two cores, and we size its sample so that the total stays under 50 minutes, which leaves 10 minutes for machine noise. Every change that adds to CI runs it again on a clean clone pinned to two cores and brings this table up to date.

The run below is ``taskset -c 0,1 .ci/run`` with an empty ``HOME`` on a clean clone of commit c1afd21. It took 1902 s of wall time. The minutes of pytest, of the spec step whole and of the faults whole are those they printed, and the venv row is the time before pytest began. The minutes of each bench and fault are the spans between the first and last file written in its folder under ``build/signoff/crosstalk``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Part
     - Minutes
     - What runs
   * - whole .ci/run
     - 31.7
     - commit c1afd21 on a clean clone pinned to two cores, ending in SIGNOFF PASS
   * - venv and pending list
     - 0.6
     - ``make venv`` into an empty ``build/``, then ``cli pending --check``
   * - pytest
     - 6.5
     - 1081 tests, among them the short ngspice runs of the unit tests
   * - bench glitch
     - 2.0
     - m4_l110_avq and m4_l145_icg
   * - bench delay
     - 5.5
     - m4_l110_avq and m4_l145_icg
   * - bench branch
     - 2.9
     - m4_l135_vbr
   * - bench pair
     - 5.1
     - m4_l85_pair
   * - spec, whole
     - 10.1
     - the four benches, two at a time
   * - fault segment_length_glitch
     - 2.2
     - glitch bench with the planted patch
   * - fault segment_length_pushout
     - 5.5
     - delay bench with the planted patch
   * - fault quiet_grounded_delay
     - 6.5
     - delay bench with the planted patch
   * - fault opposing_sum
     - 8.4
     - pair bench with the planted patch
   * - fault spef_unread
     - 0.9
     - glitch bench with the planted patch
   * - faults run by pytest
     - 0.1 to 0.2 each
     - edge_line_shielded, first_crossing, quiet_grounded_moment, branch_sign, pwl_backwards, no_bisection, bench_failure_dropped
   * - faults, whole
     - 14.5
     - the twelve faults, two at a time

Signoff runs two benches or two faults at a time, each with its workers on the two cores, so the sum of the rows is longer than the wall time.

An earlier pinned run of commit 8299772, before the coupled-net decks set Newton's absolute current tolerance to 10 pA, took 3780 s (63 minutes) and was over the limit. The tolerance shortened the reference runs most, as the method note describes under "Run timeline".

A pinned run of commit 31035df, with the same code as c1afd21, was cut short after its spec step. It took 5.3 minutes for pytest and 7.8 minutes for the spec step on the same host, so a single run gives the order of each part, not its exact length.
