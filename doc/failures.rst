Design failures
===============

Each failure met while building RAWL, with its cause and the fix that was kept. The figures in
this log come from runs made while designing (plain ngspice and ``signoff sim`` at one corner),
not from the sign-off run. They are schematic unless an entry says that the comparator and ladder
were extracted.

Replicas
--------

Multi-finger devices mis-modelled
   A pfet leg drawn as one device with nf = 32 weighed 37.2 unit fingers at tt, an nfet with
   nf = 8 stopped with a negative Dsub, and a pfet with nf = 10 found no model. Without the
   wnflag option ngspice picks the kit's bin from the total width but evaluates the device per
   finger. Every replica finger is now its own nf = 1 instance, and legs are built as trees of
   two copies of the next smaller leg.

Pull-up sized against the wrong corner
   The first pull-up cut was sized for ss_hot, and code 63 came to about 258 ohm at ss_cold, so
   240 ohm was not bracketed. The pfet is weakest at ss_cold (1.62 V, -20 C), not at ss_hot.
   The finger was changed to W = 0.6 um, L = 0.16 um with a 30-finger main device, sized at
   ss_cold.

Pull-up strongest at fast, hot and high supply
   The pull-up's main device of 30 fingers met 264 ohm at ff_cold (280.8 ohm) but came to
   263.3 ohm at ff, 85 C and 1.98 V, a crossing between the locked corners where the pfet's
   lower threshold outweighs its lower mobility. The main device is now 29 fingers, 272.4 ohm
   there and 205.96 ohm for code 63 at ss_cold, and the crossing stays in CI
   (``signoff/crossing.toml``).

Gate drivers leaked at fast, hot and high supply
   Before START the macro drew 1.19 uA at ff, 85 C and 1.98 V, against the project's 1 uA
   (``make crossings``). An operating point with one supply a block put 0.53 uA in replica A,
   0.30 uA in replica C, 0.06 uA in copy B and 0.35 uA in the comparator. A's share is its own
   off fingers leaking into ZQ. C's came from the second inverter of each gate buffer, whose
   0.84/0.15 pfet leaks about 37 nA while its output is low. Every inverter pfet in both replica
   cells is now drawn at L = 0.5 um, which cut C to 0.2 nA and B to 19 nA. The calibrate bench at
   that crossing now reads 0.86 uA (``signoff sim signoff/crossing.toml calibrate``), with the
   codes and errors unchanged. C's main gate now reaches 99% of OVDD 6.6 ns after its input at
   ss_cold, against 150 ns before its strobe.

No step left at fast, hot and high supply
   With 29 main fingers a 264 ohm reference ended the pull-up search at code 0 at ff, 85 C and
   1.98 V, so the range had no code of headroom there and a one-step tracking update could not
   follow any further drift. The main device is now 28 fingers. The model bench at that crossing
   gives code 1 at 264 ohm and code 8 at 216 ohm, and code 63 is 208.2 ohm at ss_cold
   (``signoff sim`` of the replica and model benches on the netlists of 29a68e6, replicas still
   schematic).

Unit leg's poly too short for the pull-down at 0.8 OVDD
   The unit leg was first sized with its poly near 30% of the leg's resistance at OVDD/2 at tt.
   The pfet leg held its resistance at 0.2 OVDD to 1.37 times its OVDD/2 value at ss_cold, but
   the nfet leg (W = 0.6 um, L = 0.7 um, 3 um of res_high_po_0p35, 34% at tt) reached 1.41 at
   0.8 OVDD at ss_hot, and 1.47 with 1.5 um, against DDR3's 1.4 (one-leg deck, ``signoff sim``
   at the five corners). The nfet leaves saturation late as its drain rises, and the kit's
   res_high_po_0p35 in the models that the sign-off loads is about 1 kohm a micron with
   0.72 kohm in its head, so little length already takes a large share. The nfet leg now has
   6.5 um of poly (53% at tt, 1.24 at ss_hot) and the pfet leg 5 um (40% at tt, 1.35 at ss_cold),
   with main devices of 37 and 41 legs for the range and a step of 2.2% at most.

Half pair's body on its middle node
   LVS of both redrawn replicas failed on the half finger: the pair was two unit-leg
   subcircuits in series, so in one of them the leg's supply port, which is also the finger's
   body and the poly's substrate terminal, landed on the pair's middle node, while the drawn well
   and substrate are OVDD and VSS. That leg is now written out in the half subcircuit, finger and
   poly, with its body on the cell's own supply.

