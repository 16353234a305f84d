CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit 1f8af87 on 2026-12-20, pinned to cores
0 and 1. Core time is user plus system time.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - measured wall
     - measured core time
     - what ran
   * - installs
     - 5 min wall
     - 14 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 8 core-min
     - 9.7 s
     - 9.9 s
     - two switch cells of eleven, one after the other
   * - extract
     - 2 core-min
     - 1.9 s
     - 2.6 s
     - ``signoff extract`` on both cells
   * - characterisation
     - 25 core-min
     - 5.6 s
     - 5.7 s
     - both switch cells at tt_025C_1v80 and ss_100C_1v60, four ngspice sessions
   * - block place and route
     - 6 core-min
     -
     -
     - not built yet (pending row ``plan:command:make_block``)
   * - sign-off run
     - 55 core-min
     - 15.8 s
     - 25.6 s
     - ``signoff run signoff/whips.toml`` whole, no fault entries yet
   * - unit tests
     - 4 core-min
     - 17.6 s
     - 17.7 s
     - 52 pytest cases, two of which draw a cell
   * - whole ``.ci/run``
     - 60 min wall
     - 67 s
     - 78 s
     - the lines above plus make's own work

With two of eleven cells drawn and no logic cell characterised, the run uses about one
percent of its budget. The stages that will grow are characterisation (delay, constraint
and energy tables for nine logic cells at two corners), the sign-off run once the
benches and the four fault entries land, and block place and route.
