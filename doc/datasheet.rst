RAWL datasheet
==============

RAWL sets the pull-up and pull-down strength of the 1.8 V memory-interface drivers against one
off-chip 240 ohm resistor from ZQ to VSS. It delivers two 6-bit codes, CODE_PU and CODE_PD, that
the drivers take as the number of unit legs to enable. It runs from OVDD on SKY130 and needs a
10 MHz clock only while it calibrates.

A PMOS replica (A) is searched against the resistor, MSB first and two clock cycles a bit, with
ZQ compared to OVDD/2 from a poly ladder. A copy of the pull-up (B), set to the code just found,
then pulls against the NMOS replica (C) on the internal node npd, and the same search sets the
pull-down code. Only one 480 ohm path conducts at a time. Each replica is an always-on main device,
six binary legs of equal fingers and a half-unit finger, which is off in A and C during the search
and on in B and in the drivers, so the driver lands within half a step of 240 ohm.

::

            OVDD                     OVDD            OVDD
             |                        |               |
       +-----+------+          +------+------+  +-----+------+
       | preplica A |          | preplica B  |  |   ladder   |--- vref ---+
       +-----+------+          +------+------+  +------------+            |
             | ZQ (pad)               | npd                                |
     240 ohm-+                 +------+------+                             |
     off chip|                 | nreplica C  |                             |
            VSS                +------+------+                             |
             |                        |                                    |
             +------ sense gates -----+---- vsen ----> comparator <--------+
                                                            | cmp
         CLK, RST_N, START,                                 |
         TRACK, SHORT_START,  ---> rawl_fsm (SAR, 2 cycles a bit,
         INTERVAL, UPD_ACK          one-step tracking) <----+
                                  | replica enables, sense selects, cmp_en
                                  +--> CODE_PU[5:0], CODE_PD[5:0], DONE, ALARM,
                                       UPD_REQ, BUSY, SAT

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - OVDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - ZQ
     - analog
     - pad to the 240 ohm, 1% reference to VSS; about 3 pF of pad and board were simulated
   * - CLK
     - in
     - 10 MHz; gated inside after DONE, so that only the reset and START synchronisers run
   * - RST_N
     - in
     - asynchronous reset, released through two flip-flops; CODE_PU and CODE_PD 100000, DONE
       and ALARM low
   * - START
     - in
     - a synchronised rising edge begins one full calibration and clears DONE and ALARM
   * - TRACK
     - in
     - high enables background tracking after a full calibration without ALARM
   * - SHORT_START
     - in
     - a synchronised rising edge requests one short calibration while TRACK is high
   * - INTERVAL[3:0]
     - in
     - short calibrations are requested every 2^(10 + INTERVAL) CLK cycles while TRACK is high
       (0 to 9, larger values act as 9); change only while TRACK is low
   * - UPD_ACK
     - in
     - the controller's grant, synchronised by two flip-flops
   * - CODE_PU[5:0], CODE_PD[5:0]
     - out
     - driver codes, all bits changed together on the rising CLK edge that raises DONE or ends
       an update window
   * - DONE
     - out
     - rises at the end of every full calibration, with ALARM valid on the same edge, and stays
       high through short calibrations
   * - ALARM
     - out
     - a search ended at code 0 still too strong or at code 63 still too weak, or a short
       calibration found no valid code left (code 0 too strong, or code 63 not too strong from
       a held 62); both codes keep their previous values
   * - UPD_REQ
     - out
     - requests an update window for a short calibration
   * - BUSY
     - out
     - high while a full or short calibration runs
   * - SAT
     - out
     - high while a held code is 0 or 62, so that one code has no step left in one direction

Operation and timing
--------------------

START must be given while the interface idles, as for a DDR ZQ calibration command. The host
raises START and waits for the rising edge of DONE. A calibration occupies 37 rising CLK edges,
counted from the first edge after START rises to the edge that raises DONE, or 3.7 us at 10 MHz:

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Phase
     - Edges
     - Activity
   * - START synchroniser and edge
     - 3
     - nothing enabled
   * - Wake
     - 4
     - ladder and comparator bias settle
   * - Pull-up search and final comparison
     - 14
     - replica A on ZQ, one bit each two cycles
   * - Release
     - 1
     - no replica on
   * - Pull-down search and final comparison
     - 14
     - copy B against replica C on npd
   * - Latch
     - 1
     - codes updated, DONE raised

Each bit is set at a rising edge. The comparator strobes at the falling edge in the middle of
the bit's second cycle, and the decision is registered at the next rising edge, so ZQ and npd have
150 ns to settle before they are read. When the pull-up search ends out of range, the pull-down search is
skipped and DONE rises at the 22nd edge. START held high after DONE starts nothing, a START edge
during a calibration is ignored, and START already high when reset is released is not an edge.
The logic bench checks each of these cases (``bench/logic_tb.sv``).

The codes change on exactly one clock edge, so the drivers never see a half-updated code such as
000000 during the 011111 to 100000 step. After DONE the analog blocks are off and the state
machine's clock is gated.

Background tracking
-------------------

Between full calibrations the codes can follow temperature and supply in short calibrations,
each of which moves every code by at most one step inside a window that the memory controller
grants. Tracking runs while TRACK is high and the last full calibration ended without ALARM.
A request is raised every 2^(10 + INTERVAL) CLK cycles (102 us to 52 ms at 10 MHz) or at once by
a rising edge on SHORT_START, as for a DDR short ZQ calibration command. A request that comes
while a calibration runs or while UPD_REQ waits is merged with it.

The update uses a four-phase handshake with the controller:

#. RAWL raises UPD_REQ, but only once it has seen UPD_ACK low since the last window.
#. The controller raises UPD_ACK when the interface idles and keeps the interface idle until
   UPD_REQ falls.
