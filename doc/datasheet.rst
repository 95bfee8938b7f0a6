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

Unless a row names another source, the figures come from the CI run of commit 0ed436e
(``.ci/run`` on a clean clone, ``signoff run`` of ``signoff/rawl.toml``, ``signoff/core.toml``
and ``signoff/crossing.toml``). The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, resistors
and capacitors high), ff_cold (1.98 V, -20 C, low) and ss_cold (1.62 V, -20 C, high), with
fixed-seed mismatch samples at tt. The comparator and the ladder are drawn and simulated
extracted (capacitance only). The replicas and sense gates are schematic, with estimated wire
loads between the blocks, and the calibrate bench co-simulates the state machine in Icarus through
d_cosim. Source names the netlist: T for transistors (extracted core, schematic replicas), X for
the extracted comparator or ladder alone, M for the real-number model, L for the state machine in
Icarus and F for the routed standard-cell block.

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
     - -0.93% to +0.67%
     - T
     - tt
   * - Pull-down error, 10 mismatch samples
     - within 14%
     - -0.73% to +0.08%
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
     - 3.08 mA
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
   * - Code 63, half finger off, weaker cell
     - at most 216 ohm
     - 206.0 ohm
     - T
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
     - 0.0004 mV
     - T
     - ss_cold
   * - OVDD current before START, CLK running
     - at most 1 uA
     - 0.0005 uA to 0.025 uA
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
   * - Ladder vref against OVDD/2
     - within 0.2%
     - -0.017% to +0.009%
     - X
     - ss_cold
   * - Ladder vref, 3 sigma about the mean, 30 samples
     - within 0.2%
     - -0.130% to +0.149%
     - X
     - tt

The comparator and the ladder are clean in KLayout's and Magic's DRC and match their schematics in
LVS (``signoff/core.toml``).

Codes and driver resistance
---------------------------

.. list-table:: Calibration at 240 ohm (T, CI run of 0ed436e)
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
     - 17
     - 20
     - 239.2 ohm
     - 239.5 ohm
     - 3.08 mA
     - 0.012 uA
   * - ss_hot
     - 33
     - 49
     - 238.4 ohm
     - 237.2 ohm
     - 2.72 mA
     - 0.035 uA
   * - ff_cold
     - 6
     - 5
     - 237.3 ohm
     - 235.5 ohm
     - 3.54 mA
     - 0.009 uA
   * - ss_cold
     - 49
     - 27
     - 241.5 ohm
     - 240.5 ohm
     - 2.61 mA
     - 0.006 uA

The driver resistance is read from one pull-up and one pull-down unit, built as the replica cells
with the half finger on, fed from their own supply and held at OVDD/2 after DONE. The current
after DONE is the macro's with CLK running, analog part only.

.. figure:: replica_resistance.png

   Replica resistance at OVDD/2 against code at the four corners, half finger on (replica bench,
   schematic, ``make plots`` at commit 7a2d213).

Model
-----

``model/rawl_model.sv`` stands in for the analog blocks around the unchanged state machine. Each
replica is a conductance at OVDD/2, G(c, h) = Gm + c Gu + h Gh, in series with its wire to the
sense point. ZQ and npd follow from the conductance dividers, vref is OVDD/2, and the comparator
decides at the falling clock edge with the offset Vos and answers td later. The model bench
(``bench/model.py``) measures Gm, Gu and Gh with the replica deck, the wires with
``bench/wiring.sp``, Vos and td with the offset deck, runs the calibrate deck for the transistor
codes, and then runs the model at 240 ohm and over 216 to 264 ohm in 1% steps, open and shorted.

.. list-table:: Model bench (M, T; CI run of 0ed436e)
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - Codes, model
     - Codes, transistors
     - Codes at 216 ohm
     - Codes at 264 ohm
     - Saturated runs
   * - tt
     - 17, 20
     - 17, 20
     - 22, 25
     - 13, 16
     - 0
   * - ss_hot
     - 33, 49
     - 33, 49
     - 39, 56
     - 27, 41
     - 0
   * - ff_cold
     - 6, 5
     - 6, 5
     - 10, 9
     - 2, 1
     - 0
   * - ss_cold
     - 49, 27
     - 49, 27
     - 58, 33
     - 42, 22
     - 0

No sweep run ended at code 0 or 63 or raised ALARM. The narrowest margin is at ff_cold, where a
264 ohm reference gives codes 2 and 1. In the CI run the model bench took 75 s to 83 s of CPU a
corner, of which the calibrate deck took 64 s to 71 s and the model's 25 calibrations in Icarus
less than 0.1 s.

.. figure:: model_error.png

   Calibrated driver error against the reference from 216 to 264 ohm at the four corners
   (model, ``make plots`` at commit 7a2d213).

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

Drawn core
----------

.. list-table:: Drawn cells (extracted, ``signoff/core.toml`` in the CI run of 0ed436e)
   :header-rows: 1
   :widths: 30 25 20 25

   * - Cell
     - Size
     - Area
     - Extracted wiring
   * - rawl_comparator
     - 20.29 um x 54.92 um
     - 1114 um^2
     - 131 fF
   * - rawl_ladder
     - 68.95 um x 77.92 um
     - 5373 um^2
     - 131 fF

.. figure:: core.png

   The drawn comparator (left) and ladder (right) (``make plot``, layout of 88089c6).
