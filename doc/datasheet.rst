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
six binary legs of equal unit legs and a half unit, which is off in A and C during the search and
on in B and in the drivers, so the driver lands within half a step of 240 ohm. A unit leg is one
transistor finger with its own poly resistor on its drain side, which holds the driver's
resistance against output voltage inside DDR3's output-driver table.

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
     - a synchronised rising edge begins one full calibration and clears DONE and ALARM. START
       must be low at the third rising CLK edge after RST_N rises.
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
skipped and DONE rises at the 22nd edge. START held high after DONE starts nothing, and a START
edge during a calibration is ignored. START must still be low at the third rising CLK edge after
RST_N rises, because the START synchroniser is held until the reset has passed its two
flip-flops. A START that rose earlier is not an edge and starts nothing. The logic bench
(``bench/logic_tb.sv``) checks START held high after DONE, a START edge during a calibration and
START already high when RST_N rises; it does not check a START that rises in the first two CLK
cycles after RST_N rises.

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
   drawn cells extracted (``make track-plot``, at commit 3889e8a). The host's UPD_ACK follows
   UPD_REQ half a cycle later. Both codes step down on the edge on which UPD_REQ falls.

The track bench (``bench/track.sp``) runs the whole macro on transistors with the five drawn
cells extracted. It makes a full calibration at 240 ohm, then opens a board switch that adds
6 ohm to the reference (+2.5%), runs four short calibrations back to back through SHORT_START,
each in its granted window, and ends with a full calibration at 246 ohm. The figures below come
from ``signoff sim signoff/rawl.toml track`` at commit b31c2e8, at the four corners. Energy is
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
     - 20, 21
     - 18, 19
     - 18, 19
     - 3
     - 15
     - 5.57 nJ
   * - ss_hot
     - 36, 44
     - 34, 42
     - 34, 42
     - 3
     - 15
     - 4.47 nJ
   * - ff_cold
     - 8, 7
     - 7, 6
     - 7, 6
     - 2
     - 15
     - 6.80 nJ
   * - ss_cold
     - 47, 26
     - 45, 24
     - 45, 24
     - 3
     - 15
     - 4.47 nJ

Windows to settle count the short calibrations up to the first that changes neither code. The
tracked codes equal the full calibration's at every corner (the project's row allows 1 LSB), and
the longest window takes 15 edges (the row allows 16). The step moves both codes by two at
every corner but ff_cold, where the step of 2.1% takes one. The sense residue at the deciding
strobes of the short calibrations stays under 2.6 uV. The comparator's reference, vrefs, moves
from a window's first deciding strobe to its last by 3.8 uV at tt, 4.3 uV at ss_hot, 1.6 uV at
ff_cold and 5.3 uV at ss_cold (row track_vref_settling, at most 100 uV). During a window the
macro draws 0.09 mA in the wake cycles and about 3.4 mA in each comparison (one 480 ohm path),
read from the ss_cold waveforms of the same bench at commit 5d29794.

Tracking over temperature is too long a record for transistors. The model bench sweeps the
temperature from -20 C to 85 C and back in 0.5 C steps at each corner's process and supply, with
the model's parameters interpolated quadratically between replica and offset runs at -20, 27 and
85 C, and runs one short calibration at each step on the state machine's own 1024-cycle
interval. Each is judged as its window ends, the pull-up against a full calibration's code and
the pull-down against a search against copy B at the tracked pull-up code. From ``make
model-parameters`` at commit b31c2e8, with the replicas measured at the comparator's threshold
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
     - 38
     - 0
   * - ss_hot
     - 0 LSB
     - 0 LSB
     - 78
     - 0
   * - ff_cold
     - 0 LSB
     - 0 LSB
     - 24
     - 0
   * - ss_cold
     - 0 LSB
     - 0 LSB
     - 78
     - 0

ss_hot and ss_cold share their process and supply, so their records are the same, as are those
of ff_cold and the fast, hot, high-supply crossing, which ``signoff/crossing.toml`` also runs
(24 updates, 0 LSB and no ALARM there, ``signoff sim signoff/crossing.toml model`` at commit
b31c2e8). The records hold fewer updates than before the replicas were redrawn on the unit leg,
because part of each leg is now poly, whose temperature coefficient (0.05% a kelvin) is far
below the transistor's, so a leg's resistance moves less over the sweep.

.. figure:: model_drift.png

   The drift record of each corner (``make plots`` at commit 3889e8a, with the model's
   parameters of ``make model-parameters`` at b31c2e8). ss_hot's record is ss_cold's and lies
   under it.

