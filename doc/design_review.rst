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
       ``doc/runs/zq_open_tt.txt``; the logic bench around the model with the reference open,
       shorted, at 216 and 264 ohm at the parameters of all four corners (logic_failures); the
       model bench (model_range_216_264, model_alarm_open_shorted)
   * - 4
     - minor
     - At 1.98 V the 1.8 V devices and the fastest standard-cell Liberty (1.95 V) are used 30 mV
       beyond their stated range.
     - Stated in the datasheet. The flow keeps extra hold margin at its fast corner.
     - datasheet (Operating range); flow bench with 0.3 ns of hold margin at the ff 1.95 V
       Liberty (flow_slack_fast)
   * - 5
     - minor
     - After DONE with the clock running, about 27 flip-flops draw about 6 uA.
     - The state machine's clock is gated after DONE and the comparator strobe follows cmp_en.
     - calibrate bench (idd_idle_ua); the flow bench's power run with the gate's enable at 0
       (idle_current_ua, in the datasheet)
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
     - replica bench (replica_range_main, replica_range_full); the model bench's sweep from 216
       to 264 ohm at every corner (model_range_216_264)

Review of the first circuit
---------------------------

The netlists and the calibrate waveforms of the first circuit at tt, ss_cold and ff_cold (vsen,
vrefs, ZQ, npd, cmp and the supply current) were read for faults that the rows did not show.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - moderate
     - At ss_cold both gates of each sense transmission gate have little overdrive at 0.81 V, so
       vsen follows npd with a time constant of about 33 ns. The deciding strobe, 150 ns after a
       code change, still sees about 0.5 mV of the previous trial, and the first strobe of a bit
       about 9 mV. The comment on the gate gave 2 kohm.
     - Every sense gate is now nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt 24/0.75, 2.9 kohm at
       0.81 V at ss_cold (68 kohm before; DC runs of rawl_sense alone, schematic, in
       ``doc/runs/sense_residue.rst``). The pfet is longer than the kit's minimum to keep the
       off gate's leakage from npd small at ss_hot and ff, 85 C.
     - calibrate bench, project rows sense_residue_pull_up and sense_residue_pull_down (0.1 mV)
       at every corner; ``doc/runs/sense_residue.rst`` at ss_cold before and after
   * - 2
     - moderate
     - The comparator's SR latch powers up at its metastable point, draws about 30 uA until the
       first strobe and gives an undefined output.
     - The latch's q gate is a three-input NOR with the inverted enable, so the latch rests at
       out = 0 while en is low.
     - calibrate bench, project row idle_current_before_start (1 uA) at every corner, read from
       the transient after reset release
   * - 3
     - moderate
     - The replica and offset decks compute their own figures in ngspice's control language, and
       no committed test held them to a known answer.
     - Each deck runs in ngspice on stand-in cells from ``tests/cases`` with known answers:
       replica cells with known resistance per code, with their values exchanged between the
       cells, with two codes swapped and without a bracket at 240 ohm; comparators with offsets
       of +3 mV and -3 mV and unequal rising and falling delays in both orders, and one that
       never decides. The new ladder deck has the same kind of test.
     - ``tests/test_decks.py``
   * - 4
     - minor
     - res_high_po was drawn at W = 3.5 um in the ladder and 0.5 um in the comparator's loads,
       widths that the PDK does not characterise.
     - The ladder's units are 5.73 um by 60 um and the loads 0.69 um by 38.75 um. The bias
       resistors were already 0.35 um.
     - offset and calibrate benches at every corner; ladder rows of ``signoff/core.toml``
   * - 5
     - minor
     - The plan's replica budget assumed a corner spread near 3 with ss_hot weakest, and the tool
       notes lacked the 32-bit port limit of the Icarus shim of d_cosim and the wnflag option.
     - The plan's replica budget now carries the measured spreads (1.77 and 2.33, ss_cold
       weakest for the pfet) and the tool notes carry both facts.
     - the plan's Replica budget section; the tool notes

