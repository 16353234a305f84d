CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit cdeded4 on 2026-12-20, pinned to cores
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
     - 11 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 8 core-min
     - 64.4 s
     - 65.0 s
     - three of eleven cells (the flop 19.9 s) and the five routing cases (the TSPC-shaped
       case 20.9 s, the flop without forcing devices 10.3 s), one after the other
   * - extract
     - 2 core-min
     - 3.8 s
     - 5.5 s
     - ``signoff extract`` on the three cells, with resistance
   * - characterisation
     - 25 core-min
     - 7.6 s
     - 7.7 s
     - both switch cells at tt_025C_1v80 and ss_100C_1v60, four ngspice sessions; no logic
       cell yet
   * - block place and route
     - 6 core-min
     -
     -
     - not built yet (pending row ``plan:command:make_block``)
   * - sign-off run
     - 55 core-min
     - 222.8 s
     - 360.8 s
     - ``signoff run signoff/whips.toml`` whole (205.2 s wall, of which the spec check took
       204 s, most of it the flop bench at three corners), and ``signoff run
       signoff/cases.toml --only drc,abutment,lvs,lef`` on the routing cases (17.6 s wall);
       no fault entries yet
   * - unit tests
     - 4 core-min
     - 62.7 s
     - 62.7 s
     - 183 pytest cases; the routing cases are each drawn once more, and six ngspice runs
       at tt set the flop bench's figures beside second decks
   * - whole ``.ci/run``
     - 60 min wall
     - 376 s
     -
     - the lines above plus make's own work

The routing cases are the generator's tests, not library cells, so their synth time
counts against the synth line only until the library's eleven cells need it. The flop
bench costs about 100 s of one core per corner for its 25 transients on one flop (a local
run of its deck at tt on commit 94336eb, pinned to one core, took 97 s).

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
   * - tspcnf (local run of commit 89544b5, ``taskset -c 6``)
     - 10.1
     - 13.34
     - dfxtp_1, 7.36
   * - whips__tspcpf_1 (local run of commit 2d4c346, ``taskset -c 7``)
     - 18.9
     - 16.10
     - dfxtp_1, 7.36
   * - whips__zswn_4
     - 1.9
     - 2.76
     -
   * - whips__zswp_4
     - 2.0
     - 3.68
     -

With three of eleven cells drawn and no logic cell characterised, the run uses about nine
percent of its 100 core-minutes. The stages that will grow are characterisation (delay, constraint
and energy tables for nine logic cells at two corners), the sign-off run once the
benches and the four fault entries land, and block place and route.