#. The window starts when UPD_REQ and the synchronised UPD_ACK are both high. The short
   calibration runs inside it, so that its comparisons see a quiet OVDD, which the interface
   drivers share.
#. Both codes change on the edge that ends the window, and UPD_REQ falls on the same edge.
   The controller then lowers UPD_ACK.

UPD_ACK high while UPD_REQ is low starts nothing. With UPD_ACK tied high one window is granted
after reset and no further one, since the grant is never seen low again. With UPD_ACK never
raised, UPD_REQ stays high, no short calibration runs and a START still runs a full calibration.

A short calibration compares replica A one step above the held pull-up code c. If code c + 1
is not too strong the code moves up; otherwise A is compared at c, and the code moves down if c
is too strong and stays otherwise. Copy B, set to the new pull-up code, is then compared against
replica C in the same way for the pull-down code. The codes stay inside the full calibration's
valid set, 0 to 62. From a held 62, code 63 found not too strong raises ALARM, and from a held 0,
code 0 found too strong raises ALARM; both codes are then kept, and tracking goes on. SAT is high
while either held code is 0 or 62.

.. list-table:: Short calibration, counted from the first CLK edge after UPD_ACK rises
   :header-rows: 1
   :widths: 40 15 45

   * - Phase
     - Edges
     - Activity
   * - UPD_ACK synchroniser and window start
     - 3
     - BUSY and cmp_en rise on the third edge
   * - Wake
     - 2
     - ladder and comparator bias settle
   * - Pull-up comparisons at c + 1 and, if needed, c
     - 2 or 4
     - replica A on ZQ
   * - Release
     - 1
     - no replica on
   * - Pull-down comparisons at c + 1 and, if needed, c
     - 2 or 4
     - copy B against replica C on npd
   * - End
     - 1
     - codes updated, UPD_REQ and BUSY fall

A window therefore lasts 11 to 15 edges, or at most 1.5 us at 10 MHz. A START edge during a
window, or while UPD_REQ waits, clears DONE at once. During a window the window finishes and the
full calibration starts on its last edge; while UPD_REQ waits the full calibration starts at once
and UPD_REQ falls. A START edge during a full calibration is still ignored. TRACK falling during a
window lets the window finish, and TRACK falling while UPD_REQ waits withdraws the request.

.. list-table:: Request interval
   :header-rows: 1
   :widths: 25 35 40

   * - INTERVAL
     - CLK cycles
     - At 10 MHz
   * - 0
     - 1024
     - 102 us
   * - 1 to 8
     - 2^(10 + INTERVAL)
     - 205 us to 26.2 ms, doubling
   * - 9 to 15
     - 524288
     - 52.4 ms

.. figure:: track_timing.png

   The first short calibration after a reference step, on transistors at tt with the five
   drawn cells extracted (``make track-plot``, at commit 51cb472). The host's UPD_ACK follows
   UPD_REQ half a cycle later. Both codes step down on the edge on which UPD_REQ falls.

The track bench (``bench/track.sp``) runs the whole macro on transistors with the five drawn
cells extracted. It makes a full calibration at 240 ohm, then opens a board switch that adds
6 ohm to the reference (+2.5%), runs four short calibrations back to back through SHORT_START,
each in its granted window, and ends with a full calibration at 246 ohm. The figures below come
from ``signoff sim signoff/rawl.toml track`` at commit 9b4765f, at the four corners. Energy is
the OVDD energy of the macro from the window's start to its end.

.. list-table:: Short calibrations after a +2.5% step (transistors, extracted cells)
   :header-rows: 1
   :widths: 12 16 16 16 14 10 16

   * - Corner
     - Codes at 240 ohm
     - Tracked codes
     - Full calibration at 246 ohm
     - Windows to settle
     - Edges
     - Energy a window
   * - tt
     - 18, 20
     - 17, 19
     - 17, 19
     - 2
     - 15
     - 5.59 nJ
   * - ss_hot
     - 34, 49
     - 32, 46
     - 32, 46
     - 4
     - 15
     - 4.52 nJ
   * - ff_cold
     - 7, 5
     - 6, 4
     - 6, 4
     - 2
     - 15
     - 6.88 nJ
   * - ss_cold
     - 50, 27
     - 49, 26
     - 49, 26
     - 2
     - 15
     - 4.48 nJ

Windows to settle count the short calibrations up to the first that changes neither code. The
tracked codes equal the full calibration's at every corner (the project's row allows 1 LSB), and
the longest window takes 15 edges (the row allows 16). At ss_hot one pull-up step moves the
pull-down target by about 1.24 steps, so the pull-down needs three moves after the step. The
sense residue at the deciding strobes of the short calibrations stays under 3.4 uV. The
comparator's reference, vrefs, moves from a window's first deciding strobe to its last by
1.7 uV at tt, 9.0 uV at ss_hot, 4.7 uV at ff_cold and 7.2 uV at ss_cold (row
track_vref_settling, at most 100 uV; extracted cells, the same bench in ``.ci/run`` at commit
5d29794). During a window the macro draws 0.09 mA in the wake cycles and about 3.4 mA in each comparison (one
480 ohm path), read from the ss_cold waveforms of the same bench.

Tracking over temperature is too long a record for transistors. The model bench sweeps the
temperature from -20 C to 85 C and back in 0.5 C steps at each corner's process and supply, with
the model's parameters interpolated quadratically between replica and offset runs at -20, 27 and
85 C, and runs one short calibration at each step on the state machine's own 1024-cycle
interval. Each is judged as its window ends, the pull-up against a full calibration's code and
the pull-down against a search against copy B at the tracked pull-up code. From ``make
model-parameters`` at commit 071d28e, with the replicas measured at the comparator's threshold
(Model, below), over 421 short calibrations at each corner:

