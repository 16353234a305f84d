CI budget
=========

CI must end within 60 minutes on a two-core machine. Each stage has a line in wall minutes
on two cores, and the lines add up to 55, which leaves five minutes for a slower machine.
We measure with the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone with an empty HOME and the shared folder beside it. The Makefile prints each stage's
wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit 95e44b6 on 2026-12-21, run that way on an
otherwise idle machine. Core time is user plus system time. Every stage ran to its end and
the run passed in 32.3 minutes (``make check`` 1920 s), with 583 unit tests passing, 10
listed misses, SIGNOFF OPEN with every failing item on a pending row, and the cases' drc,
abutment, lvs and lef passing.

.. list-table::
   :header-rows: 1

   * - stage
     - line (wall minutes)
     - measured wall
     - core time
     - what ran
   * - installs
     - 2
     - 15 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 5
     - 215 s
     - 376 s
     - the template check, five of eleven cells two at a time (65 s) and the nine routing and
       density cases two at a time (149 s, which is msflop alone)
   * - extract
     - 1
     - 6 s
     - 11 s
     - ``signoff extract`` on the five cells and on sky130_fd_sc_hd__dfxtp_1
   * - characterisation
     - 12
     - 569 s
     - 1113 s
     - ``whips char`` at tt_025C_1v80 and ss_100C_1v60 side by side, one ngspice session per
       cell and corner
   * - block place and route
     - 3
     - 111 s
     - 131 s
     - the flow of ``make block``; its synth step had nothing to do, and OpenSTA at both
       corners adds a few seconds
   * - sign-off run
     - 26
     - 760 s
     - 1380 s
     - ``signoff run signoff/whips.toml`` whole (728 s), with the routed check on the block and
       the pulse-chain fault entry, and ``signoff run signoff/cases.toml --only
       drc,abutment,lvs,lef`` on the nine cases (32 s)
   * - unit tests
     - 6
     - 252 s
     - 499 s
     - two pytest workers, each taking whole files, the longest first
       (``tests/conftest.py``)

Characterisation per cell and corner, from the same run (each session is one ngspice
process, so its wall time is its core time):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - what runs
   * - whips__tspcpf_1
     - 233.8
     - 229.5
     - twelve leakage states at rest and twelve at the droop, 25 delay points with CLK up to
       270 ps, 450 to 490 search trials
   * - whips__pgen_1
     - 266.6
     - 238.5
     - four leakage states, 25 delay points with P loads up to 24 fF, about 260 EN search
       trials
   * - whips__plat_1
     - 51.3
     - 55.1
     - six leakage states, 25 delay points, the latch's searches
   * - whips__zswn_4
     - 1.3
     - 1.6
     - one operating point and one transient
   * - whips__zswp_4
     - 2.5
     - 3.2
     - one operating point and one transient
   * - sky130_fd_sc_hd__dfxtp_1
     - 10.7
     - 12.5
     - the datasheet point only

Every search trial runs at the delay loop's tolerances ("Characterisation", Solver
settings), which made the flop's and the latch's sessions about 1.5 times longer, and
pgen_1's EN trials no longer keep their own 20 ps largest step, which made its session a
fifth shorter. The line stands at 9.5 of its 12 minutes with three of the nine logic cells
characterised, so the cells still to come need cheaper searches before they land, as the
architecture says of pgen_1 and zcg_1.

Synth per case
--------------

Every case should draw in under 60 s on one core. From the stage lines of the same run
(two cases side by side, each ``whips synth`` on one core):

.. list-table::
   :header-rows: 1

   * - case
     - wall (s)
     - width (um)
     - kit cell of the same function, width (um)
   * - chain
     - 1.9
     - 1.84
     - two inv_1, 2.76
   * - nand2
     - 1.8
     - 1.84
     - nand2_1, 1.38
   * - latch
     - 16.2
     - 5.52
     - dlxtp_1, 5.52
   * - tspc
     - 57.0
     - 10.58
     - dfxtp_1, 7.36
   * - tspcnf
     - 12.4
     - 13.34
     - dfxtp_1, 7.36
   * - inv
     - 2.5
     - 1.38
     - inv_1, 1.38
   * - dlatch
     - 10.5
     - 7.36
     - dlxtp_1, 5.52 (hand layout of the same devices)
   * - clkgate
     - 14.5
     - 7.82
     - dlclkp_1, 6.44 (hand layout of the same devices)
   * - msflop
     - 148.9
     - 10.58
     - dfxtp_1, 7.36 (hand layout of the same devices)

msflop breaks the 60 s: it routes only after every narrower drawing has failed ("Layout
generator", Density cases), and it took 115 s, 160 s and 199 s in earlier CI runs on the
same machine. It starts first, so the other eight cases draw beside it and the stage is
msflop's time. msflopr is not drawn in CI, because it routes at no width the generator
tries. Of the cells, whips__tspcpf_1 drew in 65.1 s and whips__pgen_1 in 30.7 s, the other
three in under 8 s each, beside it.