Between windows the analog blocks are off. With TRACK high the state machine draws 7.17 uA and
with TRACK low 3.42 uA (State machine, below). The analog blocks draw 0.006 uA to 0.038 uA after
a full calibration (idd_idle_ua of the calibrate bench on extracted cells, ``signoff sim
signoff/rawl.toml calibrate`` at commit b31c2e8), and 10 nA to 58 nA, highest at ss_hot,
averaged over the 400 ns before each grant in the waveforms of the track run at commit 9b4765f,
clock feedthrough included.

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
(ff_n40C_1v95), which the flow uses as its fast corner. For this reason the flow keeps 0.3 ns of
hold margin at that corner, and its hold repair aims at 0.35 ns because the routed parasitics
take up to 0.05 ns of it back. The transistor benches run at 1.98 V on the PDK's models.

Characteristics
---------------

Unless a row names another source, the replica, calibrate, track and model figures come from
``signoff sim`` runs of each bench of ``signoff/rawl.toml``, ``signoff/core.toml`` and
``signoff/crossing.toml`` at commit b31c2e8, at the corners and with the samples that
``signoff run`` judges. The comparator, ladder and sense-gate figures come from ``signoff run
signoff/core.toml`` at commit d5d0df1, and those three cells are unchanged since. The logic bench
and the flow figures come from the runs named under State machine. The corners are tt (1.80 V,
27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ff_cold (1.98 V, -20 C, low) and
ss_cold (1.62 V, -20 C, high), with fixed-seed mismatch samples at tt. All five analog cells are
drawn and simulated extracted (capacitance only), joined by the top's schematic with its three
strap resistors, and the calibrate bench co-simulates the state machine in Icarus through
d_cosim. Source names the netlist: T for transistors (the five extracted cells), X for one
extracted cell alone, M for the real-number model, L for the state machine in Icarus and F for the
routed standard-cell block. The drawn top's own figures, from the whole extracted macro, are
under Analog top. The RON and MMpupd rows hold at ff, 85 C and 1.98 V too (Codes and driver
resistance).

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
     - -0.17% to +0.63%
     - T
     - ss_cold
   * - Pull-down error
     - within 14%
     - +0.18% to +0.56%
     - T
     - tt
   * - Pull-up error, 10 mismatch samples
     - within 7%
     - -0.25% to +0.44%
     - T
     - tt
   * - Pull-down error, 10 mismatch samples
     - within 14%
     - -1.32% to +0.75%
     - T
     - tt
   * - Replica steps that do not fall, 64 codes of both cells
     - 0
     - 0
     - T
     - every corner
   * - Replica step between the codes that bracket 240 ohm
     - at most 5%
     - 1.28% to 2.20%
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
     - 3.02 mA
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
     - 1.172 ns (hold)
     - F
     - ss_100C_1v60
   * - Worst setup or hold slack, fast Liberty, 5% derate
     - at least 0
     - 0.346 ns (hold)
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
     - -0.17% to +0.63%
     - T
     - ss_cold
   * - Pull-down error
     - within 10%
     - +0.18% to +0.56%
     - T
     - tt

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
     - 289.0 ohm
     - T
     - ff_cold
   * - Same, at ff, 85 C, 1.98 V (``signoff/crossing.toml``)
     - at least 264 ohm
     - 289.2 ohm
     - T
     - that crossing
   * - Code 63, half finger off, weaker cell
     - at most 216 ohm
     - 205.3 ohm
     - T
     - ss_cold
   * - rawl_preplica alone: steps that do not fall, main device, code 63
     - 0, at least 264 ohm, at most 216 ohm
     - 0, 289.0 ohm, 205.3 ohm
     - X
     - ff_cold, ss_cold
   * - rawl_nreplica alone: steps that do not fall, main device, code 63
     - 0, at least 264 ohm, at most 216 ohm
     - 0, 289.0 ohm, 196.4 ohm
     - X
     - ff_cold, ss_hot
   * - Driver pull-up at 0.2 OVDD over 240 ohm, calibrated codes
     - 0.9 to 1.4
     - 1.10 to 1.35
     - T
     - ss_cold
   * - Driver pull-up at 0.5 OVDD
     - 0.9 to 1.1
     - 0.998 to 1.006
     - T
     - ss_cold
   * - Driver pull-up at 0.8 OVDD
     - 0.6 to 1.1
     - 0.81 to 0.93
     - T
     - ff, 85 C, 1.98 V
   * - Driver pull-down at 0.2 OVDD
     - 0.6 to 1.1
     - 0.89 to 0.95
     - T
     - ff_cold
   * - Driver pull-down at 0.5 OVDD
     - 0.9 to 1.1
     - 0.993 to 1.006
     - T
     - tt
   * - Driver pull-down at 0.8 OVDD
     - 0.9 to 1.4
     - 1.10 to 1.24
     - T
     - ss_hot
   * - Pull-up against pull-down at 0.5 OVDD over 240 ohm (DDR3's MMpupd)
     - within 10%
     - -0.66% to +0.60%
     - T
     - tt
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
     - 0.0011 mV
     - T
     - ss_hot
   * - Sense residue at a deciding strobe, pull-down
     - at most 0.1 mV
     - 0.0002 mV
     - T
     - ss_hot
   * - OVDD current before START, CLK running
     - at most 1 uA
     - 0.0005 uA to 0.027 uA
     - T
     - ss_hot
   * - Same, at ff, 85 C, 1.98 V (``signoff/crossing.toml``)
     - at most 1 uA
     - 0.93 uA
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

.. list-table:: Calibration at 240 ohm (T, ``signoff sim signoff/rawl.toml calibrate`` at b31c2e8)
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
     - 20
     - 21
     - 239.7 ohm
     - 241.3 ohm
     - 3.02 mA
     - 0.013 uA
   * - ss_hot
     - 36
     - 44
     - 240.7 ohm
     - 241.2 ohm
     - 2.67 mA
     - 0.038 uA
   * - ff_cold
     - 8
     - 7
     - 239.6 ohm
     - 240.4 ohm
     - 3.45 mA
     - 0.010 uA
   * - ss_cold
     - 47
     - 26
     - 241.5 ohm
     - 241.1 ohm
     - 2.62 mA
     - 0.006 uA
   * - ff, 85 C, 1.98 V
     - 8
     - 19
     - 239.7 ohm
     - 238.2 ohm
     - 3.42 mA
     - 1.04 uA

The driver resistance is read from one pull-up and one pull-down unit, built as the replica cells
with the half finger on, fed from their own supply and held at OVDD/2 after DONE. The current
after DONE is the macro's with CLK running, analog part only. At ff, 85 C and 1.98 V the off
replicas' leakage sets it, as it sets the 0.93 uA before START there. The last row comes from
``signoff sim signoff/crossing.toml calibrate`` at b31c2e8.

After the OVDD/2 reading the calibrate deck holds both units' outputs at 0.2, 0.5 and 0.8 OVDD in
turn, 150 ns a point, and reads RON from the last 100 ns of each: the pull-up as
(OVDD - VOUT)/I and the pull-down as VOUT/I, both over 240 ohm, with MMpupd the pull-up less the
pull-down at 0.5 OVDD over 240 ohm. Each is a row of the project at every corner and at the
crossing, against the DDR3 SDRAM standard's output driver DC characteristics, there normalised
to RZQ/7 and here to the 240 ohm of one slice.

.. list-table:: Driver resistance over 240 ohm at the calibrated codes (T, extracted cells, same runs)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Pull-up 0.2
     - Pull-up 0.5
     - Pull-up 0.8
     - Pull-down 0.2
     - Pull-down 0.5
     - Pull-down 0.8
     - MMpupd
   * - tt
     - 1.184
     - 0.999
     - 0.898
     - 0.929
     - 1.006
     - 1.157
     - -0.66%
   * - ss_hot
     - 1.233
     - 1.003
     - 0.879
     - 0.892
     - 1.005
     - 1.244
     - -0.19%
   * - ff_cold
     - 1.141
     - 0.998
     - 0.917
     - 0.949
     - 1.002
     - 1.096
     - -0.35%
   * - ss_cold
     - 1.346
     - 1.006
     - 0.810
     - 0.913
     - 1.005
     - 1.223
     - +0.18%
   * - ff, 85 C, 1.98 V
     - 1.102
     - 0.999
     - 0.932
     - 0.920
     - 0.993
     - 1.121
     - +0.60%
   * - DDR3 window
     - 0.9 to 1.4
     - 0.9 to 1.1
     - 0.6 to 1.1
     - 0.6 to 1.1
     - 0.9 to 1.1
     - 0.9 to 1.4
     - within 10%

Every figure lies inside the window with a margin of at least 0.05, the pull-up at 0.2 OVDD at
ss_cold being nearest its bound. Before the replicas were built of unit legs, the bare fingers
put the pull-down at 0.8 OVDD at 1.47 to 1.52 and the pull-up at 0.2 OVDD at up to 1.41 (ron
bench at commit 9b4765f, since replaced by these rows). The unit leg is described below.

Over 10 mismatch samples at tt the pull-up error is -0.25% to +0.44% and the pull-down error
-1.32% to +0.75%, every sample calibrated (``signoff sim signoff/rawl.toml calibrate --samples
10`` at b31c2e8). Over 30 samples at ff_cold and at the crossing the pull-up error is split into
its terms under Pull-up error by term.

.. figure:: replica_resistance.png

   Replica resistance at OVDD/2 against code at the four corners, half finger on (replica bench,
   extracted cells, ``make plots`` at commit 3889e8a).

Unit leg
--------

Every finger of both replicas is a unit leg: the finger and its own res_high_po_0p35 segment in
series on its drain side, so that a leg's weight stays a count of identical units. The pull-up
leg is a pfet_01v8 finger of 0.6/0.16 um with 5 um of poly, the pull-down leg an nfet_01v8
finger of 0.6/0.7 um with 6.5 um of poly. The poly takes 40% of the pull-up leg's voltage at
OVDD/2 at tt and 53% of the pull-down leg's, because the nfet leaves saturation late as its drain
rises and needs the larger share to hold its resistance at 0.8 OVDD. The main device is 41 legs
in rawl_preplica and 37 in rawl_nreplica, the binary legs 1 to 32 legs, and the half unit a
series pair of two legs.

.. list-table:: One unit leg, schematic (``make unit-leg`` at commit 47c4c8d, ``doc/runs/unit_leg.txt``)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Pull-up at OVDD/2
     - 0.2 over 0.5
     - 0.8 over 0.5
     - Pull-down at OVDD/2
     - 0.8 over 0.5
     - 0.2 over 0.5
   * - tt
     - 14.73 kohm
     - 1.184
     - 0.900
     - 14.11 kohm
     - 1.149
     - 0.924
   * - ss_hot
     - 18.64 kohm
     - 1.228
     - 0.877
     - 19.64 kohm
     - 1.237
     - 0.889
   * - ff_cold
     - 11.85 kohm
     - 1.142
     - 0.919
     - 10.69 kohm
     - 1.092
     - 0.947
   * - ss_cold
     - 21.35 kohm
     - 1.337
     - 0.806
     - 15.30 kohm
     - 1.216
     - 0.910
   * - ff, 85 C, 1.98 V
     - 11.86 kohm
     - 1.103
     - 0.934
     - 13.45 kohm
     - 1.128
     - 0.927

The pull-up leg spreads 1.80 times from ff_cold to ss_cold and the pull-down leg 1.84 times from
ff_cold to ss_hot, against 2.39 and 2.33 for the bare fingers. Both ends of the reference range
hold with six bits only if the leg is strong enough: with N main legs, the main device alone at
least 5% above 264 ohm at the strongest corner needs N at most R_s/277.2, and code 63 at least 3%
below 216 ohm at the weakest needs N + 63 at least S R_s/209.5, where R_s is the leg at the
strongest corner and S its spread. Both hold when R_s is at most 13.2 kohm/(S - 0.756), that is
12.6 kohm for the pull-up leg (11.85 kohm drawn) and 12.2 kohm for the pull-down leg
(10.69 kohm). N may then be 39 to 42 (pull-up) and 31 to 38 (pull-down), and 41 and 37 leave the
main device alone at 289.0 ohm at ff_cold (and 289.2 ohm at ff, 85 C, 1.98 V), 9.5% above
264 ohm, with code 63 at 205.3 ohm (pull-up, ss_cold) and 196.4 ohm (pull-down, ss_hot), 4.9%
and 9.1% below 216 ohm (replica bench, extracted cells). The step between the codes that bracket
240 ohm is 1.69% (tt), 1.28% (ss_hot), 2.20% (ff_cold) and 1.56% (ss_cold) at its larger cell,
and 2.06% at ff, 85 C, 1.98 V, against 1.62% to 3.01% with the bare fingers.

Pull-up error by term
---------------------

The calibrate deck splits each run's pull-up error into two factors. Term (a) is the driver
unit against search replica A at the same code, both with the half finger off: A's conductance is
read at the pull-up search's final comparison, as its current out of the ZQ pin over OVDD less
ZQ, and the unit's at the same ZQ voltage from three points after DONE (OVDD/2 and 25 mV either
side). Term (b) is A at its code against the reference, which holds the quantisation, the
comparator's offset and the ladder, and is defined so that 1 + total = (1 + a)(1 + b). ``make
mismatch-terms`` runs 30 fixed-seed mismatch samples of the calibrate bench at ff_cold and at ff,
85 C, 1.98 V, 30 of the offset bench and one of the replica bench at each, and records the
terms (``doc/runs/mismatch_terms.txt``, at commit 47c4c8d).

.. list-table:: Pull-up error over 30 mismatch samples (T, extracted cells)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ff_cold
     - ff, 85 C, 1.98 V
   * - sigma of (a), driver unit against A
     - 0.359%
     - 0.301%
   * - sigma of (b), A against the reference
     - 0.212%
     - 0.177%
   * - covariance of (a) and (b)
     - -0.0585 %^2
     - -0.0409 %^2
   * - sigma of the total
     - 0.237%
     - 0.199%
   * - sigma_a^2 + sigma_b^2 + 2 cov, against sigma_total^2
     - 0.0567 %^2 against 0.0563 %^2
     - 0.0400 %^2 against 0.0398 %^2
   * - mean of the total
     - -0.13%
     - -0.11%
   * - comparator offset, sigma over 30 samples at 1.98 V
     - 1.74 mV
     - 1.78 mV
   * - offset term, 4 sigma_vos/OVDD
     - 0.351%
     - 0.360%
   * - quantisation bound, half the step
     - 1.03%
     - 1.03%

The squares add to within 0.7% of the total's variance, the rest being the product term that
the split carries. Every sample at both corners ended at pull-up code 8, so the comparator's
offset and the ladder moved the decision threshold only inside one step and changed no code.
Term (b) therefore varied with A's own mismatch alone, against the driver unit's in (a), which is
why the two are strongly anti-correlated (-0.77 at ff_cold) and the total's sigma (0.24%) is
smaller than sigma_a. The offset deck's own samples give an offset term of 0.35% at 1.98 V,
larger than sigma_b itself; in these samples it is held inside the quantisation bound, and it
moves the error by up to a step only where a reference lies near a code edge.

The project's goal is the pull-up within 3% everywhere, counted as the quantisation bound plus
3 sigma of the random terms. Taking the random terms as sigma_a and the offset term added in
root sum of squares (0.50% and 0.47%), the figure is 2.54% at ff_cold and 2.44% at the crossing,
0.46% and 0.56% inside the goal. Taking the total's sigma instead, it is 1.74% and 1.63%.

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

.. list-table:: Model bench (M, T; ``make model-parameters`` at b31c2e8, and the last row as below)
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - Codes, model
     - Codes, transistors
     - Codes at 216 ohm
     - Codes at 264 ohm
     - Saturated runs
   * - tt
     - 20, 21
     - 20, 21
     - 27, 28
     - 14, 16
     - 0
   * - ss_hot
     - 36, 44
     - 36, 44
     - 45, 54
     - 29, 37
     - 0
   * - ff_cold
     - 8, 7
     - 8, 7
     - 13, 12
     - 3, 3
     - 0
   * - ss_cold
     - 47, 26
     - 47, 26
     - 57, 33
     - 39, 20
     - 0
   * - ff, 85 C, 1.98 V
     - 8, 19
     - 8, 19
     - 13, 24
     - 3, 13
     - 0

No sweep run ended at code 0 or 63 or raised ALARM, so a one-step update has a step left in
either direction over the whole reference range. The narrowest margins are at ff_cold and at ff,
85 C and 1.98 V, where a 264 ohm reference gives code 3, and at ss_cold, where 216 ohm gives
pull-up code 57. The last row comes from ``signoff sim signoff/crossing.toml model`` at b31c2e8.
With the main device drawn at 33 of its 41 legs (the planted fault preplica_main33), the model
raises ALARM at 216, 218.4 and 220.8 ohm at ss_cold (``signoff sim signoff/rawl.toml model``
on a copy of b31c2e8 with that patch), so the row model_range_216_264 catches it.

.. figure:: model_error.png

   Calibrated driver error against the reference from 216 to 264 ohm at the four corners
   (model, ``make plots`` at commit 3889e8a).

Comparator
----------

The comparator is an nfet_01v8_lvt pair with res_high_po loads, gain 12 at tt, ahead of a
StrongARM latch, with an SR latch that rests at 0 while the comparator is disabled. Its offset is
untrimmed and set by the pair's area.

.. figure:: offset_samples.png

   Offset of the extracted comparator over 30 fixed-seed mismatch samples at tt (offset bench,
   ``make plots`` at commit 3889e8a).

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
``make flow`` at commit 3889e8a) has 762 cells in a core of 11962 um^2 and a die of 13134 um^2.
Its 26 pins toward rawl_analog sit on its top edge in rawl_analog's order at 0.46 um, from clk
at x 29.67 um to cmp_en at x 41.17 um, and the others on its bottom edge. The worst slack with
a 5% derate is 1.172 ns (hold) at the slow corner and 0.346 ns (hold) at the fast corner, with
no routing DRC error, unrouted net or antenna violation. The fast corner keeps the 0.3 ns of
hold margin that OVDD at 1.98 V asks for, because the hold repair aims at 0.35 ns on estimated
parasitics, 0.05 ns above that margin, and the routed block ends 0.004 ns under the aim; the row
asks for 0. Three clock gates, each the kit's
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
     - 3.42 uA
     - seven free-running synchroniser flip-flops (reset, START, TRACK), three gates and the
       clock root's buffers
   * - Idle, TRACK high, between short calibrations
     - 7.17 uA
     - as below
   * - Running
     - 89 uA
     - the flow's default activity with the sequence gate open