.. list-table:: Drift record (model)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Pull-up error
     - Pull-down error
     - Updates
     - ALARM
   * - tt
     - 0 LSB
     - 0 LSB
     - 56
     - 0
   * - ss_hot
     - 0 LSB
     - 0 LSB
     - 98
     - 0
   * - ff_cold
     - 0 LSB
     - 0 LSB
     - 34
     - 0
   * - ss_cold
     - 0 LSB
     - 0 LSB
     - 98
     - 0

ss_hot and ss_cold share their process and supply, so their records are the same, as are those
of ff_cold and the fast, hot, high-supply crossing, which ``signoff/crossing.toml`` also runs.

.. figure:: model_drift.png

   The drift record of each corner (``make plots`` at commit 3dfc56c, with the model's
   parameters of 51cb472, taken at OVDD/2 before the top was drawn; the table above is the later
   record). ss_hot's record is ss_cold's and lies under it.

Between windows the analog blocks are off. With TRACK high the state machine draws 7.15 uA and
with TRACK low 3.41 uA (State machine, below). The analog blocks draw 0.005 uA to 0.034 uA after
a full calibration (idd_idle_ua of the calibrate bench on extracted cells, ``make ron`` at
commit 9b4765f), and
10 nA to 58 nA, highest at ss_hot, averaged over the 400 ns before each grant in the waveforms
of the track run above, clock feedthrough included.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - OVDD
     - 1.62 V to 1.98 V
     - see below
   * - Temperature
     - -20 C to 85 C
     -
   * - CLK
     - 10 MHz, 50% duty
     - the sign-off's period
   * - Reference
     - 216 ohm to 264 ohm
     - open and shorted give ALARM

At 1.98 V the 1.8 V devices run 30 mV above the 1.95 V up to which the PDK states its models
valid, and the state machine runs 30 mV above the fastest sky130_fd_sc_hd Liberty
(ff_n40C_1v95), which the flow uses as its fast corner. The flow repairs hold with 0.3 ns of
margin at that corner for this reason. The transistor benches run at 1.98 V on the PDK's models.

Characteristics
---------------

Unless a row names another source, the figures come from ``signoff run signoff/rawl.toml --only
spec`` at commit 8654813, ``signoff run signoff/core.toml`` at commit d5d0df1 and ``signoff run
signoff/crossing.toml`` at commit d5d0df1, whose circuits are those of the release. The corners are
tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ff_cold (1.98 V, -20 C,
low) and ss_cold (1.62 V, -20 C, high), with fixed-seed mismatch samples at tt. All five analog
cells are drawn and simulated extracted (capacitance only), with estimated wire loads on the
routes between them, and the calibrate bench co-simulates the state machine in Icarus through
d_cosim. Source names the netlist: T for transistors (the five extracted cells), X for one
extracted cell alone, M for the real-number model, L for the state machine in Icarus and F for the
routed standard-cell block. The drawn top's own figures, from the whole extracted macro, are
under Analog top.

.. list-table:: Binding rows of the specification
   :header-rows: 1
   :widths: 34 14 26 10 16

   * - Row
     - Limit
     - Result
     - Source
     - Worst at
   * - Pull-up error
     - within 7%
     - -1.13% to +0.61%
     - T
     - ff_cold
   * - Pull-down error
     - within 14%
     - -1.87% to +0.21%
     - T
     - ff_cold
   * - Pull-up error, 10 mismatch samples
     - within 7%
     - -0.83% to +0.21%
     - T
     - tt
   * - Pull-down error, 10 mismatch samples
     - within 14%
     - -2.45% to -0.01%
     - T
     - tt
   * - Replica steps that do not fall, 64 codes of both cells
     - 0
     - 0
     - T
     - every corner
   * - Replica step between the codes that bracket 240 ohm
     - at most 5%
     - 1.62% to 3.01%
     - T
     - ff_cold
   * - Comparator offset, 3 sigma about the mean, 30 samples, 0.81 V and 0.99 V
     - within 8 mV
     - -5.56 mV to +5.17 mV
     - X
     - 0.81 V
   * - Clock edges from START to DONE
     - at most 48
     - 37
     - T
     - every corner
   * - Average OVDD current during calibration
     - at most 8 mA at tt
     - 3.07 mA
     - T
     - tt
   * - Model codes against transistor codes
     - within 1 LSB
     - 0 LSB
     - M, T
     - every corner
   * - Calibrated (codes changed once, in 1 to 62, no ALARM)
     - 1
     - 1
     - T
     - every corner
   * - Failed checks of the logic bench
     - 0
     - 0
     - L
     -
   * - Unknown outputs after reset
     - 0
     - 0
     - L
     -
   * - Worst setup or hold slack, slow Liberty, 5% derate
     - at least 0
     - 0.970 ns (hold)
     - F
     - ss_100C_1v60
   * - Worst setup or hold slack, fast Liberty, 5% derate
     - at least 0
     - 0.296 ns (hold)
     - F
     - ff_n40C_1v95
   * - Routing DRC, unrouted nets and antenna violations
     - 0
     - 0
     - F
     -

