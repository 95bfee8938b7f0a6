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
         CLK, RST_N, START ---> rawl_fsm (SAR, 2 cycles a bit) <--+
                                  | replica enables, sense selects, cmp_en
                                  +--> CODE_PU[5:0], CODE_PD[5:0], DONE, ALARM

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
     - a synchronised rising edge begins one calibration and clears DONE and ALARM
   * - CODE_PU[5:0], CODE_PD[5:0]
     - out
     - driver codes, all bits changed together on the rising CLK edge that raises DONE
   * - DONE
     - out
     - rises at the end of every calibration, with ALARM valid on the same edge
   * - ALARM
     - out
     - a search ended at code 0 still too strong or at code 63 still too weak; both codes keep
       their previous values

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
routed standard-cell block.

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

Model
-----

``model/rawl_model.sv`` stands in for the analog blocks around the unchanged state machine. Each
replica is a conductance at OVDD/2, G(c, h) = Gm + c Gu + h Gh, in series with its wire to the
sense point. ZQ and npd follow from the conductance dividers, vref is OVDD/2, and the comparator
decides at the falling clock edge with the offset Vos and answers td later. The model bench
(``bench/model.py``) measures Gm, Gu and Gh with the replica deck, the wires with
``bench/wiring.sp``, Vos and td with the offset deck, runs the calibrate deck for the transistor
codes, and then runs the model at 240 ohm and over 216 to 264 ohm in 1% steps, open and shorted.

.. list-table:: Model bench (M, T; ``make model-parameters`` at 38ba6a1)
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
     - 11, 9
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

The state machine is ``rtl/rawl_fsm.sv``. Its routed block for sky130_fd_sc_hd
(the flow bench, ``flow/run.sh``, the stock OpenROAD flow, in the CI run of 0ed436e) has 374 cells, 75 of them taps, in a core of
5886 um^2 and a die of 6675 um^2. The clock gate is the kit's sky130_fd_sc_hd__dlclkp cell, timed
as a gate. With the gate's enable held at 0 and static inputs, the block draws 2.08 uA at the
typical Liberty (tt_025C_1v80, 10 MHz): 1.12 uA in the five free-running synchroniser flip-flops,
0.14 uA in the gate and 0.82 uA in three clock buffers. During a calibration it draws 41 uA at the
flow's default activity.

.. figure:: flow.png

   The routed state machine, metal layers only (``make flow``).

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

The five cells total 9940 um^2. The routes between them are still estimates in
``spice/rawl_analog.spice`` (metal4 from replica A to the pad and between B and C, and the wire
capacitance of every route between cells), because no top cell is drawn yet.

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
