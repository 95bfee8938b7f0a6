Run times
=========

Wall-clock times on the 8-core build machine, one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Source
   * - ``signoff run signoff/rawl.toml --only spec``, five drawn cells extracted
     - 5 min 59 s (41 min 17 s of CPU)
     - sign-off run, commit 8654813, 2026-12-23
   * - calibrate deck inside the model bench, one corner, five drawn cells extracted
     - 76 s (ss_cold) to 95 s (ff_cold)
     - the same run, the bench's own notes in each corner's ``command.log``
   * - ``signoff run signoff/rawl.toml --only faults`` (four faults and their clean run)
     - 21 min 15 s (47 min 48 s of CPU), beside the runs below
     - sign-off run of the tree committed as d5d0df1, 2026-12-23
   * - ``signoff run signoff/core.toml`` alone, five drawn cells
     - 1 min 43 s (11 min 45 s of CPU)
     - sign-off run of the tree committed as d5d0df1, 2026-12-23
   * - ``signoff run signoff/crossing.toml`` alone, with the model bench
     - 2 min 1 s (3 min 36 s of CPU)
     - sign-off run of the tree committed as d5d0df1, 2026-12-23
   * - ``make crossings``, five drawn cells
     - 3 min 12 s (11 min 29 s of CPU)
     - commit 8654813, 2026-12-23
   * - ``make model-parameters``, five drawn cells
     - 1 min 59 s (6 min 49 s of CPU)
     - commit 38ba6a1, 2026-12-23
   * - ``make mismatch-ff-cold``, five drawn cells
     - 4 min 21 s (15 min 10 s of CPU)
     - commit 6246b9e, 2026-12-23
   * - ``.ci/run`` whole, clean clone of commit 0ed436e, empty HOME (model, logic bench, flow and
       their faults added)
     - 10 min 41 s (CPU time not recorded); ``signoff/rawl.toml`` took 5 min 15 s for its rows
       and 2 min 25 s for its four faults
     - CI run, 2026-12-23
   * - model bench, one corner (replica, wiring, offset and calibrate decks, then the model)
     - 75 s to 83 s, of which the calibrate deck 64 s to 71 s
     - the same CI run, the bench's own notes in each corner's ``command.log``
   * - flow bench (``bash flow/run.sh``, flow, per-corner timing and power)
     - 2 min 17 s to 2 min 29 s over three runs
     - the tree committed as f95b1ed, 2026-12-23
   * - ``signoff run signoff/rawl.toml`` alone, with the model, logic and flow benches
     - 9 min 23 s (43 min 52 s of CPU)
     - sign-off run of the tree committed as f95b1ed, 2026-12-23
   * - ``.ci/run`` whole, clean clone of commit 37d1a0c, empty HOME (drawn core extracted)
     - 7 min 0 s (41 min 48 s of CPU)
     - CI run, 2026-12-23
   * - calibrate bench, one run at ss_cold on the extracted comparator and ladder
     - 88 s (55 s in an earlier run of the same deck beside another one)
     - ``signoff sim signoff/rawl.toml calibrate --corner ss_cold --samples 0``, commit 2c75c1f,
       2026-12-23
   * - calibrate bench, one run at tt on the extracted core
     - 74 s
     - ``signoff sim``, commit 2c75c1f, 2026-12-23
   * - ``signoff run signoff/rawl.toml`` alone, extracted core
     - 3 min 43 s (26 min 50 s of CPU)
     - sign-off run, commit 2c75c1f, 2026-12-23
   * - ``signoff run signoff/core.toml`` alone (DRC, LVS, extraction, 64 offset and 34 ladder runs,
       the layout fault)
     - 1 min 53 s (10 min 42 s of CPU), ``-j 6``
     - sign-off run, layout of commit 88089c6, 2026-12-23
   * - ``signoff run signoff/crossing.toml`` alone
     - 57 s, ``-j 2``
     - sign-off run, 2026-12-23
   * - ``make crossings``
     - 2 min 46 s
     - commit 569ddb0, 2026-12-23
   * - ``make mismatch-ff-cold``
     - 3 min 22 s
     - commit 569ddb0, 2026-12-23, beside ``make crossings``
   * - replica bench, one corner
     - 2 s
     - ``signoff sim`` at commit 97c7832
   * - offset bench, one nominal run
     - 7.7 s
     - ``signoff sim`` at commit 97c7832
   * - ``.ci/run`` whole, clean clone of commit 2ef1d4f, empty HOME (first circuit, no layout)
     - 3 min 57 s (24 min 51 s of CPU)
     - CI run, 2026-12-22