.. list-table:: Stretch rows, which gate nothing
   :header-rows: 1
   :widths: 34 14 26 10 16

   * - Row
     - Limit
     - Result
     - Source
     - Worst at
   * - Pull-up error
     - within 5%
     - -1.13% to +0.61%
     - T
     - ff_cold
   * - Pull-down error
     - within 10%
     - -1.87% to +0.21%
     - T
     - ff_cold

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 34 14 26 10 16

   * - Row
     - Limit
     - Result
     - Source
     - Worst at
   * - Replica steps that do not fall, 30 mismatch samples at each corner
     - 0
     - 0 in 120 samples
     - T
     - every corner
   * - Main device alone, half finger off, stronger cell
     - at least 264 ohm
     - 282.2 ohm
     - T
     - ff_cold
   * - Same, at ff, 85 C, 1.98 V (``signoff/crossing.toml``)
     - at least 264 ohm
     - 282.1 ohm
     - T
     - that crossing
   * - Code 63, half finger off, weaker cell
     - at most 216 ohm
     - 208.2 ohm
     - T
     - ss_cold
   * - rawl_preplica alone: steps that do not fall, main device, code 63
     - 0, at least 264 ohm, at most 216 ohm
     - 0, 300.8 ohm, 208.2 ohm
     - X
     - ff_cold, ss_cold
   * - rawl_nreplica alone: steps that do not fall, main device, code 63
     - 0, at least 264 ohm, at most 216 ohm
     - 0, 282.2 ohm, 202.1 ohm
     - X
     - ff_cold, ss_hot
   * - Sense gate on-resistance at OVDD/2, the larger select gate
     - at most 50 kohm
     - 0.28 kohm to 2.93 kohm
     - X
     - ss_cold
   * - Comparator delay at 1 mV overdrive, slower direction
     - at most 10 ns
     - 1.29 ns to 2.97 ns
     - X
     - ss_hot
   * - Sense residue at a deciding strobe, pull-up
     - at most 0.1 mV
     - 0.0010 mV
     - T
     - ss_hot
   * - Sense residue at a deciding strobe, pull-down
     - at most 0.1 mV
     - 0.0003 mV
     - T
     - ss_cold
   * - OVDD current before START, CLK running
     - at most 1 uA
     - 0.0005 uA to 0.024 uA
     - T
     - ss_hot
   * - Same, at ff, 85 C, 1.98 V (``signoff/crossing.toml``)
     - at most 1 uA
     - 0.86 uA
     - T
     - that crossing
   * - Model calibrations with ALARM from 216 to 264 ohm
     - 0
     - 0
     - M
     - every corner
   * - Model calibrations with ALARM, reference open and shorted
     - 2 of 2
     - 2
     - M
     - every corner
   * - Model calibrations ending at code 0 or 63 from 216 to 264 ohm
     - 0
     - 0
     - M
     - every corner and ff, 85 C, 1.98 V
   * - Ladder vref against OVDD/2
     - within 0.2%
     - -0.018% to +0.008%
     - X
     - ss_cold
   * - Ladder vref, 3 sigma about the mean, 30 samples
     - within 0.2%
     - -0.131% to +0.148%
     - X
     - tt

All five cells are clean in KLayout's and Magic's DRC and match their schematics in LVS
(``signoff/core.toml``).

Codes and driver resistance
---------------------------

.. list-table:: Calibration at 240 ohm (T, ``signoff run signoff/rawl.toml --only spec`` at 8654813)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - CODE_PU
     - CODE_PD
     - Pull-up
     - Pull-down
     - Average current
     - Current after DONE
   * - tt
     - 18
     - 20
     - 239.2 ohm
     - 239.5 ohm
     - 3.07 mA
     - 0.012 uA
   * - ss_hot
     - 34
     - 49
     - 238.4 ohm
     - 237.2 ohm
     - 2.71 mA
     - 0.034 uA
   * - ff_cold
     - 7
     - 5
     - 237.3 ohm
     - 235.5 ohm
     - 3.51 mA
     - 0.008 uA
   * - ss_cold
     - 50
     - 27
     - 241.5 ohm
     - 240.5 ohm
     - 2.60 mA
     - 0.005 uA

The driver resistance is read from one pull-up and one pull-down unit, built as the replica cells
with the half finger on, fed from their own supply and held at OVDD/2 after DONE. The current
after DONE is the macro's with CLK running, analog part only.

The codes and resistances equal, at every corner, those of the same bench with the replicas and
sense gates still schematic (``signoff sim signoff/rawl.toml calibrate`` at 29a68e6, where only
the comparator and ladder were drawn), because the extraction adds capacitance only and every
decision settles long before its strobe. At ff, 85 C and 1.98 V the codes are 4 and 16 and the
errors +1.25% and +1.53% (``signoff run signoff/crossing.toml`` at d5d0df1). Over 10 mismatch samples at ff_cold, the corner with the largest step, the
pull-up error is -1.58% to +1.78% and the pull-down error -2.19% to +0.88%, every sample
calibrated (``make mismatch-ff-cold`` at 6246b9e, ``doc/runs/mismatch_ff_cold.txt``).

.. figure:: replica_resistance.png

   Replica resistance at OVDD/2 against code at the four corners, half finger on (replica bench,
   extracted cells, ``make plots`` at commit 8e2fdfd).

The drivers' resistance against output voltage was read from one pull-up and one pull-down unit
at each corner's calibrated codes, with the half finger on and the output forced to 0.2, 0.5
and 0.8 OVDD (``bench/ron.sp``, ``make ron`` at commit 9b4765f, ``doc/runs/ron.txt``). The
pull-up is (OVDD - VOUT)/I and the pull-down VOUT/I, both divided by 240 ohm. The window of the
DDR3 SDRAM standard's output driver DC characteristics (there normalised to RZQ/7) is shown
beside them for comparison only, since no row of RAWL is set against it.