Replica bench lost its results between operating points
   Vectors made after an ``op`` belong to that run's plot and vanish at the next ``op``. The
   deck keeps its results in the constants plot and copies them to variables before printing.

Comparator and ladder
---------------------

Latch offset over the limit
   The first StrongARM decided in 0.2 ns at 1.98 V with a 3-sigma offset of 8.1 mV and
   decisions that were not monotonic in the input. Its minimum-size cross-coupled devices and
   strong tail let the cross-coupled pair's mismatch decide. The latch tail is now 1/0.5 um, its
   inputs 4/0.5 um and the cross-coupled devices L = 0.5 um, which gives about 4.5 mV.

Preamplifier gain of 6.4 at ss_hot
   The first poly loads were too short. They were lengthened to 27 um a unit, which gives a gain
   of 9.7 at ss_hot.

Pair driven into triode
   Widening only the tail doubled the mirror ratio and pushed the input pair into triode. The
   bias diode is scaled with the tail.

Offset bench lost every sample
   ``>`` and ``<`` inside a ``let`` of the control language redirect output to a file, so every
   delay figure was lost and one run wrote a file named ``half``. The deck compares with ``gt``,
   ``lt`` and ``and``.

Disabled comparator gave a plausible offset
   With the comparator disabled the SR latch rested at its metastable point and the search
   returned 27 mV. The offset is now printed only after strobed decisions in both directions.

Sense gates
-----------

Sense gates too slow at ss_cold
   At 1.62 V and -20 C both devices of a standard-vt transmission gate (nfet 2/0.15 with pfet
   4/0.15) have almost no overdrive at mid-rail. The gate measured 68 kohm at 0.81 V, vsen
   followed its node with a time constant of about 33 ns, and the deciding strobe saw 0.755 mV
   (pull-up) and 0.519 mV (pull-down) of the previous trial. The gates are now nfet_01v8_lvt
   4/0.15 with pfet_01v8_lvt 24/0.75, 2.9 kohm at ss_cold, and both residues are under 1 uV.

Short lvt pfet leaked into vsen
   A first lvt pfet of 12/0.35 in the npd gate, which is off with npd at OVDD during the
   pull-up search, leaked 16 nA into vsen at ss_hot and about 1.2 uA at ff and 85 C, a static
   error of up to 0.6 mV. The pfet was lengthened to 0.75 um, which leaks 0.8 nA and 42 nA.

Pre-start window caught clock feedthrough
   The first window for idd_prestart_ua began in the middle of a clock edge, so part of the
   feedthrough into OVDD did not cancel and the average came out negative at ss_cold. The
   window now starts 25 ns before a falling edge and spans three whole periods.

Residue read inside the clock edge
   (comparator and ladder extracted) The residue was first read where the strobe's clock edge crosses OVDD/2. On the extracted
   comparator the falling clock already couples into the bias node there and lifts both inputs,
   so the figure at ss_cold rose from under 1 uV to 0.124 mV, although vsen had settled to
   within 8 uV when the edge began. The residue is now read 0.5 ns earlier, at the start of the
   bench's 1 ns edge, and the kick stays with the comparator's offset.

Pre-start current below zero
   (comparator and ladder extracted) With the drawn comparator the three-period average before START came out at -0.18 nA at
   ss_cold, which the sign-off rejects as a current met only by being negative. Trapezoidal
   integration left the supply current ringing by tens of nA after every clock edge, and a
   stand-in macro with a known 0.5 uA load read 0.78 uA. The calibrate deck now integrates with
   gear and samples the current in the middle of six clock phases, which reads the stand-in
   exactly and 0.5 nA at ss_cold. The run takes about 15% longer.

Deck test lost the state machine in a clone
   The calibrate deck's known-answer test passed in the work tree but hung in a clean clone
   under a temporary folder. ngspice lower-cases a model's string parameters, so the path to
   the state machine's image, which held capitals there, named no file and vvp never started.
   The test now links the image into its run folder under a lower-case name, as the sign-off
   does, and fails when vvp cannot open it.

Comparator layout
-----------------

Tap column short of the rail
   The side substrate-tap columns' first metal started 0.04 um above the bottom rail's metal,
   which gave 4 KLayout and 28 Magic spacing errors. The columns' metal now runs down into the
   rail.

Contact too near the end of its metal
   The first contact on the latch-node columns sat 0.03 um from the end of the metal (2 KLayout
   and 8 Magic errors). The contacts now start 0.06 um in.

