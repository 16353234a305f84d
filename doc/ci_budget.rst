CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit 18143d7 on 2026-12-20, a clean clone with
an empty HOME and the whole ``.ci/run`` pinned to cores 0 and 1 (``taskset -c 0,1``). Core
time is user plus system time.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - measured wall
     - measured core time
     - what ran
   * - installs
     - 5 min wall
     - 21 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 8 core-min
     - 102.5 s
     - 102.4 s
     - five of eleven cells (the flop 31.5 s, whips__pgen_1 14.7 s, whips__plat_1 7.0 s)
       and the five routing cases (the TSPC-shaped case 22.8 s), one after the other
   * - extract
     - 2 core-min
     - 6.0 s
     - 10.1 s
     - ``signoff extract`` on the five cells and on sky130_fd_sc_hd__dfxtp_1
   * - characterisation
     - 25 core-min
     - 161.6 s
     - 305.5 s
     - ``whips char`` at tt_025C_1v80 and ss_100C_1v60 side by side, one ngspice session per
       cell and corner; pgen_1 and plat_1 have no characterisation yet
   * - block place and route
     - 6 core-min
     -
     -
     - not built yet (pending row ``plan:command:make_block``)
   * - sign-off run
     - 55 core-min
     - 751.4 s
     - 1322.6 s
     - ``signoff run signoff/whips.toml`` whole (732.0 s wall, 1292.4 core-s), with the
       pulse bench at three corners and the fault entry pgen_1_one_stage_chain (195 s,
       which redraws the faulted pgen_1 in 30 s and runs the pulse bench at three corners
       again), and ``signoff run signoff/cases.toml --only drc,abutment,lvs,lef`` on the
       routing cases (19.4 s wall)
   * - unit tests
     - 4 core-min
     - 187.5 s
     - 187.1 s
     - 340 pytest cases; the routing cases are each drawn once more, and ngspice runs at tt
       set the flop bench, the pulse bench and the flop's Liberty beside second decks (the
       pulse bench deck alone takes about 80 s of it)
   * - whole ``.ci/run``
     - 60 min wall
     - 1235 s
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

With five of eleven cells drawn, one logic cell characterised and one fault entry, the
run uses about 32 of its 100 core-minutes (1928 core-seconds after the installs). The
sign-off run is now the largest line. Inside it the spec check took 536 s of wall time, of
which the pulse bench is about 80 s of one core per corner, the logic check 473 s and the
abutment check 253 s, with the checks sharing the two cores. The pulse bench runs each
transient at a largest step of 20 ps and each search trial at 10 ps, which took it from
224 s to 71 s of one core at tt_025C_1v80 with widths and delays within 0.3 % (local runs
on 2026-12-20). The stages that will grow are characterisation (eight more logic cells at
two corners), the sign-off run as the benches and the three other fault entries land, and
block place and route.
