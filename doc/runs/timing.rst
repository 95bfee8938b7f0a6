Run times
=========

Wall-clock times on the 8-core build machine, one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Source
   * - ``.ci/run`` whole, clean clone of commit 2ef1d4f, empty HOME
     - 3 min 57 s (24 min 51 s of CPU)
     - CI run, 2026-12-22
   * - ``signoff run signoff/rawl.toml`` alone, commit 97c7832
     - 3 min 36 s (23 min 5 s of CPU)
     - sign-off run, 2026-12-22
   * - calibrate bench, one run at tt (``make calibrate``)
     - 66 s
     - ``signoff sim`` at commit 97c7832
   * - calibrate bench with ZQ open at tt (``make zq-open``)
     - 50 s
     - ``signoff sim`` at commit 97c7832
   * - replica bench, one corner
     - 2 s
     - ``signoff sim`` at commit 97c7832
   * - offset bench, one nominal run
     - 7.7 s
     - ``signoff sim`` at commit 97c7832

The calibrate run on the extracted comparator at ss_cold is not recorded yet, because no block is
drawn.