The idle figures hold every input static and set the gates' enables: all closed with TRACK low,
and with TRACK high the tracking gate open and the counter's gate open one cycle in 16.
``flow/read_reports.py`` groups the per-instance power report with TRACK high by instance
name, and the groups add up to the total:

.. list-table:: Idle current with TRACK high (same run)
   :header-rows: 1
   :widths: 70 30

   * - Group
     - Current
   * - Synchronisers (reset, START, TRACK, SHORT_START and UPD_ACK, 12 flip-flops)
     - 2.684 uA
   * - Clock root (three buffers ahead of the gates)
     - 1.421 uA
   * - Tracking clock tree (three buffers after the tracking gate)
     - 0.904 uA
   * - Interval counter, four low bits
     - 0.899 uA
   * - Interval counter, 15 gated upper bits and their three clock buffers
     - 0.426 uA
   * - Clock gates (sequence, tracking and counter)
     - 0.611 uA
   * - Other (the grant record, and the leakage of the remaining logic)
     - 0.224 uA
   * - Total
     - 7.169 uA

The plan expected under 4 uA with TRACK high, counting the interval counter alone, which takes
1.33 uA. The synchronisers, the clock root and the closed gates also draw their 3.42 uA with
TRACK low, and the SHORT_START and UPD_ACK synchronisers, the tracking clock's buffers and the
grant record run only while the tracking gate is open. They must run while a SHORT_START pulse
or a grant can arrive, so no gating keeps them off.

