Design failures
===============

Each failure met while building RAWL, with its cause and the fix that was kept. The figures in
this log come from schematic runs made while designing (plain ngspice and ``signoff sim`` at one
corner), not from the sign-off run.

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

Calibrate bench
---------------

START given before reset was released
   The first deck raised START 170 ns after RST_N, before the reset synchroniser had released
   the state machine, so START was already high when the synchroniser came out of reset and no
   run began. This is the intended handshake (only a rising edge starts a run). The bench now
   raises START two cycles after reset is released.

Waveform file written to the file-system root
   ``SIGNOFF_DIR`` is set for the post script but not inside ngspice, so the deck's first
   ``wrdata $SIGNOFF_DIR/...`` wrote to ``/``. The deck writes to its working folder, which is
   the run folder, and the post script reads it from there.