.. list-table:: Driver resistance over 240 ohm (T, extracted cells)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Codes
     - Pull-up 0.2
     - Pull-up 0.5
     - Pull-up 0.8
     - Pull-down 0.2
     - Pull-down 0.5
     - Pull-down 0.8
   * - tt
     - 18, 20
     - 1.368
     - 0.997
     - 0.713
     - 0.661
     - 0.998
     - 1.500
   * - ss_hot
     - 34, 49
     - 1.383
     - 0.994
     - 0.697
     - 0.662
     - 0.988
     - 1.472
   * - ff_cold
     - 7, 5
     - 1.331
     - 0.989
     - 0.729
     - 0.634
     - 0.981
     - 1.493
   * - ss_cold
     - 50, 27
     - 1.410
     - 1.006
     - 0.632
     - 0.623
     - 1.002
     - 1.517
   * - DDR3 window
     -
     - 0.9 to 1.4
     - 0.9 to 1.1
     - 0.6 to 1.1
     - 0.6 to 1.1
     - 0.9 to 1.1
     - 0.9 to 1.4

At 0.5 OVDD, where RAWL calibrates, every figure lies inside the window. The pull-down at
0.8 OVDD is 1.47 to 1.52, above the window's 1.4 at every corner, and the pull-up at 0.2 OVDD
reaches 1.41 at ss_cold, just above it. Both ends are set by the bare transistor legs, whose
resistance rises as they leave the linear region. A driver that must meet the DDR3 window needs
a linearising series resistor in each leg, which the replicas would then carry too.

Model
-----

``model/rawl_model.sv`` stands in for the analog blocks around the unchanged state machine. Each
replica is a conductance at the comparator's threshold, G(c, h) = Gm + c Gu + h Gh, in series
with its wire to the sense point. ZQ and npd follow from the conductance dividers, vref is
OVDD/2, and the comparator decides at the falling clock edge with the offset Vos and answers td
later. The model bench (``bench/model.py``) measures Vos and td with the offset deck first, then
Gm, Gu and Gh with the replica deck's outputs held at OVDD/2 + Vos, where every decision is
taken. The replicas' secant conductance changes by about 0.07% a millivolt there, and with the
drawn top's straps of a few milliohms the model taken at OVDD/2 missed the transistors' pull-up
code at ss_hot by one, where the balance lay 7 uV from a code edge. It measures the wires with
``bench/wiring.sp``, runs the calibrate deck for the transistor codes, and then runs the model
at 240 ohm and over 216 to 264 ohm in 1% steps, open and shorted.

.. list-table:: Model bench (M, T; ``make model-parameters`` at 071d28e, and the last row as below)
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - Codes, model
     - Codes, transistors
     - Codes at 216 ohm
     - Codes at 264 ohm
     - Saturated runs
   * - tt
     - 18, 20
     - 18, 20
     - 23, 25
     - 14, 16
     - 0
   * - ss_hot
     - 34, 49
     - 34, 49
     - 40, 56
     - 28, 41
     - 0
   * - ff_cold
     - 7, 5
     - 7, 5
     - 10, 8
     - 3, 1
     - 0
   * - ss_cold
     - 50, 27
     - 50, 27
     - 59, 33
     - 43, 22
     - 0
   * - ff, 85 C, 1.98 V
     - 4, 16
     - 4, 16
     - 8, 22
     - 1, 12
     - 0

No sweep run ended at code 0 or 63 or raised ALARM, so a one-step update has a step left in
either direction over the whole reference range. The narrowest margins are the pull-up at ff, 85 C
and 1.98 V and the pull-down at ff_cold, where a 264 ohm reference gives code 1. The last row comes
from ``signoff run signoff/crossing.toml`` at d5d0df1.

.. figure:: model_error.png

   Calibrated driver error against the reference from 216 to 264 ohm at the four corners
   (model, ``make plots`` at commit 8e2fdfd).

Comparator
----------

The comparator is an nfet_01v8_lvt pair with res_high_po loads, gain 12 at tt, ahead of a
StrongARM latch, with an SR latch that rests at 0 while the comparator is disabled. Its offset is
untrimmed and set by the pair's area.

.. figure:: offset_samples.png

   Offset of the extracted comparator over 30 fixed-seed mismatch samples at tt (offset bench,
   ``make plots`` at commit 7a2d213).

The input-referred noise is an estimate, because ngspice has no periodic noise analysis. A
``.noise`` run of the extracted comparator at tt with the latch in reset (``make noise`` at commit 7a2d213,
``doc/runs/noise.txt``) gives 159 uV rms for the comparator alone over the preamplifier's noise
bandwidth of 99 MHz, against an 8 mV offset limit. The thermal noise of the four poly loads was
also worked by hand as 4kTR per load referred through the pair's transconductance, 29 uV rms.
It is already inside the simulated figure, because the resistor models that the sign-off loads
give res_high_po thermal noise (the run compares one resistor's simulated noise with 4kTR and
finds a ratio of 1.00), so it was not added a second time. The noise of the decision itself is
not estimated.

State machine
-------------

The state machine is ``rtl/rawl_fsm.sv`` with its clock gates in ``rtl/rawl_clock_gate.sv``.
Its routed block for sky130_fd_sc_hd (the flow bench, ``flow/run.sh``, the stock OpenROAD flow,
``make flow`` at commit 071d28e) has 741 cells in a core of 11962 um^2 and a die of 13134 um^2.
Its 26 pins toward rawl_analog sit on its top edge in rawl_analog's order at 0.46 um, from clk
at x 29.67 um to cmp_en at x 41.17 um, and the others on its bottom edge. The worst slack with
a 5% derate is 0.904 ns at the slow corner and 0.264 ns (hold) at the fast corner, with no
routing DRC error, unrouted net or antenna violation. The hold slack is 36 ps short of the
0.3 ns that the flow's hold repair aims at for the 1.98 V corner (it was 0.301 ns before the
pins were constrained); the row asks for 0. Three clock gates, each the kit's
sky130_fd_sc_hd__dlclkp cell timed as a gate, run the sequence while a calibration runs, the
tracking logic while TRACK is high, and the interval counter's 15 upper bits once every 16
cycles.

