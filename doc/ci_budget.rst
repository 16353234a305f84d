CI budget
=========

CI must end within 60 minutes on a two-core machine. The installs take wall time on both
cores, so everything after them must fit in 100 core-minutes. We measure every stage with
the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean clone with an
empty HOME, and the Makefile prints each stage's wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit 09cdead on 2026-12-21, a clean clone with
an empty HOME and the whole ``.ci/run`` pinned to cores 0 and 1 (``taskset -c 0,1``). Core
time is user plus system time. Every stage ran to its end and the run passed.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - measured wall
     - measured core time
     - what ran
   * - installs
     - 5 min wall
     - 17 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 8 core-min
     - 299 s
     - 301 s
     - five of eleven cells (the flop 47.0 s, whips__pgen_1 24.8 s) and the nine routing and
       density cases (msflop 115.2 s, tspc 32.9 s, latch 24.1 s), one after the other
   * - extract
     - 2 core-min
     - 6.2 s
     - 10.1 s
     - ``signoff extract`` on the five cells and on sky130_fd_sc_hd__dfxtp_1
   * - characterisation
     - 25 core-min
     - 572 s
     - 1082 s
     - ``whips char`` at tt_025C_1v80 and ss_100C_1v60 side by side, one ngspice session per
       cell and corner
   * - block place and route
     - 6 core-min
     - 106 s
     - 134 s
     - ``make block``: OpenROAD-flow-scripts on zpipe and OpenSTA at both corners
   * - sign-off run
     - 55 core-min
     - 610 s
     - 1127 s
     - ``signoff run signoff/whips.toml`` whole (581 s wall, 1072 core-s), with the routed
       check on the block, and ``signoff run signoff/cases.toml --only drc,abutment,lvs,lef``
       on the nine cases (29 s wall)
   * - unit tests
     - 6 core-min
     - 334 s
     - 334 s
     - 529 pytest cases and 8 listed misses; ngspice second runs of the flop, pulse
       generator and pulse bench at tt, the block's functional test in Icarus Verilog, and
       the two flop cases routed at their first placement
   * - whole ``.ci/run``
     - 60 min wall
     - 1949 s
     -
     - the lines above plus make's own work

The unit-test line is 6 core-minutes here against the architecture's 4; it grew to 6 with
the second-run tests of the flop's and pulse generator's views, and it still fits inside the
100 core-minutes after the installs. The CI run of commit 80f8fc8 (the same generator
without msflop among the cases and without the block's pin constraints) took 315 s of wall
time and 487 s of CPU in the block flow, over its 6 core-minutes, because one met3 spacing
violation at the EN pin took 14 detailed-routing iterations to clear ("Test block",
Results); the pin constraints of 09cdead brought the flow back to 134 core-seconds.

Characterisation per cell and corner, from the same run (each session is one ngspice
process, so its wall time is its core time):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - what runs
   * - whips__tspcpf_1
     - 181.4
     - 163.1
     - twelve leakage states at rest and twelve at the droop, 25 delay points with CLK up to
       270 ps, about 460 search trials at tt
   * - whips__pgen_1
     - 333.5
     - 310.6
     - four leakage states, 25 delay points, about 260 EN search trials at the delay loop's
       tolerances and steps of at most 20 ps
   * - whips__plat_1
     - 40.5
     - 25.8
     - six leakage states, 25 delay points, the latch's searches
   * - whips__zswn_4
     - 2.3
     - 1.2
     - one operating point and one transient
   * - whips__zswp_4
     - 4.2
     - 2.1
     - one operating point and one transient
   * - sky130_fd_sc_hd__dfxtp_1
     - 6.4
     - 4.9
     - the datasheet point only

pgen_1 is the largest line, because its EN trials read P at fixed times and need tight
tolerances ("Pulse generator and pulsed latch", Liberty). The eight other cells of the
plan must fit the remaining 7 core-minutes of the characterisation line, so that line
will have to grow, or the flop's and pgen_1's searches get cheaper, before they land.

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
   * - whips__zswp_4 (the first drawing, before the redraw for abutment to 5.06 um)
     - 2.0
     - 3.68
     -

The cases as drawn now, from the stage lines of the CI run of 09cdead (each ``whips synth``
alone on the two cores, and the command uses one):

.. list-table::
   :header-rows: 1

   * - case
     - wall (s)
     - width (um)
     - kit cell of the same function, width (um)
   * - chain
     - 3.1
     - 1.84
     - two inv_1, 2.76
   * - nand2
     - 2.8
     - 1.84
     - nand2_1, 1.38
   * - latch
     - 24.1
     - 5.52
     - dlxtp_1, 5.52
   * - tspc
     - 32.9
     - 10.58
     - dfxtp_1, 7.36
   * - tspcnf
     - 10.4
     - 13.34
     - dfxtp_1, 7.36
   * - inv
     - 1.9
     - 1.38
     - inv_1, 1.38
   * - dlatch
     - 8.4
     - 7.36
     - dlxtp_1, 5.52 (hand layout of the same devices)
   * - clkgate
     - 14.1
     - 7.82
     - dlclkp_1, 6.44 (hand layout of the same devices)
   * - msflop
     - 115.2
     - 10.58
     - dfxtp_1, 7.36 (hand layout of the same devices)

msflop breaks the 60 s that every case must draw in: it routes only after every narrower
drawing has failed ("Layout generator", Density cases). msflopr is not drawn in
CI, because it routes at no width the generator tries (a local run failed all 24 of its
drawings).

With five of eleven cells drawn, three logic cells characterised, the routed block and one
fault entry, the run of 09cdead uses about 50 of its 100 core-minutes (2987 core-seconds
after the installs). The sign-off run and characterisation are the largest lines, and
inside the sign-off run the spec, logic and arcs checks each took about 432 s of wall
time, sharing the two cores. The stages that will grow are characterisation (eight more logic cells at two
corners), the sign-off run as the benches and the three other fault entries land, and the
block as the zigzag cells and zcg_1 join it.
