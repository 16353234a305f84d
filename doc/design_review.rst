Design review
=============

This table holds the twelve findings of the plan's review ("Design review of the
architecture"). Each row gives the failing case, the severity the review gave it, the fix
as adopted in the architecture and the locked specification, and what covers it in this
repository now. A row that names a pending key is open until that part is built and the
key leaves signoff's pending list.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 34 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The first ss clock-to-Q limits were only 1.58 to 1.78 times the tt limits, while the
       kit's Liberty slows by 1.9 to 2.0. A cell that used all of its tt room would miss ss.
     - high
     - The ss limits are 1.8 times tt (tspcpf 320 ps, plat 590 ps, plret 650 ps) in the
       ``*_clkq_*_ss`` rows. With our models the kit's dfxtp_1 schematic slows by 1.58
       (219 to 347 ps), so the kit's Liberty ratio comes from older models.
     - the flop bench's ``tspcpf_1_clkq_*`` rows and the pulse bench's ``plat_1_clkq_*``
       rows at tt and ss; pending rows ``whips:spec:tspcpf_2_*``, ``whips:spec:plat_2_*``,
       ``whips:spec:plret_1_*``
   * - 2
     - With the clock stopped low, one node of the TSPC output stage has no DC path and
       floats to mid-rail. The Q inverter then draws microamps at idle, the leakage ratio
       passes whatever the switches do, and a gated flop loses its word.
     - high
     - Weak hvt keepers on every dynamic node, and the rows tspcpf_1_stopped_clock and
       tspcpf_2_stopped_clock (1 ms with CLK low, then high). A settled operating point
       fails when a storage node is more than 10 % of VDD from a rail (architecture,
       "Test block").
     - whips__tspcpf_1 has conditional keepers on QB, Y and X ("Phase-forcing TSPC
       flop"), and its rows tspcpf_1_stopped_clock pass at all three corners in the flop
       bench, which also fails a run that leaves X, Y, QB or Q more than 10 % of VDD from
       a rail.
       Pending rows ``whips:spec:tspcpf_2_*`` and ``whips:spec:block_*``
   * - 3
     - When EN drops for a single cycle, the stated rules let LCLK and SLP rise on the same
       edge, or let the gap clear the input flops. No row checked the order.
     - high
     - zcg_1 follows the table in the architecture's "Clock gate and sleep sequence"
       section. Sleep needs EN low at two edges, and EN low at only one edge cancels it.
       Spec row gate_sequence.
     - pending rows ``whips:spec:gate_sequence``, ``plan:cell:whips__zcg_1``
   * - 4
     - The drain-to-body current in the leakage table came to exactly VDD times 1e-12 S,
       which is ngspice's default gmin across each junction. At tt it was most of the
       total, so the tt figures and the planted fault sat below the solver's tolerance.
     - high
     - Confirmed by running the probes again. gmin = 1e-15 and abstol = 1e-15 are locked
       for every simulation in the specification's ``[spice]`` options, and the
       architecture's "Leakage in SKY130" section was redone with new tables.
     - The locked ``[spice]`` options, which signoff applies to every simulation it runs and
       ``whips char`` reads for its own runs, and the shared probe decks (``make offcurrent``,
       ``make zigzag``). The switch bench rows ``zswn_4_off_current_*`` and
       ``zswp_4_off_current_*`` bound our own off currents at every corner, and
       tests/test_switch_figures.py sets the Liberty leakage beside a second run. The
       zigzag-path figures wait for ``whips:spec:zpath_sleep_leakage_ff``.
   * - 5
     - The first pulse after wakeup wrote the forced chain output into the retention
       latches, so OUT lost the word it held, and the word in flight at sleep entry never
       reached OUT.
     - medium
     - zcg_1 drives PEN, which gives the output latches one more pulse after LCLK stops and
       none until the input flops have launched a real word. Spec row block_words.
     - pending rows ``whips:spec:block_*``, ``plan:cell:whips__zcg_1``
   * - 6
     - Over the kit's index ranges (CLK slews up to 5 ns at ss, loads up to 162 fF) pgen_1
       gives no pulse and characterisation stops. The 1.5 ns max_transition copied from the
       kit's header lets the router drive it there.
     - high
     - Each cell's TOML gives its own ranges, and the same limits go into the Liberty as
       max_transition and max_capacitance. A clock input (CLK of tspcpf, pgen_1 and zcg_1)
       is characterised up to at least 150 ps at tt_025C_1v80, the slew signoff holds a
       block's register clock pins to, and the cell must work across that range. A latch's P
       is limited to what pgen_1 gives at its rated fanout (architecture,
       "Characterisation").
     - ``[char]`` of whips__tspcpf_1 takes CLK from 20 to 270 ps at both corners, and every
       delay, constraint and pulse width at 270 ps comes from a flop that captured
       ("Characterisation", Index ranges). Signoff's liberty and arcs checks pass on the flop
       at both corners in a local run on this change. ``tests/test_flop_views.py`` checks
       clock-to-Q at the top ramp and captures there at the Liberty's setup and hold, three
       of them listed misses ("Characterisation", Constraint reference). pgen_1 takes CLK to
       270 ps too, with its pulse still 169 ps wide there at 24 fF at tt_025C_1v80, and
       plat_1's P index stops at 120 ps, above the 109 ps that pgen_1 gives at 24 fF at
       ss_100C_1v60 ("Pulse generator and pulsed latch", Liberty)
   * - 7
     - An lvt footer folded to the kit's 0.65 um nfet height puts lvtn 0.185 um from the
       kit's hvtp, which starts at y = 1.25 um. lvtn.9 needs 0.38 um, so DRC fails against
       the taps and at every abutment.
     - high
     - The template has a short lvt nfet row whose lvtn ends at 0.87 um or lower (0.865 um
       from the kit today), which gives fingers of 0.42 to 0.45 um. zswn_4 draws no hvtp
       (architecture, "Row template").
     - The footer now keeps its lvtn 0.19 um off VGND and off its sides, from y = 0.19 to
       1.0 um, and draws hvtp across its width from y = 1.38 um like the kit's cells, so its
       lvtn keeps 0.38 um from every hvtp and never meets its mirror across a shared rail.
       The full-width hvtp is what is right, because every kit cell carries the band to
       VPWR and a gap in it is what made the old header fail beside taps; the architecture's
       statement that the footer draws none is to follow the drawn cell ("Switch cells").
       drc and abutment on whips__zswn_4 pass with the default seed and nine others in a
       local run on the tree after commit ee752f9, and the template's rules are tested in
       tests/test_template.py and tests/test_synth.py
   * - 8
     - On a clean routed block, ``whips leak block`` fails on the port and clock buffers
       that the flow inserts, because they sit on the real rails with no exemption.
     - medium
     - DONT_BUFFER_PORTS = 1. The check reads the final netlist, and kit cells added by the
       flow are listed by role with a reason. A kit cell on a zigzag path net fails
       (architecture, "Leakage-path check").
     - pending rows ``plan:command:whips_leak``, ``plan:command:make_block``,
       ``whips:routed:run``
   * - 9
     - The CI budget added up to 62.5 minutes on two cores, and characterisation was
       counted at a third to a tenth of its real number of runs.
     - high
     - ff_100C_1v95 carries specification rows only, and signoff accepts a corner with no
       Liberty and notes it. Each stage has a line in wall minutes on two cores, and the
       lines add up to 55. Constraint tables are three by three with warm-started searches,
       and kit cells run at datasheet points only (architecture, "Sign-off and CI").
     - the measured stages in "CI budget"
   * - 10
     - All four paths switch together through switches sized at one tenth, so the footer
       acts like a nand2 stack and the header worse than a nor2 stack. Paths slow by 50 to
       70 % and no row would see it.
     - high
     - Spec row block_active_penalty, at most 1.2 at tt and ss. The switch count also
       follows the width that switches through the rail at one edge.
     - pending row ``whips:spec:block_*``
   * - 11
     - From tt to ss a latch's least P width grows 2.25 times but the inverter chain's
       pulse only 1.73 times. With the tt pulse capped at 160 ps, no realistic latch keeps
       a 1.25 margin at ss.
     - medium
     - The upper pulse width bounds are 220 ps at tt, 450 ps at ss and 170 ps at ff. Hold
       is left to timing analysis with the Liberty.
     - the pulse bench's ``pgen_1_width_*`` rows at all three corners and
       ``plat_1_pulse_margin``, with the least writing width found on an ideal pulse
       ("Pulse generator and pulsed latch"); pending rows ``whips:spec:plat_2_*``,
       ``whips:spec:plret_1_*``
   * - 12
     - The probe's ff idle current did not fit the device table, and the ff block limit of
       0.5 let the planted zinvh fault pass by a factor of 2 to 5.
     - medium
     - The probes were run again with gmin fixed, and the idle figure now fits. Spec row
       zpath_sleep_leakage_ff at 0.15 (probe 0.066 clean, 0.205 with the fault), with a
       fault entry that ties the zinvh patch to it.
     - pending rows ``whips:spec:zpath_sleep_leakage_ff``,
       ``plan:fault:zinvh_nfet_source_vgnd``

Second review
-------------

A second reading of the plan ("Cases from a second review of the plan") raised five
cases. All five held for the plan as it stood, and the architecture and the locked
specification now carry a fix for each. None of the parts they concern is built yet, so
each stands in ``signoff/pending`` under a ``plan:review`` key as well as under the spec
rows that will judge it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 34 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - Waking for one edge only: EN is high at one edge and low at the next, and that
       next edge counted as the first with EN low. PEN went high, and the output latches
       took the chain, which still carried the forced word, so OUT lost the word it held.
     - high
     - zcg_1 follows three rules: LCLK has an edge only where EN is high and SLP was
       already low, PEN is high only after an edge at which LCLK ran, and SLP follows EN
       over two edges. The sequence and word benches include wakeups of one and two
       edges.
     - pending rows ``plan:review:one_edge_wakeup``, ``whips:spec:gate_sequence``,
       ``whips:spec:block_*``
   * - 14
     - A sleep of a few simulated cycles leaves the virtual rails inside their 5 % band,
       so the wakeup row reads zero with any header, and neither the word bench nor the
       study ever wakes from collapsed rails.
     - high
     - Wakeup, word and energy runs start from the settled sleep operating point, and a
       zero wakeup counts only where the settled rail is inside its band. Short sleeps stay
       as extra cases. ``tests/test_review.py`` shows the case with the drawn header and
       32 hvt pull-ups on 50 fF at ff_100C_1v95: after 400 ns VDDV is at 98.7 % of VDD,
       while the settled point is 89.4 %. At tt_025C_1v80 the settled point is 99.4 %,
       so there a zero wakeup is a true result (local run of 2026-12-20).
     - pending rows ``plan:review:settled_sleep_start``, ``whips:spec:block_*``
   * - 15
     - pgen_1 gated CLK with EN directly. EN rising while CLK is still high made a pulse
       at an edge where EN was low, and EN falling while CLK is high cut a wanted pulse
       short. No row moved EN in that phase, and the Liberty had no check on EN.
     - high
     - pgen_1 latches EN while CLK is low, as the kit's dlclkp_1 does, and its Liberty gives
       EN setup and hold against rising CLK. Spec row pgen_1_enable_errors counts false
       and cut pulses with EN moving in both phases.
     - whips__pgen_1 latches EN while CLK is low, and the pulse bench's enable run moves EN
       in both CLK phases for row pgen_1_enable_errors at all three corners. ``whips char``
       gives EN setup and hold against rising CLK at both Liberty corners, each trial after
       a clock cycle with the old EN, and ``tests/test_pulse_views.py`` checks them against
       second runs because signoff cannot simulate pgen_1 (``whips:arcs:whips__pgen_1/*/run``)
   * - 16
     - The plan left open what feeds VDDV and VSSV in characterisation and in the pulse
       bench. On ideal rails the Liberty would be up to 1.2 times optimistic against the
       active-penalty row, and plret_1's pulse margin would read 1.25 where it is about
       1.04.
     - high
     - Cells with VDDV or VSSV pins are characterised and benched with VDDV at 0.95 VDD and
       VSSV at 0.05 VDD, the levels signoff's ``bias`` holds, and spec row block_rail_droop
       keeps the block within that droop.
     - The flop bench and ``whips char`` hold VDDV at 0.95 VDD and VSSV at 0.05 VDD, and
       signoff's logic and arcs checks on whips__tspcpf_1 hold the same levels through
       ``bias``; the arcs agree with the flop's Liberty in the run of commit 011ad7d.
       Pending rows ``plan:review:drooped_rails`` (block_rail_droop) and
       ``whips:spec:block_*``
   * - 20
     - The block gave one pgen_1, rated for four latch P pins and 5 fF, six P pins. The
       flow would buffer P, whose unequal edge delays can eat a 1.25 margin on a 60 ps
       pulse, while the margin rows are measured without the buffer.
     - medium
     - The fifth bit has its own pgen_1 on PEN, every P net is dont_touch for repair and
       clock-tree steps, and spec row block_pulse_margin measures the width at each latch
       P pin of the extracted block.
     - the pulse bench loads pgen_1 with exactly its rating (four plat_1 P pins and 5 fF);
       pending rows ``plan:review:pgen_1_fanout``, ``whips:spec:block_*``

Flop views
----------

Three more cases came from the flop's first views, as a block flow would read them. Rows 17
to 19 of the review refined row 16 and are folded into it above, so the numbers here follow
the review's.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 34 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - An internal clock buffer that keeps the CLK pin near 2 fF must drive about 16 fF of
       clocked gates, which costs 80 to 130 ps at tt against the 43 ps the first flop leaves
       under its 180 ps row, and its devices would recharge the virtual rails at every edge.
     - high
     - The core is first made to work at slow ramps. A buffer is added only where a
       schematic run shows clock-to-Q inside the locked rows with it. Where neither reaches
       150 ps, max_transition is the largest working ramp and the shortfall is listed.
     - the unchanged core works up to 270 ps at both corners, so no buffer was tried and no
       shortfall is listed; CLK max_transition is 0.27 ns in both Liberty corners, and
       ``tests/test_flop_views.py`` sets clock-to-Q at 270 ps beside a second run
   * - 22
     - Listing each leakage item that disagrees at the timing bias as 'tool:' never clears,
       because signoff simulates exactly the bias chosen, so five cells would hold open rows
       forever.
     - medium
     - ``[models] differs`` declares leakage as taken at rest, with the reason, and the
       project's own test compares every leakage state with a second run at rest.
     - ``[models] differs`` in ``signoff/whips.toml``, and the leakage tests of
       ``tests/test_flop_views.py`` for whips__tspcpf_1, whips__zswn_4 and whips__zswp_4,
       with the droop's 663 nW state failing the comparison
   * - 23
     - With leakage taken at rest, a transient at the droop that ends in a fight state keeps
       drawing about 0.92 fJ per ns after subtraction, 14 % of a 13 fJ arc over a 2 ns window.
     - medium
     - Each energy transient has the leakage at the same bias and state subtracted, from an
       operating point kept for that purpose only.
     - ``whips char`` solves every state at the droop in a circuit of its own and takes each
       window's states off; ``tests/test_flop_views.py`` sets the CLK rise plus the Q arc at
       one grid point beside the whole edge from a second run

Views found wrong after landing
-------------------------------

These rows are faults that were found in committed views after they landed, one row each.

.. list-table::
   :header-rows: 1
   :widths: 36 7 30 27

   * - failing case
     - severity
     - fix
     - covered by
   * - Trials at trtol 1, or never moving D while CLK was high, put constraints up to 45 ps
       short.
     - high
     - Reltol 3e-4 and trtol 0.15, after two D histories.
     - ``make reference`` at 2 ps steps and the capture tests
   * - pgen_1's Liberty stopped at 18 fF, under its rated 22.7 fF, and at ss its P slew passed
       plat_1's 100 ps.
     - medium
     - pgen_1 to 24 fF, plat_1's P to 120 ps.
     - OpenSTA at the rated load, and per-pin limits in the block check