.. list-table:: State machine current at the typical Liberty (tt_025C_1v80, 10 MHz)
   :header-rows: 1
   :widths: 40 15 45

   * - Mode
     - Current
     - Where it goes
   * - Idle, TRACK low
     - 3.41 uA
     - seven free-running synchroniser flip-flops (reset, START, TRACK) 1.57 uA, three gates
       0.43 uA, clock buffers 1.40 uA
   * - Idle, TRACK high, between short calibrations
     - 7.15 uA
     - ten more flip-flops on the tracking clock (SHORT_START and UPD_ACK synchronisers, the
       grant record, the counter's four low bits) 2.55 uA, their own clock buffers 1.01 uA, the
       gates 0.20 uA more
   * - Running
     - 87 uA
     - the flow's default activity with the sequence gate open

The idle figures hold every input static and set the gates' enables: all closed with TRACK low,
and with TRACK high the tracking gate open and the counter's gate open one cycle in 16. The plan
expected under 4 uA with TRACK high, counting the interval counter alone. The two synchronisers
and the tracking clock's buffers, which that estimate left out, take most of the difference, and
no gating keeps them off while a SHORT_START pulse or a grant must be caught.

.. figure:: flow.png

   The routed state machine, metal layers only (``make flow`` at commit 071d28e).

Drawn cells
-----------

Every analog cell is drawn by its own klayout.db script in ``layout/`` and signed off in
``signoff/core.toml``: zero errors in KLayout's and Magic's DRC, an LVS match, and its rows on the
extracted netlist (capacitance only). The figures below come from ``signoff run signoff/core.toml``
at commit d5d0df1.

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 22 24 14 20 20

   * - Cell
     - Size
     - Area
     - Devices (schematic)
     - Extracted wiring
   * - rawl_comparator
     - 20.29 um x 54.92 um
     - 1114 um^2
     - 57
     - 131 fF
   * - rawl_ladder
     - 68.95 um x 77.92 um
     - 5373 um^2
     - 14
     - 130 fF
   * - rawl_sense
     - 28.09 um x 19.44 um
     - 546 um^2
     - 12
     - 93 fF
   * - rawl_preplica
     - 37.46 um x 27.34 um
     - 1024 um^2
     - 109
     - 265 fF
   * - rawl_nreplica
     - 55.82 um x 33.74 um
     - 1883 um^2
     - 125
     - 287 fF

The five cells total 9940 um^2. The top cell that joins them, rawl_analog, is described under
Analog top below.

Each replica is three rows of unit fingers, every finger its own gate. Legs 32 to 4 are placed
in groups of four symmetric about the array's centre in rows and columns, leg 2 and the half
finger's series pair sit in the centre row, and the main device takes the outermost columns and
the rest of the centre row, so a linear gradient in either direction moves every leg by the same
fraction. Every row starts and ends on a source strip with a shorted dummy. Each strip carries
licons at full density (two on a 0.6 um pfet finger, one on a 0.5 um nfet finger), as the
kit's model was fitted. The eight gate drivers sit in their own row under the array.

The extraction holds no resistance, so the shared straps were computed by hand from the drawn
geometry, with Magic's typical sheet resistance of 47 mohm/sq for metal3 and metal4 (in parallel
over each band, joined by via3 over its whole area) and 3.41 ohm a via3. The figure is the
resistance from the farthest strip's via stack to the pin.

.. list-table:: Replica straps
   :header-rows: 1
   :widths: 40 30 30

   * - Strap
     - Typical sheet
     - Highest sheet in Magic's tech file
   * - rawl_preplica, out
     - 0.35 ohm
     - 0.44 ohm
   * - rawl_preplica, ovdd
     - 0.36 ohm
     - 0.44 ohm
   * - rawl_nreplica, out
     - 0.37 ohm
     - 0.46 ohm
   * - rawl_nreplica, vss
     - 0.38 ohm
     - 0.47 ohm

Each strip's own via stack from li to the band (about 9 ohm on the pfet and 14 ohm on the nfet,
mostly its mcons) is in series with one or two fingers of about 8 kohm. That adds about 0.5%
(pfet) and 0.7% (nfet) to every finger alike, which the extraction does not see. The search
replicas and the drivers are the same cell, so the calibrated driver is not moved by it, and
the range figures move by that fraction.

The sense cell draws its two selected gates, the always-on reference gate and its dummy side by
side in one orientation, each an nfet_01v8_lvt 4/0.15 finger under three pfet_01v8_lvt 8/0.75
fingers whose strips read in, out, in, out. From the cell alone vsen carries 90.5 fF with the
ZQ gate selected and vrefs 121.6 fF, extracted at tt (``make sense-load`` at 38ba6a1,
``doc/runs/sense_load.txt``). The schematic gives 57.0 fF and 69.5 fF, an excess of 12.5 fF on
vrefs (``signoff sim signoff/core.toml sense_load --corner tt --schematic`` at 7ae0147). Most of
the extracted excess of 31 fF is Magic's: where the dummy's source and drain are one net, the
extracted netlist of ``signoff run signoff/core.toml`` gives that source the whole net's diffusion
area while the other devices keep their own, 52.8 um^2 of p-diffusion where 31.7 um^2 are drawn.
vrefs sits at vref for the whole search, so its load sets no settling.

.. figure:: core.png

   The drawn comparator, ladder, sense gates, pull-up replica and pull-down replica, left to
   right (``make plot`` at commit d5d0df1).

Analog top
----------

rawl_analog joins the five drawn cells into one block of 145.5 um x 134.0 um (19,497 um^2),
clean in KLayout's and Magic's DRC and matched in LVS with 429 devices and 29 ports, its LEF
checked (``signoff run signoff/core.toml`` in ``.ci/run`` at commit fe5ae35).
It is drawn by ``layout/rawl_analog.py``, which places the cells as instances and writes every
route between them as explicit rectangles and vias. The abstract, ``build/lef/rawl_analog.lef``,
is written by Magic from the GDS (``layout/lef.tcl``): the pins are their drawn pin shapes, and
metal1 to metal4 are obstructed elsewhere, so the SoC may route over the block on metal5 only.