.. figure:: flow.png

   The routed state machine, metal layers only (``make flow`` at commit 3889e8a).

Drawn cells
-----------

Every analog cell is drawn by its own klayout.db script in ``layout/`` and signed off in
``signoff/core.toml``: zero errors in KLayout's and Magic's DRC, an LVS match, and its rows on the
extracted netlist (capacitance only). The figures below come from ``signoff run signoff/core.toml``
at commit d5d0df1 for the comparator, the ladder and the sense cell, and from ``signoff run
signoff/core.toml --only drc,lvs,lef,pex`` at commit 47c4c8d for the replicas, redrawn since.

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
     - 44.10 um x 51.57 um
     - 2274 um^2
     - 234
     - 570 fF
   * - rawl_nreplica
     - 63.39 um x 56.14 um
     - 3559 um^2
     - 242
     - 438 fF

The five cells total 12,866 um^2. The replicas grew from 1024 um^2 and 1883 um^2 with the unit
leg. The top cell that joins them, rawl_analog, is described under
Analog top below.

Each replica is three rows of unit legs over a row of its eight gate drivers. Every leg is drawn
by one primitive (``leg`` in ``layout/primitives.py``): the finger on its own drain strip, its
poly segment standing on that drain just above the diffusion in the same column, so that a
gradient moves finger and poly alike, the drain joined to the poly's near head in li and metal1,
and via stacks on the source strip and on the poly's far head. Two legs share a source strip as a
mirrored pair. Legs 32 to 4 are placed symmetrically about the array's centre in rows and
columns, leg 2 and the half unit's two legs sit in the centre row, and the main device fills the
rest, its 8-leg part (pull-up) or 4-leg part (pull-down) at the outer ends of the outer rows, so
a linear gradient in either direction moves every leg by the same fraction. The LSB leg sits left
of the centre with a main leg as its mirror image. Each row ends in a dummy leg whose finger has
drain, gate and source on the source net and whose poly has both heads there too. Each row has
its gate tracks and a li substrate or well tap strip below it, and the metal3 and metal4 source
and out bands split it halfway up the polys. The poly lies inside the pfet array's n-well, where
no rule keeps it out. Each strip carries licons at full density, as the kit's model was fitted.

