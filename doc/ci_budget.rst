CI budget
=========

CI must end within 60 minutes on a two-core machine. Each stage has a line in wall minutes
on two cores, and the lines add up to 55, which leaves five minutes for a slower machine.
We measure with the whole ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone with an empty HOME and the shared folder beside it. The Makefile prints each stage's
wall and CPU time as ``stage NAME: ...``.

The figures below come from the CI run of commit d05a169 on 2026-12-21, run that way on an
otherwise idle machine. Core time is user plus system time. Every stage ran to its end and
the run passed in 23.9 minutes (``make check`` 1424 s), with 605 unit tests passing, 10
listed misses, SIGNOFF OPEN with every failing item on a pending row, and the cases' drc,
abutment, lvs and lef passing. Stages whose work had not changed ran 21 to 29 % faster here
than in the CI run of 95e44b6 on the same kind of machine (msflop's synth 106 against 149 s,
sign-off 599 against 760 s), so a run can take a third longer than these figures.

.. list-table::
   :header-rows: 1

   * - stage
     - line (wall minutes)
     - measured wall
     - core time
     - what ran
   * - installs
     - 2
     - 10 s
     -
     - apt-get (make, patch, time, util-linux) and the pinned Python packages
   * - template check and synth
     - 5
     - 143 s
     - 243 s
     - the template check, five of eleven cells two at a time (36 s) and the nine routing and
       density cases two at a time (106 s, which is msflop alone)
   * - extract
     - 1
     - 4 s
     - 6 s
     - ``signoff extract`` on the five cells and on sky130_fd_sc_hd__dfxtp_1
   * - characterisation
     - 12
     - 398 s
     - 779 s
     - ``whips char`` at tt_025C_1v80 and ss_100C_1v60 side by side, one ngspice session per
       cell and corner
   * - block place and route
     - 3
     - 83 s
     - 99 s
     - the flow of ``make block``; its synth step had nothing to do, and OpenSTA at both
       corners adds a few seconds
   * - sign-off run
     - 26
     - 599 s
     - 1074 s
     - ``signoff run signoff/whips.toml`` whole (573 s), with the routed check on the block and
       the pulse-chain fault entry, and ``signoff run signoff/cases.toml --only
       drc,abutment,lvs,lef`` on the nine cases (26 s)
   * - unit tests
     - 6
     - 192 s
     - 381 s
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
     - 187.6
     - 181.4
     - twelve leakage states at rest and twelve at the droop, 25 delay points with CLK up to
       270 ps, 412 and 421 search trials after two histories of D
   * - whips__pgen_1
     - 161.8
     - 151.0
     - four leakage states, 25 delay points with P loads up to 24 fF, 216 EN search trials
   * - whips__plat_1
     - 37.2
     - 36.9
     - six leakage states, 25 delay points, the latch's searches after two histories of D
   * - whips__zswn_4
     - 1.2
     - 1.1
     - one operating point and one transient
   * - whips__zswp_4
     - 2.2
     - 2.0
     - one operating point and one transient
   * - sky130_fd_sc_hd__dfxtp_1
     - 6.3
     - 6.5
     - the datasheet point only

Every search trial runs at the delay loop's tolerances ("Characterisation", Solver
settings). The second history of D costs the flop and the latch one trial at most points,
and a guess for each CLK point in the cell's TOML spares the wide round that each row's
first point used to fall back on, so the flop's session ran 35 and 71 fewer trials than
before at tt_025C_1v80 and ss_100C_1v60, and pgen_1's 42 and 53 fewer. The line stands at
6.6 of its 12 minutes in this run (9.5 in the run of 95e44b6) with three of the nine logic
cells characterised, so the cells still to come need cheap searches too, as the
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
     - 1.5
     - 1.84
     - two inv_1, 2.76
   * - nand2
     - 1.5
     - 1.84
     - nand2_1, 1.38
   * - latch
     - 11.7
     - 5.52
     - dlxtp_1, 5.52
   * - tspc
     - 30.3
     - 10.58
     - dfxtp_1, 7.36
   * - tspcnf
     - 9.3
     - 13.34
     - dfxtp_1, 7.36
   * - inv
     - 1.4
     - 1.38
     - inv_1, 1.38
   * - dlatch
     - 7.3
     - 7.36
     - dlxtp_1, 5.52 (hand layout of the same devices)
   * - clkgate
     - 10.1
     - 7.82
     - dlclkp_1, 6.44 (hand layout of the same devices)
   * - msflop
     - 106.4
     - 10.58
     - dfxtp_1, 7.36 (hand layout of the same devices)

msflop breaks the 60 s: it routes only after every narrower drawing has failed ("Layout
generator", Density cases), and it took 115 s, 149 s, 160 s and 199 s in earlier CI runs on
the same kind of machine. It starts first, so the other eight cases draw beside it and the
stage is msflop's time. msflopr is not drawn in CI, because it routes at no width the
generator tries. Of the cells, whips__tspcpf_1 drew in 36.3 s and whips__pgen_1 in 19.0 s,
the other three in under 5 s each, beside it.