Review of the layout, model, logic-bench and flow sections of the plan
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - The logic bench expected both codes to be the last code at or below 1/R_ZQ, but the
       pull-down is set against copy B at the pull-up code with its half finger. At tt with
       R_ZQ = 241 ohm, B at code 16 gives 4.189 mS and C ends at code 20, where 1/R_ZQ gives 19.
     - The bench's expectation scans all 64 codes with the model's own decisions, the
       pull-down against V_npd with B at the expected pull-up code and h = 1.
     - logic bench (logic_failures) at tt, with its reference runs repeated at the other three
       corners' parameters; ``tests/test_logic.py`` runs it on the design and on fifteen
       state-machine mutants, each caught, and the reset test on one more
   * - 11
     - serious
     - A slip in a replica or the comparator moves the model's parameters and the transistors
       together, so model_agreement cannot catch it.
     - The model fault is judged on a figure of the model: a main device of 24 fingers in
       rawl_preplica makes the model raise ALARM at 216 ohm at ss_cold.
     - model bench, project row model_range_216_264 at every corner, with the fault
       ``tests/faults/preplica_main33.patch`` (33 of 41 unit legs since the replicas were redrawn
       on the unit leg; 24 of 28 fingers before) as a ``[[fault]]`` of ``signoff/rawl.toml``
   * - 12
     - serious
     - An input pair row A B B A A B B A gives one side three drain strips, two at the row's
       ends, and the other two, which turns the latch's kickback into offset. End dummies that
       share a drain strip are kept by LVS or load one side.
     - The pair is drawn as A A B B B B A A on one diffusion (S D_A S D_B S D_B S D_A S) with
       an end dummy on each side whose diffusions both sit on the tail. The dummies' gates are
       on the tail too, because the sign-off drops a dummy only when its drain, gate and source
       share one net.
     - ``layout/rawl_comparator.py``; lvs and the extracted offset row of ``signoff/core.toml``
   * - 13
     - moderate
     - One via missing from an array as the layout fault still connects, passes LVS and moves
       no figure of a capacitance-only extraction.
     - The layout fault changes connectivity: ``tests/faults/core_pair_drain.patch`` moves the
       drain strip shared by the two right-hand A fingers onto the pre_p track.
     - ``[[fault]]`` of ``signoff/core.toml``, caught by lvs
   * - 14
     - minor
     - Idle logic current under 1 uA cannot hold, since the reset and START synchronisers and
       the clock gate's latch keep clocking at 10 MHz (about 1.3 uA).
     - The budget is about 2 uA, measured with the clock enable held at 0.
     - the flow bench's power run on the routed block at the typical Liberty, with the gate's
       enable held at 0 and static inputs (idle_current_ua, in the datasheet). The clock tree's
       ungated part is built of the smallest clock buffers with no latency balancing, because
       the stock tree's clkbuf_16 cells alone drew about 9 uA in idle.

Review of the signed-off macro
------------------------------