The extraction holds no resistance, so the shared straps were computed by hand from the drawn
geometry, with Magic's typical sheet resistance of 47 mohm/sq for metal3 and metal4 (in parallel
over each band, joined by via3 over its whole area) and 3.41 ohm a via3. The figure is the
resistance from the farthest leg's tap to the pin: 0.26 ohm for both out and OVDD in
rawl_preplica, and 0.32 ohm for both out and VSS in rawl_nreplica, against the budget's 0.5 ohm.

Each leg's own two via stacks, some ten ohms each and mostly their mcons, are in series with a
leg of 10.7 kohm or more, about 0.2%, which the extraction does not see. The search replicas and the drivers are the
same cell, so the calibrated driver is not moved by it.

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
   right (``make plot`` with the layout of commit b31c2e8).

Analog top
----------

rawl_analog joins the five drawn cells into one block of 161.5 um x 156.0 um (25,194 um^2),
clean in KLayout's and Magic's DRC and matched in LVS with 796 devices and 29 ports, its LEF
checked (``signoff run signoff/core.toml --only drc,lvs,lef,pex`` at commit 47c4c8d). It grew
from 145.5 um x 134.0 um with the replicas' unit legs. The ladder's height sets the block's, so
about 42 um x 75 um above A and left of the ladder is empty.
It is drawn by ``layout/rawl_analog.py``, which places the cells as instances and writes every
route between them as explicit rectangles and vias. The abstract, ``build/lef/rawl_analog.lef``,
is written by Magic from the GDS (``layout/lef.tcl``): the pins are their drawn pin shapes, and
metal1 to metal4 are obstructed elsewhere, so the SoC may route over the block on metal5 only.