.. figure:: top.png

   rawl_analog as drawn (``make plot`` at commit 071d28e). Bottom to top: the logic pins
   and their channel under the VSS strap, the replicas A, B and C, the OVDD strap, then the
   ladder, the sense cell and the comparator above it.

The three replicas share one row above the logic pins, so that all their inputs face the logic
edge. A sits on the pad side with its output spine next to the ZQ pin. B is mirrored, so that its
source spine meets A's and its output spine faces C's, and npd is one short strap between B and
C with the sense tap at its middle. The ladder, the sense cell and the comparator sit above the
OVDD strap. vsen and vrefs leave the sense cell's top and run to the comparator's inp and inn as
one pair of metal2 tracks of equal length with a VSS track on each outer side, and vref crosses
both once on its way to the ladder. CLK, CMP_EN and CMP reach the comparator over its top and
down its far side, so none of them runs beside the pair.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Pin
     - Layer
     - Place
   * - zq
     - metal4
     - left edge, x 0 to 2.0 um, y 29.2 um to 42.3 um; the pad edge
   * - ovdd
     - metal4
     - the strap between the rows, y 50.0 um to 55.0 um, x 0 to 141.9 um
   * - vss
     - metal4
     - the strap over the logic channel (y 0.6 um to 17.5 um), the strap along the top edge
       (y 131.0 um to 134.0 um) and the column along the right edge that joins them
   * - clk, cmp, pua_on6 to pua_on0, pub_on6 to pub_on0, pdn_on6 to pdn_on0, sense_pu,
       sense_pd, cmp_en
     - metal2
     - bottom edge, in this order from x = 34.00 um in steps of 0.46 um (the sky130hd metal2
       pitch), each 0.14 um wide and 0.5 um deep

The flow places rawl_fsm's matching pins on its top edge in the same order and at the same
pitch (``flow/pins.tcl``, checked on the routed DEF by ``flow/pin_order.py``), so the state
machine placed under the macro, with its clk pin under the macro's, reaches every pin by a
straight metal2 wire. The onh inputs of the replicas are tied inside: A's and C's to VSS, B's to
OVDD.

Straps and currents
~~~~~~~~~~~~~~~~~~~

A search path carries up to 4.6 mA at balance (0.99 V across 216 ohm at 1.98 V) and under
6 mA for the first trial code of a search at ff_cold. The straps that carry it
between a replica and its balance point are metal4 under the kit's metal4 resistor marker, so
that the schematic, LVS and the capacitance-only extraction all hold them as
sky130_fd_pr__res_generic_m4. Every supply feed of a replica is shared with one of the ladder's
taps: the ladder's OVDD is tapped where the sources of A and B join, and its VSS on C's source
spine, each by a metal3 strap that carries only the ladder's 50 uA. A feed drop then moves vref
by the same fraction as the balance point and cancels, so no feed is in the loop.

Electromigration limits are the kit's DC average figures at 90 C (6.8 mA/um for metal3 and
metal4). The straps' resistances are the strap deck's at tt (below), and plain metal's are from
the drawn geometry at 47 mohm/sq.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 16 14 14

   * - Strap
     - Layer
     - Width x length
     - Resistance
     - Current
     - Limit
   * - rza, A's output to the ZQ pin
     - metal4
     - 13.1 um x 1.62 um
     - 5.7 mohm
     - 6 mA
     - 89 mA
   * - rnb and rnc, B and C to the npd tap
     - metal4
     - 13.1 um x 2.0 um
     - 7.0 mohm each
     - 6 mA
     - 89 mA
   * - A and B sources to the OVDD strap
     - metal4
     - 7.0 um x 11.0 um
     - 74 mohm, cancelled by the ladder's tap
     - 6 mA
     - 48 mA
   * - C's source to the VSS strap
     - metal4
     - 3.9 um x 7.1 um
     - 86 mohm, cancelled by the ladder's tap
     - 6 mA
     - 27 mA
   * - ladder OVDD tap
     - metal3
     - 2.0 um and 1.0 um, 28 um in all
     - 0.95 ohm and one via1 and via2
     - 50 uA
     - 6.8 mA
   * - ladder VSS tap
     - metal3
     - 2.0 um, 93 um in all
     - 2.19 ohm and one via1 and via2
     - 50 uA
     - 13.6 mA

The two taps' via stacks are alike, so their drops (about 0.4 mV each) cancel in vref. The
taps' metal leaves about 60 uV more on the VSS side, which moves vref by about 30 uV and a code's
balance by about 0.007%. The strap rows of ``signoff/core.toml`` judge the drawn straps' shift
of both balances with a DC deck on the extracted top (``bench/straps.sp``, replica A at code 18,
B at 18 against C at 20).

.. list-table:: Strap shift on the extracted top (``signoff sim signoff/core.toml straps`` at commit 071d28e; limit 0.2% each)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - rza
     - rnb, rnc
     - Pull-up shift
     - Pull-down shift
   * - tt
     - 5.70 mohm
     - 7.04 mohm
     - -0.0024%
     - -0.0024%
   * - ss_hot
     - 7.89 mohm
     - 9.74 mohm
     - -0.0033%
     - -0.0033%
   * - ff_cold
     - 4.03 mohm
     - 4.97 mohm
     - -0.0017%
     - -0.0017%
   * - ss_cold
     - 5.53 mohm
     - 6.82 mohm
     - -0.0023%
     - -0.0023%

