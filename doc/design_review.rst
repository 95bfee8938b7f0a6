Design review
=============

The plan was reviewed before the first circuit, by working concrete failing cases through it.
Each finding below names its severity, the change it caused and the bench or run that covers it
now. Where that bench does not exist yet, the bench that will cover it is named and the row is in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - At ff_cold with a corner spread of 3, codes 0 and 1 straddle 264 ohm with a step of 5.25%
       of 240 ohm, so a row over every step from 216 to 264 ohm fails although the step at
       240 ohm is within budget.
     - The step row judges the two codes that bracket 240 ohm. The reference range is judged
       separately (second review, case 2). A series poly resistor per finger is added if the
       measured step at 240 ohm passes 4.5%.
     - replica bench at every corner (replica_step, replica_monotonic)
   * - 2
     - serious
     - At ff_cold, one-sided quantisation (up to 4.4%) plus offset, ladder, wiring and the copy
       mismatch between search replica and driver add to more than 7%.
     - A half-unit finger (onh) is off in the search replicas and on in the copy and the drivers,
       which centres the quantisation at half a step. The copy term is carried in both budgets.
     - calibrate bench at every corner and over 10 mismatch samples (pull_up_error,
       pull_up_error_mismatch)
   * - 3
     - serious
     - Code 0 is never compared, so a 264 ohm reference at ff_cold raises a false alarm while an
       open or shorted ZQ overwrites good codes.
     - One more comparison at the final code of each search. ALARM only for code 0 still too
       strong or code 63 still too weak, then the pull-down search is skipped and both codes are
       kept.
     - FSM testbench (open, shorted, out-of-range cases), ``make zq-open`` at tt recorded in
       ``doc/runs/zq_open_tt.txt``; the logic bench around the model (pending)
   * - 4
     - minor
     - At 1.98 V the 1.8 V devices and the fastest standard-cell Liberty (1.95 V) are used 30 mV
       beyond their stated range.
     - Stated in the datasheet. The flow keeps extra hold margin at its fast corner.
     - datasheet; flow bench (pending)
   * - 5
     - minor
     - After DONE with the clock running, about 27 flip-flops draw about 6 uA.
     - The state machine's clock is gated after DONE and the comparator strobe follows cmp_en.
     - calibrate bench (idd_idle_ua); flow power report (pending)
   * - 6
     - minor
     - A code update during traffic across 011111 to 100000 with bit skew briefly gives the
       drivers 000000 or 111111.
     - Both codes change on one clock edge, at DONE, and START is given only while the interface
       idles.
     - FSM testbench (one edge at DONE); calibrate bench (``calibrated`` fails on any other
       change)
   * - 7
     - minor
     - Offset and ladder error cancel in the pull-down only where the NMOS replica is linear, and
       the pull-down budget lacked its copy terms.
     - The pull-down budget carries the residue and both copy terms (7.9% against 14%).
     - calibrate bench (pull_down_error, pull_down_error_mismatch)
   * - 8
     - minor
     - The CPU budget left out the planted faults' reruns at every corner.
     - Counted as runs times corners. The CI time is recorded with every change.
     - CI time in ``doc/runs``
   * - 9
     - not confirmed
     - A configuration of kind analog for the drawn core would fail the lock check without a
       locked limits file of its own name.
     - None needed: the lock check applies only where such a locked file exists.
     - ``signoff run signoff/core.toml`` once the core is drawn (pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - START, DONE and ALARM had no handshake. A host holding START high until DONE would see a
       level-sensitive state machine start again and change the codes during traffic, a host
       polling a stale DONE would resume early, and an open reference could leave DONE low.
     - A synchronised rising edge of START begins one run and clears DONE and ALARM. DONE rises
       after every run, with ALARM valid on the same edge. START held high never starts another
       run, and an edge during a run is ignored.
     - FSM testbench (held START, second run, open and shorted reference); the calibrate bench
       holds START high to the end of its run
   * - 2
     - serious
     - No row held the 216 to 264 ohm range at the corners that limit it. A main device of
       255 ohm at ff_cold passes every row and still raises ALARM against a 264 ohm reference.
     - Two binding rows of the project on the replica bench with the half finger off, worse of
       both cells: r_main_ohm at least 264 and r_full_ohm at most 216 at every corner. ff_cold
       binds the main device, and ss_cold (not ss_hot) binds the full code of the pull-up.
     - replica bench (replica_range_main, replica_range_full); the model's run at 216 and
       264 ohm at every corner (pending)