.. figure:: top.png

   rawl_analog as drawn (``make plot`` with the layout of commit b31c2e8). Bottom to top: the logic pins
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
     - left edge, x 0 to 1.5 um, y 31.08 um to 66.79 um; the pad edge
   * - ovdd
     - metal4
     - the strap between the rows, y 72.0 um to 77.0 um, x 0 to 157.9 um
   * - vss
     - metal4
     - the strap over the logic channel (y 0.6 um to 17.5 um), the strap along the top edge
       (y 153.0 um to 156.0 um) and the column along the right edge (x 158.3 um to 161.5 um)
       that joins them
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
     - 35.71 um x 1.0 um
     - 1.3 mohm
     - 6 mA
     - 243 mA
   * - rnb and rnc, B and C to the npd tap
     - metal4
     - 34.96 um x 1.5 um
     - 2.0 mohm each
     - 6 mA
     - 238 mA
   * - A and B sources to the OVDD strap
     - metal4
     - 5.0 um x 13.8 um
     - 0.13 ohm, cancelled by the ladder's tap
     - 6 mA
     - 34 mA
   * - C's source to the VSS strap
     - metal4
     - 6.0 um x 7.6 um
     - 60 mohm, cancelled by the ladder's tap
     - 6 mA
     - 41 mA
   * - ladder OVDD tap
     - metal3
     - 2.0 um and 1.0 um, 22 um in all
     - 0.55 ohm and one via1 and via2
     - 50 uA
     - 6.8 mA
   * - ladder VSS tap
     - metal3
     - 2.0 um, 99 um in all
     - 2.32 ohm and one via1 and via2
     - 50 uA
     - 13.6 mA

