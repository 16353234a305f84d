CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit fbd9891 on 2026-12-20, pinned to cores
0 and 1, with nothing else running on the machine. Core time is user plus system time.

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
     - 60.1 s
     - 61.0 s
     - three of eleven cells (the flop 22.0 s) and the five routing cases (the TSPC-shaped
       case 17.8 s, the flop without forcing devices 8.3 s), one after the other
   * - extract
     - 2 core-min
     - 3.9 s
     - 6.1 s
     - ``signoff extract`` on the three cells and on sky130_fd_sc_hd__dfxtp_1
   * - characterisation
     - 25 core-min
     - 98.7 s
     - 193.3 s
     - ``whips char`` at tt_025C_1v80 and ss_100C_1v60 side by side, one ngspice session per
       cell and corner (table below)
   * - block place and route
     - 6 core-min
     -
     -
     - not built yet (pending row ``plan:command:make_block``)
   * - sign-off run
     - 55 core-min
     - 299.0 s
     - 483.6 s
     - ``signoff run signoff/whips.toml`` whole (282.1 s wall, of which the spec check took
       280 s, most of it the flop bench at three corners, with abutment, arcs and logic
       running beside it), and ``signoff run signoff/cases.toml --only
       drc,abutment,lvs,lef`` on the routing cases (16.9 s wall); no fault entries yet
   * - unit tests
     - 4 core-min
     - 76.6 s
     - 76.7 s
     - 261 pytest cases; the routing cases are each drawn once more, and ngspice runs at tt
       set the flop bench's figures and the flop's Liberty beside second decks
   * - whole ``.ci/run``
     - 60 min wall
     - 556 s
     -
     - the lines above plus make's own work

Characterisation per cell and corner, from the same run (each session is one ngspice
process, so its wall time is its core time):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - what runs
   * - whips__tspcpf_1
     - 88.7
     - 86.6
     - twelve leakage states, 25 delay points, 371 search trials at tt
   * - whips__zswn_4
     - 1.3
     - 1.2
     - one operating point and one transient
   * - whips__zswp_4
     - 1.3
     - 1.8
     - one operating point and one transient
   * - sky130_fd_sc_hd__dfxtp_1
     - 4.5
     - 2.9
     - the datasheet point only

The flop stays under its two core-minutes per corner with about a quarter to spare. The
eight other logic cells of the plan must fit the remaining 21.8 core-minutes of the
characterisation line at both corners.

The routing cases are the generator's tests, not library cells, so their synth time
counts against the synth line only until the library's eleven cells need it. The flop
bench costs about 100 s of one core per corner for its 25 transients on one flop (a local
run of its deck at tt on commit 94336eb, pinned to one core, took 97 s, before the flop's
third sizing made it larger).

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
   * - whips__tspcpf_1 (local run of commit 969ca53, third sizing)
     - 18.5
     - 18.86
     - dfxtp_1, 7.36
   * - whips__zswn_4 (local run of commit 4c256af, dog-bone regions)
     - 1.7
     - 4.14
     -
   * - whips__zswp_4
     - 2.0
     - 3.68
     -

With three of eleven cells drawn and one logic cell characterised, the run uses about 14
percent of its 100 core-minutes. The stages that will grow are characterisation (eight
more logic cells at two corners), the sign-off run once the benches and the four fault
entries land, and block place and route.