Pair dummies kept by LVS
   With their gates on vss and both diffusions on the tail, the input pair's end dummies were
   kept by the sign-off and merged into one extra nfet_01v8_lvt, so LVS found 5 devices against
   4. It drops only a device whose drain, gate and source share one net, so the dummies' gates
   are now on the tail.

Plot framed wrongly
   The first ``layout/plot.py`` ignored its zoom box and saved a square image. It now saves with
   an explicit target box.

Ladder layout
-------------

Implant notch beside the nwell
   The inverter pfet's p+ implant ended 0.06 um from the substrate tap's implant at the nwell
   edge, and a first fill left a 0.06 um neck that failed the width rule. The fill was widened
   to 0.465 um.

Merged tap contacts in a corner
   A vertical and a horizontal tap strip overlapped at the bottom-right corner, and their
   contact arrays merged into cuts that were not rectangles. The vertical strip now starts at
   the rail tap's top edge, with a local interconnect bridge over the 0.16 um gap.

Gate contact too close to the pfet
   The gate-bar poly contacts of the switches were 0.23 um from the diffusion, against 0.235 um
   in Magic's rules. The contact stack was moved 0.05 um further out.

Switch rows redrawn on the shared primitives
   When the ladder's switches moved to the comparator's finger rows, the gate strap's poly
   contacts sat at the strap's default height and the one-finger inverters' strip li reached
   within 0.16 um of them (li.3), and the strap had no poly pad under a contact at a gate's end
   (licon.8 in Magic). The strap is now placed 0.45 um above the diffusion, and every strap
   contact gets a 0.27 um poly pad.

Replica layout
--------------

Tap-column contacts 5 nm too close
   The drawing functions rounded every contact centre to 1 nm and every edge to 5 nm, so in a
   long tap column some neighbours came 0.165 um apart (licon.2 in both decks). The first centre
   is now rounded once onto the 5 nm grid and the others stepped from it by the pitch.

Floating dummy gates in the pull-down replica
   LVS found 31 devices against 25 because the end dummies' gate met1 stopped at the diffusion
   edge, short of the 0.5 um strip's li, which starts 0.065 um above it. The met1 now runs up to
   the strip's li.

Fingers too far from a substrate tap
   Magic flagged the middle fingers of the 46 um wide nfet array as n-diffusion 15 um or more
   from a p-tap (LU.2). A li-only tap strip now runs under each row's gate tracks in both replica
   cells, where met1 crosses it freely.

Pull-down strap at its limit
   With 3.5 um bands the nfet array's straps came to 0.40 ohm at Magic's typical sheet
   resistance and 0.50 ohm at its highest. The bands are 3.8 um, for 0.37 and 0.38 ohm
   (0.46 and 0.47 ohm at the highest sheet).

Poly implant too near the next row's tap
   KLayout found two psdm.1 errors in the redrawn nfet array: the p+ implant over each row's
   poly segments ended 0.225 um from the p+ of the next row's substrate-tap strip, against
   0.38 um. The polys' psdm now runs on into the tap's.

Replica plot on a mixed configuration
   ``make plots`` stopped because the replica runs of ``signoff/rawl.toml`` are marked
   configured once every cell has a layout, which the plot cannot name as schematic or extracted.
   The plot now takes the replica runs from ``signoff/core.toml``, which holds the drawn cells
   alone.

Sense layout
------------

Ntap at the nwell's end
   The sense cell's ntap rail first ran to the end of the nwell, and Magic asks for 0.18 um of
   nwell round an ntap. The rail now stops 0.18 um inside each end.

npd beside vsen
   The npd track first ran beside the vsen track and coupled 3.6 fF into vsen. npd now takes the
   lowest channel track, so that only zq runs beside vsen and only vref beside vrefs (3.2 fF
   left, mostly between strips inside the npd gate).

State machine
-------------

START high at reset release started a run
   Only the last stage of the START synchroniser reset high, and it reloaded from the stage
   before it on the first edge. The whole chain now resets high.

Testbench never held START
   A guard in the testbench matched the wrong edge, so the held-START case released START and a
   level-sensitive mutant passed. The guard was corrected and the mutant now fails.

38-bit d_cosim port
   ngspice hung, or lost bits 32 to 37, because the Icarus shim of d_cosim keeps each port in
   one 32-bit word. The wrapper's output is split into two ports, and the node list still runs
   from bit 37 to bit 0.

``strong`` as an identifier
   ``strong`` is a SystemVerilog keyword, so Icarus rejected a function argument of that name.
   The argument was renamed.