The two taps' via stacks are alike, so their drops (about 0.4 mV each) cancel in vref. The
taps' metal leaves about 90 uV more on the VSS side, which moves vref by about 45 uV and a code's
balance by about 0.01%. The strap rows of ``signoff/core.toml`` judge the drawn straps' shift
of both balances with a DC deck on the extracted top (``bench/straps.sp``, replica A at code 20,
B at 20 against C at 21, the codes at tt).

.. list-table:: Strap shift on the extracted top (``signoff sim signoff/core.toml straps`` at commit b31c2e8; limit 0.2% each)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - rza
     - rnb, rnc
     - Pull-up shift
     - Pull-down shift
   * - tt
     - 1.29 mohm
     - 1.98 mohm
     - -0.00054%
     - -0.00054%
   * - ss_hot
     - 1.78 mohm
     - 2.73 mohm
     - -0.00074%
     - -0.00074%
   * - ff_cold
     - 0.91 mohm
     - 1.40 mohm
     - -0.00038%
     - -0.00038%
   * - ss_cold
     - 1.25 mohm
     - 1.91 mohm
     - -0.00052%
     - -0.00052%

rnb and rnc are drawn alike, so they cancel in the pull-down balance, and both shifts are A's
strap alone. The resistances differ by corner because the kit's metal4 sheet resistance follows
the corner's resistor setting and temperature.

