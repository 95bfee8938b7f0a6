Sense residue and pre-start current
===================================

Sense gates
-----------

Each sense gate of rawl_sense is a transmission gate of one nfet_01v8_lvt (W = 4 um, L = 0.15 um)
and one pfet_01v8_lvt (W = 24 um, L = 0.75 um). The ZQ gate and the npd gate drive vsen, and an
always-on copy with two off copies as dummies drives vrefs, so that both comparator inputs see the
same series resistance. The pfet is longer than the kit's 0.35 um minimum to limit its off leakage
from npd, which sits at OVDD during the pull-up search.

The on-resistance below was taken from DC runs of rawl_sense alone with 1 mV across the selected
gate (ngspice, kit corner models, wnflag=1, 2026-12-22). The earlier gates (nfet_01v8 2/0.15 with
pfet_01v8 4/0.15) measured 67.5 kohm at OVDD/2 at ss_cold, and 178 kohm at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - At OVDD/2
     - Largest, 0.2 V to 1.4 V
   * - ss_cold
     - 2.93 kohm
     - 4.1 kohm (0.85 V)
   * - ss_hot
     - 1.38 kohm
     - 1.60 kohm
   * - tt
     - 0.57 kohm
     - 0.81 kohm
   * - ff_cold
     - 0.28 kohm
     - 0.45 kohm

Residue at the deciding strobe
------------------------------

The residue is the magnitude of v(vsen) - v(zq) in the pull-up search and of v(vsen) - v(npd)
in the pull-down search at each deciding strobe, the falling CLK edge at the end of the second
cycle of each trial.
calibrate_post.py reports the largest of the seven comparisons of each search as residue_pu_mv
and residue_pd_mv. No DC current flows through a gate, so a settled vsen equals the sensed node
apart from leakage. The project rows sense_residue_pull_up and sense_residue_pull_down hold
both figures to 0.1 mV at every corner.

The residue is read 0.5 ns before CLK crosses OVDD/2, where the bench's 1 ns clock edge begins.
On the extracted comparator the falling clock couples into the comparator's bias node and kicks
both inputs by 0.1 mV to 0.28 mV during the edge, with a differential part of up to 0.07 mV at
the crossing (ss_cold, calibrate deck with vrefs and vref saved, run on 2026-12-23). That kick
belongs to the strobe, not to the previous trial, and the offset bench already holds it. Read at
the crossing, as first defined, the figures were 0.124 mV and 0.116 mV at ss_cold on the
extracted core.

The figures below were read by calibrate_post.py from the waveforms of
``signoff sim signoff/rawl.toml calibrate --corner ss_cold --samples 0``. The first two rows are
schematic runs made on 2026-12-22 at 23:32 and 23:46 UTC (the first with the earlier gates), the
third the run on the extracted comparator and ladder made on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Sense gates
     - Netlist
     - residue_pu_mv
     - residue_pd_mv
   * - nfet_01v8 2/0.15, pfet_01v8 4/0.15
     - schematic
     - 0.766
     - 0.527
   * - nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 24/0.75
     - schematic
     - 0.0014
     - 0.0019
   * - nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 24/0.75
     - comparator and ladder extracted
     - 0.0031
     - 0.0039

Before the change vsen followed the sensed node with a time constant of about 33 ns, so the
deciding strobe still saw part of the previous trial and of the kickback from the first strobe.
The same codes were found in every run (48 and 27).

Pre-start current
-----------------

idd_prestart_ua is the OVDD current of the macro between reset release and START, sampled in
the middle of six clock phases, 25 ns from each clock edge, so that the clock's feedthrough stays
out of it. The calibrate deck integrates with gear, because trapezoidal integration left the
supply current ringing by tens of nA after each edge. The comparator is disabled, and its latch
rests at out = 0. The limit is 1 uA (idle_current_before_start).

The figures below come from ``signoff run signoff/rawl.toml`` at commit 2c75c1f on 2026-12-23,
with the comparator and ladder extracted and the replicas and sense gates schematic. The
residues in this table are read where the clock edge begins.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_prestart_ua
     - residue_pu_mv
     - residue_pd_mv
   * - tt
     - 0.0085
     - 0.00021
     - 0.00036
   * - ss_hot
     - 0.031
     - 0.0010
     - 0.00031
   * - ff_cold
     - 0.0064
     - 0.00036
     - 0.00029
   * - ss_cold
     - 0.00048
     - 0.00041
     - 0.00038

At ss_hot about 1 uV of the pull-up residue is the static drop of the off npd gate's leakage
across the selected gate. Off the locked corners the pre-start current rises to 0.70 uA at ff,
85 C, 1.62 V and 1.19 uA at ff, 85 C, 1.98 V (``doc/runs/crossings.rst``), where the leakage of
the off replicas and their gate drivers dominates.