The signed-off macro was reviewed from a clean-clone CI run, the run decks, the netlists, the
layout plot and the calibrate waveforms at ff, 85 C and 1.98 V. Its five findings are numbered
1 to 5. Findings 21 and 26 of the plan's review of the replica and sense-gate layout keep their
numbers and are listed here with the layout that answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - moderate
     - At ff, 85 C and 1.98 V with a 264 ohm reference the pull-up search ends at code 0. The
       final comparison at code 1 sees ZQ 1.5 mV above OVDD/2 and code 0 is 20.5 mV below, so
       the driver is 267.7 ohm (+1.4%) and correct, but the range has no code left there and a
       one-step tracking update could not follow further drift (calibrate waveforms of the CI
       run of 6ca32d0 at that crossing, schematic replicas).
     - The pull-up's main device is 28 fingers. At that crossing 264 ohm gives code 1 and
       216 ohm code 8 (model, ``signoff run signoff/crossing.toml`` of the d5d0df1 tree), and
       code 63 stays 208.2 ohm at ss_cold (extracted, ``signoff run signoff/core.toml`` of the
       same tree). The model fault is now the
       main device's four-finger part left out, 24 of 28 fingers.
     - model bench, project row model_saturated_codes at every corner (``signoff/rawl.toml``) and
       at ff_hot_1v98 (``signoff/crossing.toml``, with model_range_216_264); the model fault,
       now ``tests/faults/preplica_main33.patch``
   * - 2
     - minor
     - Three rows of ``signoff/pending`` recorded statements of the plan that the built design
       contradicts: the res_high_po length that Magic extracts, the gates of the input pair's
       end dummies, and the pull-up main device's finger count.
     - The plan now states the marker's length, dummies with their gates on the tail and the
       28-finger main device with its 24-finger fault. The three rows are removed.
     - lvs and ladder_vref_error in ``signoff/core.toml``; replica_range_main in
       ``signoff/crossing.toml``; the model fault
   * - 3
     - moderate
     - pu_error_pct, pd_error_pct, idd_avg_ma and idd_idle_ua of the calibrate deck had no
       stand-in test, so a factor of 2, a swapped sign or a current window in the wrong place
       would pass. Writing the tests showed that the deck printed the driver errors of the
       reset codes when DONE never rose.
     - Known-answer tests on stand-in drivers of 252 and 230.4 ohm and of 228 and 249.6 ohm,
       with a supply load known before START, during the run and after DONE. The driver figures
       are printed only when DONE is high at the read.
     - ``tests/test_decks.py``
   * - 4
     - minor
     - The comparator's netlist called the input pair an abba row, while the drawn row is
       A A B B B B A A.
     - Comment corrected.
     - lvs of ``layout/rawl_comparator.py``
   * - 5
     - minor
     - ``layout/core.py`` held 896 lines for two cells with two sets of drawing functions
       (centred strips and vias for the comparator, cut arrays, tap blocks and switch rows for
       the ladder), a poor base for three more cells.
     - One klayout.db script a cell and ``layout/primitives.py`` with one set of drawing
       functions. The ladder's taps, resistor heads, switch rows and ports are drawn with the
       comparator's functions. The comparator's GDS is XOR-identical to the one before the
       split, and the ladder's passes DRC and LVS with its rows rerun.
     - ``signoff/core.toml`` (drc, lvs, ladder_vref_error, ladder_vref_error_mismatch)
   * - 21
     - moderate
     - Per-contact resistance (Magic's 585 ohm a p-diffusion contact) is not simulated and was
       held to push code 63 past 216 ohm at ss_cold. The kit's model carries rdsw, fitted on
       contacted devices, so adding Magic's figure counts the contacts twice, but the model
       holds only if every finger is contacted as it was fitted.
     - Every replica strip carries licons at full density, 0.04 um from its ends (two on a
       0.6 um pfet finger, one on a 0.5 um nfet finger). The shared straps are met3 and met4
       bands joined by via3 over their whole area, 0.35 to 0.38 ohm from the farthest strip to
       the pin, computed by hand from the drawn geometry of d5d0df1 because the extraction holds
       no resistance.
     - replica rows on each extracted cell in ``signoff/core.toml``; strap figures in the
       datasheet
   * - 26
     - minor
     - The model fault's patch removed two parts of a 29-finger main device; replica end dummies
       must end on a source strip; alternate slots do not fold into rows of 94 fingers; the
       sense cell's dummy adds junction to vrefs.
     - Model fault of 24 of 28 fingers, patched in the netlist and the layout alike. Three rows
       of one finger width, every leg above 2 placed in groups of four symmetric about the
       array's centre in rows and columns, leg 2 and the half pair in the centre row, every row
       starting and ending on a source strip with a shorted dummy. The vrefs excess is stated
       in the datasheet.
     - ``[[fault]]`` entries of ``signoff/rawl.toml``; lvs in ``signoff/core.toml``


Review of the tracking mode
---------------------------

Findings 18 to 26 of the RAWL plan review concern the background tracking mode and the drawn
replicas. Finding 21 concerns the replica layout and is answered in the review of the
signed-off macro above. Finding 26 is answered there too.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - serious
     - A window started on the level of a two-flop-synchronised UPD_ACK sees a stale grant for
       two edges after the controller drops UPD_ACK, so back-to-back requests calibrate during
       traffic. A window started on UPD_ACK's edge misses a low pulse shorter than a period
       and hangs with UPD_REQ high.
     - Four-phase handshake: UPD_REQ rises only once the synchronised UPD_ACK has been seen low
       since UPD_REQ was last high, and a window needs both high. Building it showed that a
       request withdrawn by TRACK must also clear that record (``doc/failures.rst``).
     - logic bench, with a controller that grants after 0 to 3 cycles, releases after 0 to
       5, and gives UPD_ACK low pulses of 40 ns; mutants ``fsm_stale_grant`` and
       ``fsm_withdrawn_grant``, each caught (``tests/test_logic.py``)
   * - 19
     - serious
     - From a held code 63 the trial c + 1 wraps to 000000, reads not too strong and moves the
       code from 63 to 0.
     - Codes stay in 0 to 62. From a held 62, code 63 not too strong raises ALARM and keeps the
       codes; from a held 0, code 0 too strong does the same. SAT is high at 0 or 62.
     - logic bench cases at held codes 0, 1, 61 and 62 of each search, and a reference drifted
       to each end; mutants ``fsm_track_wrap``, ``fsm_track_two_steps`` and
       ``fsm_sat_stuck_low``, each caught
   * - 20
     - serious
     - The 16-edge budget counted the grant's synchroniser as 2 edges where START's takes 3,
       so a wake of 4 gave 17.
     - Wake of 2 edges, 15 in all: 3 for the synchroniser and window start, 2 wake, 8 for the
       comparisons, 1 release and 1 end.
     - track bench, row track_short_edges at every corner: 15 edges (``signoff sim
       signoff/rawl.toml track`` at 9b4765f); the logic bench's window lengths of 11, 13 and 15
       edges; the change of the comparator's reference from the first to the last deciding
       strobe of each window, row track_vref_settling
   * - 22
     - serious
     - A drift-record row of "within 1 LSB of a full calibration at every instant" fails at
       ss_hot, where one pull-up step moves the pull-down target by about 1.24 steps.
     - The drift record is judged as each short calibration ends, the pull-up against a full
       calibration and the pull-down against a search against copy B at the tracked pull-up
       code.
     - model bench, rows model_tracking_pull_up, model_tracking_pull_down and
       model_tracking_alarms at every corner of ``signoff/rawl.toml`` and at the crossing of
       ``signoff/crossing.toml``; 421 short calibrations over -20 to 85 C and back, with
       parameters from replica and offset runs at -20, 27 and 85 C
   * - 23
     - moderate
     - "START during a window runs a full calibration" contradicted "a START edge during a
       calibration is ignored", and a dropped edge left DONE high from the previous run.
     - A START edge during a window or while UPD_REQ waits clears DONE at once and is latched;
       the full calibration runs after the window, or at once while UPD_REQ waits. During a
       full calibration START is still ignored.
     - logic bench, START at every edge from the grant to one edge past the window, and during
       the following full calibration
   * - 24
     - moderate
     - A +5% reference step needs about four pull-down moves at ss_hot and a transient 3.5
       times as long as the calibrate deck's.
     - A step of +2.5%.
     - track bench at every corner: the tracked codes equal the full calibration's after the
       step (row track_distance). At ss_hot the pull-down needs three moves, not the plan's two,
       so the bench runs four windows. In ``.ci/run`` at commit 5d29794 its run took 151 to
       163 s a corner against 54 to 57 s for the calibrate deck, 2.80 to 2.96 times at each
       corner (the run files' times, with other runs sharing the cores), within the plan's
       three times but with little margin
   * - 25
     - moderate
     - A plain 19-bit interval counter at 10 MHz draws about 4.3 uA.
     - The counter's four low bits run on the tracking clock and its 15 upper bits on a second
       kit clock gate opened by the low bits' carry.
     - flow bench's power runs (``flow/sta.tcl``): 3.40 uA with TRACK low and 7.16 uA with
       TRACK high between short calibrations, run on commit 91865fe. The plan's estimate of
       under 4 uA with TRACK high is not met, because it left out the SHORT_START and UPD_ACK
       synchronisers and the tracking clock's own buffers (datasheet, State machine)

Review of the analog top
------------------------

Findings 27 to 31 of the RAWL plan review concern the drawn analog top, rawl_analog. All five
are serious, and each has a row or a recorded run of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - serious
     - rawl_analog listed with its layout in ``signoff/rawl.toml`` is simulated flat, so the
       calibrate deck no longer holds rawl_comparator and the pull-up and pull-down rows tied to
       that cell cannot run.
     - ``signoff/rawl.toml`` and ``signoff/crossing.toml`` keep the five leaf cells. The drawn
       top is listed in ``signoff/core.toml`` only, where the calibrate deck runs on it.
     - rows top_pull_up_error and top_pull_down_error at every corner of
       ``signoff/core.toml``; the rows of ``signoff/rawl.toml`` are unchanged
   * - 28
     - serious
     - Dropping rza, rnb and rnc with the wire estimates leaves the wiring deck reading devices
       that do not exist, and the model bench fails at every corner.
     - The three search-current straps are drawn as sky130_fd_pr__res_generic_m4 under the
       metal4 resistor marker and stay in the schematic. The wiring deck measures each by a
       forced current between the named nets on either side.
     - model bench in CI; lvs of rawl_analog in ``signoff/core.toml`` (429 devices and 29
       ports, the three straps among them, in ``.ci/run`` at commit fe5ae35)
   * - 29
     - serious
     - A top row on the sense residue cannot fail, and a capacitance-only extraction never
       simulates the routes' series resistance in the loop.
     - The top's rows judge the pull-up and pull-down errors of the whole extracted macro and
       the drawn straps' shift of both balances from a DC deck.
     - rows top_pull_up_error, top_pull_down_error, top_strap_shift_pull_up and
       top_strap_shift_pull_down at every corner of ``signoff/core.toml``
   * - 30
     - serious
     - The integrator's route from the ZQ pin to the bond pad carries the search current inside
       the loop, and 300 um of metal3 would add about 2%. A separate sense pin only changes
       the sign.
     - The macro abuts its ZQ pad. The datasheet asks for at most 0.5 ohm from the ZQ pin to
       the bond pad and no series resistor in the pad's protection.
     - ``make zq-route``, the calibrate deck on the drawn top with 2 ohm in ZQ
       (``doc/runs/zq_route_tt.txt``)
   * - 31
     - serious
     - vref is made against the macro's VSS while the reference returns to board ground, so
       10 mV between them moves the pull-up by about -1.2% at 1.62 V, and the pull-down with
       it.
     - A term in the error budget. The ladder's VSS has its own strap that carries only the
       ladder's current, and the datasheet states the sensitivity and the routing rule for VSS.
     - ``make ground-offset``, the calibrate deck on the drawn top at ss_hot with 10 mV of
       ground offset (``doc/runs/ground_offset_ss_hot.txt``)

The drawn floorplan departs from the plan's in two places. B is placed beside C, mirrored, and
not above it, so that the three replicas share one row whose inputs all face the logic edge.
B's output spine then faces C's, and npd is one short strap between them. The ladder's VSS is
tapped on C's source spine rather than at the VSS pin, as its OVDD is tapped on the joined
sources of A and B, so that C's feed drop moves vref by the same fraction as npd. No replica
supply feed is then left outside the ladder's taps, and only the three output straps are
resistor devices.

Review of the unit leg and driver slice
---------------------------------------

Findings 32 to 37 of the RAWL plan review concern the unit leg, with its series poly, and the
driver slice built on it. Findings 32 and 35 belong to the unit leg and are answered below.
Findings 33, 34, 36 and 37 belong to the driver slice, rawl_driver, which is not built yet, and
are listed with the run or row that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 32
     - serious
     - A unit leg too weak for six bits: with the leg's resistance R_s at the strongest corner
       and its spread S, the main device alone 5% above 264 ohm and code 63 3% below 216 ohm
       both hold only if R_s is at most 13.2 kohm/(S - 0.756). An nfet leg of 0.5 um with 8 um of
       poly fails it, leaving code 63 above 216 ohm at ss_hot.
     - Each leg sized from that condition on the kit's res_high_po_0p35: the pull-up leg is
       11.85 kohm at ff_cold with S = 1.80 (limit 12.6 kohm), the pull-down leg, a 0.6 um nfet
       finger with 6.5 um of poly, 10.69 kohm with S = 1.84 (limit 12.2 kohm). Main devices of
       41 and 37 legs put the main device alone at 289.0 ohm at ff_cold and 289.2 ohm at ff,
       85 C, 1.98 V, and code 63 at 205.3 ohm (ss_cold) and 196.4 ohm (ss_hot).
     - rows replica_range_main and replica_range_full at every corner (``signoff/rawl.toml``)
       and at the crossing (``signoff/crossing.toml``), the preplica and nreplica range rows of
       ``signoff/core.toml``, model_range_216_264 and model_saturated_codes; ``make unit-leg``
       (``doc/runs/unit_leg.txt``)
   * - 35
     - serious
     - The goal of the pull-up within 3% read as every term near 0.5% sigma: quantisation is a
       bound, not a sigma, the offset lies inside the search term and would be counted twice,
       and 10 samples know a sigma only to about 24%.
     - The goal is the quantisation bound plus 3 sigma of the random terms. The calibrate deck
       splits each pull-up error into the driver unit against A at the same code (a) and A
       against the reference (b), exactly, and a make target runs 30 samples at ff_cold and at
       the crossing, with the offset as a share of (b) from the offset deck's own samples.
     - ``make mismatch-terms`` (``doc/runs/mismatch_terms.txt``): sigma_a 0.36% and 0.30%,
       sigma_b 0.21% and 0.18%, the squares adding to the total's variance within 0.7%, and
       the goal's figure 2.54% and 2.44% at ff_cold and the crossing
   * - 33
     - serious
     - Termination judged as V/I at 120 ohm within 10% fails at every corner, because DDR3's
       RTT is the slope between VIL(ac) and VIH(ac).
     - RTT by DDR3's definition at OVDD/2 +- 0.25 V within 0.9 to 1.6 of 120 ohm, and the open
       midpoint within 5% of OVDD/2.
     - not built yet: the driver deck's rows on rawl_driver at every corner
   * - 34
     - serious
     - With rawl_driver as the calibrate deck's driver unit, the model bench, which runs that
       deck through its own cell list, finds rawl_driver undefined and fails at every corner.
     - rawl_driver joins the model bench's cell list in ``signoff/rawl.toml`` and
       ``signoff/crossing.toml``.
     - not built yet: the model bench in CI with rawl_driver in its cell list
   * - 36
     - serious
     - A driver fault patched into the schematic alone changes nothing, because a listed cell
       is simulated from its extracted layout.
     - The fault patches ``spice/rawl_driver.spice`` and ``layout/rawl_driver.py`` alike and
       rebuilds the layout, as the replica faults do.
     - not built yet: the driver fault, caught by the driver sweep's monotonic row
   * - 37
     - minor
     - Off-mode leakage of a larger array at the fast, hot, high-supply crossing, and the CI
       time of a poly device a finger and two driver slices in three decks, were not worked to
       a number.
     - Off-mode leakage judged at the crossing too; a CI budget of 40 minutes.
     - not built yet for the slice. With the unit leg alone the macro draws 0.93 uA before
       START at that crossing (row idle_current_before_start, limit 1 uA), against 0.86 uA
       with the bare fingers

The replicas were redrawn on one unit-leg primitive, ``leg`` in ``layout/primitives.py``, which
the driver slice is to share. The pull-up leg's poly takes 40% of the leg at OVDD/2 at tt and
the pull-down leg's 53%, above the plan's 30%, because with the kit's res_high_po_0p35 a
pull-down leg with 30% of poly reached 1.41 times its OVDD/2 resistance at 0.8 OVDD at ss_hot,
outside DDR3's table (``doc/failures.rst``, Replicas).