Results on the extracted top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibrate deck runs on the whole extracted macro, routes included, in
``signoff/core.toml`` (``signoff sim signoff/core.toml calibrate`` at commit b31c2e8, against ``signoff sim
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
     - 20, 21
     - -0.11%
     - +0.56%
     - -0.11%, +0.56%
     - 0.60 uV, 0.65 uV
   * - ss_hot
     - 36, 44
     - +0.30%
     - +0.49%
     - +0.30%, +0.49%
     - 0.65 uV, 0.67 uV
   * - ff_cold
     - 8, 7
     - -0.17%
     - +0.18%
     - -0.17%, +0.18%
     - 0.74 uV, 0.71 uV
   * - ss_cold
     - 47, 26
     - +0.63%
     - +0.46%
     - +0.63%, +0.46%
     - 0.71 uV, 0.65 uV

Both netlists reach the same codes and the same errors to the printed digits at every corner,
because the drawn straps (a few milliohms) and the routes' capacitance move no balance by a
measurable fraction of a step. The average OVDD current during a run is 2.62 mA (ss_cold) to
3.45 mA (ff_cold) and the idle current after DONE 0.006 uA to 0.037 uA, as on the leaf cells.

Wire loads
~~~~~~~~~~

The schematic held estimated wire capacitors until the top was drawn. The table gives each
estimate beside the extracted capacitance of its net on the whole top, and beside the routes'
own share, which is the top's figure less the extracted figures of the cells on that net
(``doc/wire_loads.py`` on the netlists of ``signoff extract signoff/core.toml`` at commit
47c4c8d). The strap resistors split ZQ and npd from the replicas' outputs, so zq and npd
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
     - 23.7
     - 18.4
   * - npd
     - 40
     - 14.5
     - 8.5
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
     - 69.4
     - 68.1
   * - clk
     - 25
     - 65.0
     - 62.3
   * - cmp_en
     - 25
     - 77.2
     - 67.5
   * - sense_pu, sense_pd
     - 8 each
     - 52.1, 53.6
     - 45.3, 47.8
   * - pua_on6 to pua_on0
     - 8 each
     - 5.9 to 8.8
     - 5.2 to 8.1
   * - pub_on6 to pub_on0
     - 8 each
     - 9.5 to 13.2
     - 8.8 to 12.5
   * - pdn_on6 to pdn_on0
     - 8 each
     - 19.0 to 27.1
     - 18.3 to 26.4

vsen and vrefs differ by 0.28 fF in their routes' share and by 1.86 fF in all. The control
lines' routes are longer than the estimates, mostly because the logic channel lies under the
metal4 VSS strap and the control columns climb past the replica row, and cmp now carries about
69 fF, with 29 fF of it to clk. The calibrate deck on the extracted top
reaches the same codes as the leaf-extracted deck at every corner.

Integration
~~~~~~~~~~~

- ZQ: the route from the ZQ pin to the bond pad carries the search current inside the loop,
  because the sense gate taps the pin. The search sets A plus that route to 240 ohm, so the
  drivers end high by the route's share of 240 ohm, about +0.42% an ohm. Abut the ZQ pad, keep at
  most 0.5 ohm from the ZQ pin to the bond pad, and use a pad whose protection has no series
  resistor.
  ``make zq-route`` at commit 3889e8a (``doc/runs/zq_route_tt.txt``) ran the calibrate deck on
  the extracted top at tt with 2 ohm in ZQ. The target moved by +0.83%, which took both codes
  one step (20 to 19 and 21 to 20) and the errors from -0.11% and +0.56% to +1.55% and +2.31%.
- VSS: vref is made against the macro's VSS while the reference returns to board ground. With
  the macro's VSS dG volts above the reference's ground, the pull-up balance moves by about
  -2 dG/OVDD (-1.2% for 10 mV at 1.62 V), and the pull-down follows through B. No OVDD term
  cancels it. Bring the macro's VSS to the interface's ground pads on a strap that carries no
  other block's current.
  ``make ground-offset`` at commit 3889e8a ran the deck on the extracted top at ss_hot with the
  macro's VSS 10 mV and 20 mV above the reference's ground
  (``doc/runs/ground_offset_ss_hot.txt`` and ``doc/runs/ground_offset_20mv_ss_hot.txt``). At
  10 mV both codes moved up by one (36 to 37 and 44 to 45), the pull-up error from +0.30% to
  -0.98% and the pull-down error from +0.49% to -0.73%. At 20 mV both moved by two, to -2.23%
  and -1.92%. The smaller step of the unit leg follows the offset more closely than the bare
  fingers did, where 10 mV had left both codes in place.
- Supplies: drop the metal5 grid onto the OVDD strap and both VSS straps. The macro draws
  3.5 mA at most on average during a calibration, with peaks under 6 mA in a search path.
- Routing: metal1 to metal4 are obstructed over the whole block except at the pins.
