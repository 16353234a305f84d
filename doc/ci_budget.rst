CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit 5f5274f on 2026-12-20, pinned to cores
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
     - 13 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 8 core-min
     - 32.0 s
     - 32.6 s
     - the two switch cells of eleven, and the four routing cases, one after the other
   * - extract
     - 2 core-min
     - 2.5 s
     - 3.8 s
     - ``signoff extract`` on both switch cells, with resistance
   * - characterisation
     - 25 core-min
     - 7.8 s
     - 7.9 s
     - both switch cells at tt_025C_1v80 and ss_100C_1v60, four ngspice sessions
   * - block place and route
     - 6 core-min
     -
     -
     - not built yet (pending row ``plan:command:make_block``)
   * - sign-off run
     - 55 core-min
     - 30.6 s
     - 49.3 s
     - ``signoff run signoff/whips.toml`` whole (12.5 s wall), and ``signoff run
       signoff/cases.toml --only drc,abutment,lvs,lef`` on the routing cases (18.1 s
       wall); no fault entries yet
   * - unit tests
     - 4 core-min
     - 32.3 s
     - 32.3 s
     - 118 pytest cases; the routing cases are each drawn once more
   * - whole ``.ci/run``
     - 60 min wall
     - 121 s
     - 141 s
     - the lines above plus make's own work

The routing cases are the generator's tests, not library cells, so their synth time
counts against the synth line only until the library's eleven cells need it. Of the
synth stage, the TSPC-shaped case takes 19.2 s, because its first placement does not
route in 60 rounds and the generator places it again with fewer nets across its busiest
gap ("Layout generator").

Synth per cell, pinned to one core
----------------------------------

Every case must draw in under 60 s on one core. A local run of commit 5f5274f on
2026-12-20, each ``whips synth`` pinned to core 0 (``taskset -c 0``), gave:

.. list-table::
   :header-rows: 1

   * - cell
     - wall (s)
     - width (um)
     - kit cell of the same function, width (um)
   * - chain
     - 2.0
     - 2.30
     - two inv_1, 2.76
   * - nand2
     - 2.0
     - 2.30
     - nand2_1, 1.38
   * - latch
     - 4.9
     - 5.98
     - dlxtp_1, 5.52
   * - tspc
     - 17.3
     - 11.04
     - dfxtp_1, 7.36
   * - whips__zswn_4
     - 1.9
     - 2.76
     -
   * - whips__zswp_4
     - 2.0
     - 3.68
     -

With two of eleven cells drawn and no logic cell characterised, the run uses about two
percent of its budget. The stages that will grow are characterisation (delay, constraint
and energy tables for nine logic cells at two corners), the sign-off run once the
benches and the four fault entries land, and block place and route.