Window on a withdrawn request's grant
   The record that UPD_ACK had been seen low was cleared only when a window started. A request
   withdrawn by TRACK falling kept it, so a new request raised UPD_REQ at once, and with a
   controller that took four or five cycles to lower UPD_ACK the window started on the withdrawn
   request's grant, during traffic (logic bench, case ``withdrawn grant`` at tt, two failures).
   The record is now cleared on every edge on which UPD_REQ is high, and the old rule is kept as
   the mutant ``fsm_withdrawn_grant``.

``cell`` as an instance name
   The clock gate's instance of the kit's dlclkp cell was named ``cell``, a SystemVerilog
   keyword, which Icarus accepted and the flow's slang front end refused. It is named ``icg``.

Analog top
----------

Staggered via pads too close in the control columns
   The five control columns right of C are 0.68 um apart, and their met2-to-met3 vias first sat
   0.45 um apart in height, so the 0.4 um met3 pads of neighbouring columns came 0.29 um apart
   corner to corner (m3.2, KLayout and Magic). The vias now step 0.7 um.

Lone via3 pads under the metal3 minimum area
   A via stack from a driver rail to the VSS strap, and the sense cell's supply stack, left a
   met3 pad of 0.4 um x 0.37 um, below the 0.24 um^2 minimum (m3.6). Every via3 and stack now
   draws 0.5 um pads.

Wide metal4 feed at the narrow spacing
   The OVDD feed from the joined sources of A and B is 7 um wide, and at 0.3 um from A's and B's
   output combs it broke the 0.4 um spacing that metal4 wider than 3 um needs (m4.5ab). It is
   now 7.0 um wide with 0.4 um each side.

OVDD strap drawn as pin only
   When the supply straps became whole pins, the OVDD strap kept its pin shape but lost its
   drawn metal4, and LVS found the cells' wells and sources apart from the ovdd port. The strap
   is drawn again under its pin.

Model pull-up code one off at ss_hot
   With the drawn straps of a few milliohms in place of the 0.23 ohm estimate, the model put
   the pull-up at code 33 and the pull-down at 47 at ss_hot where the transistors give 34 and
   49, two codes on the pull-down against a limit of one (``make model-parameters`` on the
   drawn straps, before the fix). The model took each replica's conductance at OVDD/2, but every
   decision is made at OVDD/2 + Vos, and the pfet replica's secant resistance there is about
   0.04% higher; code 34 had sat 7 uV on the too-strong side of the threshold. The replica deck
   now takes an output offset, and the model bench runs it at the offset deck's Vos.

Calibrate bench
---------------

START given before reset was released
   The first deck raised START 170 ns after RST_N, before the reset synchroniser had released
   the state machine, so START was already high when the synchroniser came out of reset and no
   run began. This is the intended handshake (only a rising edge starts a run). The bench now
   raises START 370 ns after RST_N (its vrst and vstart sources), after the third rising CLK
   edge since RST_N rose.

Waveform file written to the file-system root
   ``SIGNOFF_DIR`` is set for the post script but not inside ngspice, so the deck's first
   ``wrdata $SIGNOFF_DIR/...`` wrote to ``/``. The deck writes to its working folder, which is
   the run folder, and the post script reads it from there.

Driver figures printed without a calibration
   The deck read the driver units at a fixed 5.8 us whether or not DONE had risen, so a run in
   which reset was never released printed the reset code's errors as if calibrated. The driver
   figures are now printed only when DONE is high at the read (``tests/test_decks.py``).

Recorded runs read a shortened summary
   ``make zq-route`` recorded "code_pu is missing from a run" and ``make zq-open`` would have
   refused its own run: both read figures from the one-line summary that ``signoff sim`` prints,
   and with the driver resistance figures added to the calibrate bench that line ends in "and 7
   more" before the codes. Both targets now read each figure from the run folder's logs, where
   the deck and its post script print every figure on a line of its own.

Model
-----

Pull-down two codes off at ss_hot
   The first model set each replica straight onto its sense point and gave codes 32 and 47 at
   ss_hot, against 33 and 49 on transistors (``make model-parameters``). At code 33 the model
   put ZQ 0.5 mV above the transistor run, 0.03 mV past the comparator's threshold, and the
   pull-down followed the one-code slip of copy B. The 0.27 ohm of metal between replica A and
   the pad was missing, as were the two 0.13 ohm halves of npd. The model now sees every replica
   through its wire, with each wire's resistance read from rawl_analog at the corner's
   temperature (``bench/wiring.sp``), and all four corners agree to the code.