rnb and rnc are drawn alike, so they cancel in the pull-down balance, and both shifts are A's
strap alone. The resistances differ by corner because the kit's metal4 sheet resistance follows
the corner's resistor setting and temperature.

Results on the extracted top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibrate deck runs on the whole extracted macro, routes included, in
``signoff/core.toml`` (``signoff sim signoff/core.toml calibrate`` at commit 071d28e, against ``signoff sim
signoff/rawl.toml calibrate`` at the same commit). The leaf-extracted figures are those of
``signoff/rawl.toml`` (README results), where the five cells are extracted alone and joined by
the schematic.

.. list-table:: Calibration on the extracted top and on the leaf-extracted cells
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Corner
     - Codes
     - Pull-up error, top
     - Pull-down error, top
     - Pull-up, pull-down, leaf cells
     - Sense residue, top
   * - tt
     - 18, 20
     - -0.32%
     - -0.22%
     - -0.32%, -0.22%
     - 0.54 uV, 0.61 uV
   * - ss_hot
     - 34, 49
     - -0.65%
     - -1.16%
     - -0.65%, -1.16%
     - 0.70 uV, 0.63 uV
   * - ff_cold
     - 7, 5
     - -1.13%
     - -1.87%
     - -1.13%, -1.87%
     - 0.70 uV, 0.66 uV
   * - ss_cold
     - 50, 27
     - +0.61%
     - +0.21%
     - +0.61%, +0.21%
     - 0.63 uV, 0.64 uV

Both netlists reach the same codes and the same errors to the printed digits at every corner,
because the drawn straps (a few milliohms) and the routes' capacitance move no balance by a
measurable fraction of a step. The average OVDD current during a run is 2.60 mA (ss_cold) to
3.51 mA (ff_cold) and the idle current after DONE 0.006 uA to 0.034 uA, as on the leaf cells.

Wire loads
~~~~~~~~~~

The schematic held estimated wire capacitors until the top was drawn. The table gives each
estimate beside the extracted capacitance of its net on the whole top, and beside the routes'
own share, which is the top's figure less the extracted figures of the cells on that net
(``doc/wire_loads.py`` on the netlists of ``signoff extract signoff/core.toml`` at commit
071d28e). The strap resistors split ZQ and npd from the replicas' outputs, so zq and npd
hold the routes to the sense cell only.

.. list-table:: Wire loads (fF)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Net
     - Estimate
     - Extracted, whole net
     - Routes' share
   * - zq
     - 60
     - 21.5
     - 16.2
   * - npd
     - 40
     - 13.6
     - 7.7
   * - vsen
     - 15
     - 23.1
     - 4.3
   * - vrefs
     - 15
     - 25.0
     - 4.6
   * - vref
     - 20
     - 26.7
     - 6.3
   * - cmp
     - 10
     - 61.3
     - 59.9
   * - clk
     - 25
     - 56.6
     - 53.9
   * - cmp_en
     - 25
     - 69.3
     - 59.6
   * - sense_pu, sense_pd
     - 8 each
     - 44.7, 45.0
     - 37.9, 39.3
   * - pua_on6 to pua_on0
     - 8 each
     - 5.0 to 7.9
     - 4.4 to 7.2
   * - pub_on6 to pub_on0
     - 8 each
     - 6.2 to 9.9
     - 5.5 to 9.3
   * - pdn_on6 to pdn_on0
     - 8 each
     - 17.4 to 25.5
     - 16.7 to 24.8

vsen and vrefs differ by 0.27 fF in their routes' share and by 1.86 fF in all. The control
lines' routes are longer than the estimates, mostly because the logic channel lies under the
metal4 VSS strap, and cmp now carries about 61 fF. The calibrate deck on the extracted top
reaches the same codes as the leaf-extracted deck at every corner.

Integration
~~~~~~~~~~~

- ZQ: the route from the ZQ pin to the bond pad carries the search current inside the loop,
  because the sense gate taps the pin. The search sets A plus that route to 240 ohm, so the
  drivers end high by the route's share of 240 ohm, about +0.42% an ohm. Abut the ZQ pad, keep at
  most 0.5 ohm from the ZQ pin to the bond pad, and use a pad whose protection has no series
  resistor.
  ``make zq-route`` at commit fbd28d8 (``doc/runs/zq_route_tt.txt``) ran the calibrate deck on
  the extracted top at tt with 2 ohm in ZQ. The target moved by +0.83%, which took both codes
  one step (18 to 17 and 20 to 19) and the errors from -0.32% and -0.22% to +1.87% and +1.88%.
- VSS: vref is made against the macro's VSS while the reference returns to board ground. With
  the macro's VSS dG volts above the reference's ground, the pull-up balance moves by about
  -2 dG/OVDD (-1.2% for 10 mV at 1.62 V), and the pull-down follows through B. No OVDD term
  cancels it. Bring the macro's VSS to the interface's ground pads on a strap that carries no
  other block's current.
  ``make ground-offset`` at commit fbd28d8 ran the deck on the extracted top at ss_hot with the
  macro's VSS 10 mV and 20 mV above the reference's ground
  (``doc/runs/ground_offset_ss_hot.txt`` and ``doc/runs/ground_offset_20mv_ss_hot.txt``). At
  10 mV both codes stayed at 34 and 49, because ss_hot's target sits 0.04% inside code 34 and
  code 35 needs a move of -1.55%, 12.7 mV by the model's parameters at that corner. At 20 mV both
  codes moved by one, the pull-up error from -0.65% to -2.22% and the pull-down error from
  -1.16% to -2.41%.
- Supplies: drop the metal5 grid onto the OVDD strap and both VSS straps. The macro draws
  3.5 mA at most on average during a calibration, with peaks under 6 mA in a search path.
- Routing: metal1 to metal4 are obstructed over the whole block except at the pins.