Unsupported constructs in Icarus
   Icarus rejected an unpacked array parameter holding the parameter names and a method call on
   a function's result (``name(i).substr``). The names are a function, and its result is held
   in a variable before ``substr``. ``$isunknown`` of a concatenation returned true on known
   values, so the sweep tests the reduction XOR against X instead.

Flow
----

Idle logic current of 11.4 uA with the clock gated
   With the stock clock tree the routed state machine drew 11.4 uA at the typical Liberty with
   the gate's enable held at 0 (``bash flow/run.sh``). The tree ahead of the gate was built of
   clkbuf_16 cells, with three delay buffers that balanced it against the gated branch, and all
   of it toggles in idle. The tree is now built of clkbuf_1 and clkbuf_2 only, with no insertion
   delay and no dummy loads, and idle came to 2.08 uA: 1.12 uA in the five free-running
   flip-flops, 0.14 uA in the gate and 0.82 uA in three clock buffers.

Tie cells toggled in the power report
   The power engine treats the outputs of the constant cells as inputs with a default activity,
   which inflated the idle figure. The idle run sets every input static, with RST_N high and the
   gate's enable at 0.

Idle current with TRACK high over the plan's estimate
   With TRACK high between short calibrations the routed state machine drew 7.17 uA against the
   plan's estimate of under 4 uA (``make flow`` at commit 3889e8a, State machine in the
   datasheet). The estimate counted the interval counter alone, which takes 1.33 uA (0.90 uA in
   its four low bits and 0.43 uA in the gated upper bits with their clock buffers). It left out
   the 3.42 uA that flows with TRACK low too (the reset, START and TRACK synchronisers, the clock
   root ahead of the gates and the three closed gates), and four loads that TRACK adds: the
   SHORT_START and UPD_ACK synchronisers 1.11 uA, the tracking clock's buffers 0.90 uA, the grant
   record 0.22 uA and the opened gates 0.18 uA. Each flip-flop takes about 0.22 uA from its clock
   pin alone at 10 MHz. The synchronisers and the grant record must run while a SHORT_START pulse
   or a grant can arrive, so the figure stands and the datasheet gives its breakdown.

Hold slack short of its margin at the fast corner
   Once the analog-facing pins were constrained, the worst hold slack at ff_n40C_1v95 with the
   5% derate came to 0.264 ns against the 0.3 ns kept for OVDD at 1.98 V (``make flow`` at commit
   071d28e). Hold was repaired after clock tree synthesis and after global routing, both times on
   estimated parasitics and aiming at exactly 0.3 ns. The first repair stopped at 0.305 ns and
   the second found 0.314 ns and added nothing. On the routed block's parasitics the path from
   ack_sync on the tracking branch to wake_count[1] on the sequence branch fell from 0.379 ns to
   0.264 ns, because its launch clock and data came out 0.08 ns faster each and its capture clock
   only 0.05 ns faster. The repair now aims at 0.35 ns (HOLD_SLACK_MARGIN in ``flow/config.mk``)
   and inserts 54 hold buffers instead of 33, and the routed block ends at 0.346 ns (``make flow``
   at commit 3889e8a). A margin of 0.4 ns gave 0.395 ns but took 97 buffers, so it was not kept.

Continuous integration
----------------------

Package install refused by an externally managed python3
   With PATH=/usr/local/bin:/usr/bin:/bin, python3 is the distribution's own, and ``.ci/run``
   stopped at its first step: pip refused to install pytest and matplotlib with
   "externally-managed-environment". ``.ci/run`` now makes a virtual environment in
   ``build/python``, installs the two packages there and puts it first in PATH, so that the
   tests and the benches' post scripts run with it whichever python3 the machine has.

CI past 40 minutes on the flow's detail route
   A clean-clone run of ``.ci/run`` with PATH=/usr/local/bin:/usr/bin:/bin took 2412 s at commit
   6958794. The flow was the last bench of ``signoff/rawl.toml`` to end: its detail route spent
   8 min 13 s to 10 min 29 s of one iteration clearing its last 16 met1 and met2 violations on
   two threads, and 11 min 42 s to 13 min 46 s in all, over four CI runs of 0ff969a and
   6958794. The flow now runs on four threads (``NUM_CORES`` in ``flow/config.mk``). Run alone
   at 6958794 with four threads, the flow took 597 s and its route 8 min 4 s, and its routed DEF
   was the same as that CI run's.
