Phase-forcing TSPC flop
=======================

whips__tspcpf_1 is a rising-edge true single-phase clock flop. Q takes D at the rising edge
of CLK, and SLP high clears Q and drives every internal node to a level known in advance,
so that the zigzag paths behind the flop sit in their sleep states. It is the input flop of
the gated pipeline in Min et al. (Fig. 4 and Fig. 5(a)).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - SLP
     - input
     - sleep, an asynchronous clear while high
   * - Q
     - output
     - data out, low in sleep
   * - VDDV, VSSV
     - inout
     - virtual rails, benched at 0.95 VDD and 0.05 VDD
   * - VPWR, VGND, VPB, VNB
     - inout
     - rails and wells, as in the kit's cells

Circuit
-------

The flop is the usual three TSPC stages and an output inverter. Device names below are the
ones in ``cells/whips__tspcpf_1/whips__tspcpf_1.cdl``.

#. Stage 1 (XP1, XP2, XN1) is a clocked inverter that is transparent while CLK is low, so
   X follows D inverted.
#. Stage 2 (XP3, XN2, XN3) precharges Y while CLK is low and evaluates it at the rising
   edge, so Y takes D (X low keeps Y high, X high pulls it low).
#. Stage 3 (XP4, XN4, XN5) drives QB to the inverse of Y while CLK is high and leaves it
   floating while CLK is low.
#. The output inverter (XP5, XN7) drives Q.

Every node that a plain TSPC flop leaves floating in one of the clock phases has a weak
keeper. We made each keeper conditional, so that it never fights a stage in a static state
and fights the driving stage at an edge only as long as the old value lasts.

.. list-table::
   :header-rows: 1

   * - node
     - floats when
     - keeper
     - active when
   * - QB
     - CLK low
     - XP6, XP7 to VPWR and XN8 through XN5 to VSSV, both gated by Q
     - CLK low (XP6), Y high (XN5), which is always the case while CLK is low
   * - Y
     - CLK high and X low
     - XP8, XP9 pull up, gated by QB and X; XN9, XN10 pull down, gated by QB and CLK
     - CLK high, and for the pull-up X low
   * - X
     - CLK high, D falling after a captured 1
     - XN11 (L = 0.5 um) gated by Y, on its own clocked foot XN12
     - CLK high and Y high

Two details are worth knowing. The QB keeper borrows XN5 for its pull-down, so it has no
path to VSSV while CLK is high and Y is low. The Y pull-down and the X keeper each have
their own clocked foot (XN10 and XN12). A foot shared between the two connects Y to X
through two keepers while CLK is low, and with D high the precharged Y then drained into
X through XN1. We found that on the first schematic, where Y sat at 1.43 V before the edge
and fell to 0.12 V after it. The X keeper used to sit on node C, the foot of the Y
evaluate stack. While CLK is low and Y high, XN11 is on, so a rising X also had to charge
the diffusion of XN2 and XN3 through it, which made the setup time for D falling about
60 ps longer at tt and 80 ps at ss ("Sizing").

The X keeper is the one long device. At a rising edge with X high it pulls X down while
Y discharges. At L = 0.15 um with a 0.65 um XN2 it won that race on the schematic, so Y
stopped falling and the flop missed the edge.

Forced states and rails
-----------------------

In sleep CLK is held low, because the clock gate gives LCLK no edge while SLP is high and
we expect it to leave LCLK low. With SLP high, XN0 pulls X low, XN6
pulls Y low, and XP0 cuts off the stage 1 pull-up and the Y precharge. Y low turns XP4 on,
so QB is high and Q is low. None of these levels depends on D, which may keep changing in
sleep.

.. list-table::
   :header-rows: 1

   * - node
     - sleep level
     - held by
   * - X
     - 0
     - XN0 to VGND
   * - Y
     - 0
     - XN6 to VGND
   * - QB
     - 1
     - XP4 to VPWR, and the QB keeper XP6, XP7
   * - Q
     - 0
     - XN7 to VGND

Each stage's off device has its source on a virtual rail and its on device on a real rail,
as the zigzag scheme requires.

.. list-table::
   :header-rows: 1

   * - rail
     - sources
     - state in sleep
   * - VDDV
     - XP0 (and through it XP1, XP3), XP5, XP8
     - off
   * - VSSV
     - XN3, XN5, XN10, XN12
     - off (CLK low, Y low)
   * - VPWR
     - XP4, XP6 with XP7
     - on
   * - VGND
     - XN0, XN1, XN6, XN7
     - on, or off with drain and source both at 0 (XN1)

No stage is kept on the real rails on purpose, so the TOML's ``[rails] real`` list is
empty. Note that the forced levels assume CLK low. With CLK high in sleep, XN10 and XN9
would connect Y to VSSV, which rises towards VDD as the footer leaks, so the flop relies on
the clock gate's order (no LCLK edge while SLP is high).

Sizing
------

We sized the flop in three passes. On the schematic, with VDDV at 0.95 VDD and VSSV at
0.05 VDD, a first version came to 128 and 126 ps (rise and fall) at tt. The extracted
netlist of that version, with resistance, gave 205 and 231 ps at tt and 349 and 363 ps at
ss, well over the 180 and 320 ps rows. Removing every extracted resistor from that netlist
left 190 and 206 ps, and removing every capacitor left 149 and 166 ps, so both the wiring
and the junctions that the schematic did not model mattered. We then scaled device widths
on the extracted netlist to find the critical ones and drew the result again:

* XN4 and XN5 (the QB pull-down stack) went from 0.65 to 1.3 um, which mostly helps the
  rising Q.
* XN2 and XN3 (the Y evaluate stack) went from 1.0 and 1.3 um to 1.95 and 2.6 um, XP4
  from 2 to 3 um and XN7 from 0.65 to 1.3 um, which help the falling Q.
* XP3 (the Y precharge) went from 0.64 to 0.96 um, which gives back most of what the
  larger XN7 costs the rising Q at ss.

All keepers are 0.42 um wide, the least the models accept. Leakage does not set their
size, because they beat it by about six orders of magnitude. At ff_100C_1v95 the X keeper
(XN11) sinks 15.6 uA with X 0.1 V above C, while the off XP2 leaks 14 pA into X (an
operating point of the two bare devices, run locally on 2026-12-20). What limits them is
the race at a clock edge, where each one briefly fights the stage that drives its node,
so they are kept as small as the models allow, and only XN11 needs a longer gate.

The third pass was for the timing constraints. ``whips char`` (10 % clock-to-Q push-out,
fastest ramps, 5 fF) gave the second version a setup time of 558 ps for D falling, a least
CLK low pulse of 580 ps and a recovery of 649 ps at tt, and 865, 867 and 982 ps at ss.
All three wait for a node to charge through the sleep cut-off XP0. For D falling, X rises
through XP0, XP1 and XP2 in series. After a clear, and after a captured 0, Y precharges
from 0 through XP0 and XP3, and at the next edge a Y that is not yet high enough loses
QB to the Y pull-down keeper. We again scaled widths on the extracted netlist (commit
9bdb06f) and characterised each version at tt_025C_1v80 and ss_100C_1v60 (local runs on
2026-12-20). Each constraint column gives tt / ss. The clock-to-Q in the table is the
characterised one, at a 10 ps CLK ramp and 5 fF.

.. list-table::
   :header-rows: 1

   * - version
     - setup, D falling (ps)
     - CLK low pulse (ps)
     - recovery (ps)
     - clock-to-Q rise / fall at tt (ps)
     - CLK capacitance, rising, at tt (fF)
   * - second pass, as drawn
     - 558 / 865
     - 580 / 867
     - 649 / 982
     - 150.8 / 160.8
     - 11.3
   * - XN11 at L = 1 um (the ss run stopped in a hold search)
     - 587 / -
     - 627 / -
     - 700 / -
     - 150.7 / 159.7
     - 11.3
   * - XP0, XP1, XP2 and XP3 twice as wide
     - 326 / 484
     - 343 / 495
     - 392 / 571
     - 150.1 / 158.2
     - 13.3
   * - the same with XN11 on its own foot
     - 258 / 389
     - 337 / 483
     - 387 / 558
     - 151.6 / 158.5
     - 13.8
   * - XP0 5 um, XP1 and XP2 2 um, XP3 2.4 um, own foot
     - 224 / 331
     - 242 / 335
     - 279 / 385
     - 151.3 / 160.8
     - 14.3
   * - the same with XN11 on C
     - 285 / 412
     - 267 / 389
     - 282 / 394
     - 150.0 / 160.6
     - 13.7
   * - the same with own foot, XN2 and XN3 1.25 times wider
     - 226 / 333
     - 245 / 338
     - 282 / 388
     - 151.5 / 153.0
     - 15.2

A longer X keeper made the setup, the low pulse and the recovery worse at tt, so the
keeper's race is not what limits them. The stage 1 pull-up is too weak for the load on X,
and with XN11 on node C that load included the diffusion of XN2 and XN3 (see "Circuit").
XP0 is the cheapest device to widen, because SLP is not a clock and XP0 serves both
paths. XP3 is not, because its drain loads Y. At 2.4 um it left the characterised
clock-to-Q at a 10 ps CLK ramp as it was, but the flop bench, with 50 ps ramps, gave a
falling clock-to-Q at tt of 177.2 ps against 174.5 ps before. Making
XN2 and XN3 1.25 times wider brought it back to 168.4 ps. Widening XN2 alone gave
174.6 ps and XN3 alone 171.3 ps. The last row is what we drew (commit 969ca53). The drawn
cell came out faster than its scaled netlist in clock-to-Q, recovery and the low pulse,
and 11 ps slower in setup for D falling. ``whips char`` on its extracted netlist (local
runs on 2026-12-20) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - setup, D rising / D falling
     - 26 / 237 ps
     - 49 / 357 ps
   * - hold, D rising / D falling
     - 35 / -176 ps
     - 56 / -262 ps
   * - recovery / removal of SLP
     - 222 / -154 ps
     - 330 / -222 ps
   * - least CLK pulse, high / low
     - 70 / 216 ps
     - 109 / 327 ps
   * - clock-to-Q, rise / fall (10 ps CLK ramp, 5 fF)
     - 140.2 / 149.3 ps
     - 214.9 / 227.1 ps
   * - CLK capacitance, rise / fall
     - 16.4 / 15.0 fF
     - 16.0 / 14.6 fF
   * - D capacitance, rise / fall
     - 3.0 / 3.0 fF
     - 3.0 / 2.9 fF

The setup for D falling, the least low pulse and the recovery are 34 to 43 % of the
second version's at both corners. The price is the clock load, 16 fF
against 11 fF before and 1.8 fF for the kit's dfxtp_1, and a cell 2.76 um wider.

We checked that the keepers are still weak enough by making every keeper device 1.25
times wider (XN11 with XN12, XP8, XP9, XN9, XN10, XP6, XP7 and XN8) in the drawn
netlist, which stands for a keeper 25 % stronger than the ss models expect. At
ss_100C_1v60 every constraint search still found its boundary (setup for D falling
378 ps, CLK low pulse 346 ps, recovery 357 ps), and the flop bench gave 238.8 and
254.1 ps clock-to-Q with the forced and stopped-clock rows passing.

Layout
------

``whips synth whips__tspcpf_1`` places the cell in ten stages from left to right (the
``[layout] stages`` lists in the cell's TOML), because one placement model of all 43
fingers does not prove its optimum within the placement work limit ("Layout generator").
The stages follow the columns rather than the devices. An nfet and a pfet finger on one
gate net share a column, so two fingers of XN3 sit under XP2, the other three under XP3,
and XN6 under a finger of XP0. Stage lists that ignored this either did not prove their
placement or did not route, because the XN6 column pulled Y to the left end of the cell.
The cell is 28 columns and 18.86 um wide (51.3 um²), against 7.36 um (20.0 um²) for the
kit's sky130_fd_sc_hd__dfxtp_1. It draws in 18.5 s on one core (a local run of commit
969ca53, pinned to one core).

The first routed block could not reach SLP, whose li1 the routing had boxed in with met1
on every side ("Layout generator", "Pin access"). The generator now routes the flop a
second time with an access kept free for every pin, in 81 rounds and 41.5 s (a local
``make synth`` on 2026-12-20 of the working tree after commit 22ad906). The width,
columns and pin spots are those of before, and SLP keeps its via at (4.83, 1.19) um
with a stub to the west. The wiring of CLK, D and several inner nets moved, so the
extracted netlist changed.

We characterised the redrawn cell in local runs on the same day. Its leakage operating
point, twelve flops in one circuit, needed about 140 Newton iterations at tt_025C_1v80
against ngspice's default limit of 100, and the gmin stepping that took over settled the
state with CLK high and Q stored high at Q = 0. ``whips char`` now allows 500 iterations
for its leakage operating points and still refuses any that steps. The redrawn cell then
gave clock-to-Q of 112.8 and 141.6 ps, setup of 18 and 240 ps and hold of 39 and -182 ps
at the first grid point at tt_025C_1v80, and 172.9, 215.6, 38, 361, 61 and -269 ps at
ss_100C_1v60, against 112.6, 141.3, 20, 241, 38, -181 and 172.6, 214.7, 41, 362, 59, -267
ps for the earlier drawing. The Liberty in ``lib/`` comes from later runs of the same
cell ("Characterisation", Results).

Flop bench
----------

``benches/flop.sp`` is written by ``python3 -m whips.flop deck`` and checked against the
generator by ``make bench-check``. It holds one instance of each flop, driven by sources
that the control block alters between runs, and the post script ``python3 -m whips.flop``
reads the waveforms back. Inputs are 50 ps ramps (20 % to 80 %), Q drives 5 fF, and VDDV
and VSSV sit at 0.95 VDD and 0.05 VDD except where a run collapses them.

.. list-table::
   :header-rows: 1

   * - run
     - stimulus
     - figure
   * - clock-to-Q
     - cleared, then D = 0 1 0 1 0 at five rising edges of a 2 ns clock, D changing 0.5 ns
       after each edge
     - the larger of the two rising and of the two falling clock-to-Q delays, 50 % to 50 %
   * - forced states, 20 runs
     - D from seeds 1 to 20 at six edges and through 24 ns of sleep; CLK stops low, SLP
       rises 1.5 ns after the last edge, and 8 ns later VDDV falls to 0 and VSSV rises to
       VDD over 2 ns
     - the worst distance of X, Y, QB or Q from its sleep level, from 1 ns after SLP to the
       end, over VDD
   * - stopped clock, 4 runs
     - cleared until 0.3 ns, Q taken at 3 ns (0 and 1), D turned over at 3.5 ns, CLK held
       low from 4 ns or high from 3 ns
     - the largest change of Q from 5 ns to 1 ms later, over VDD

The collapsed rails in the forced runs are a bound beyond the locked bench conditions, on
purpose: a device that is on in sleep but sits on a virtual rail moves its node there. A
stopped-clock run also fails when Q has not taken its value when the hold starts, or when
X, Y, QB or Q ends further than 10 % of VDD from both rails. The first version of that run
clocked the flop 0.7 ns after the clear ended. At ss the Y precharge (through XP0 and XP3
from VDDV) had only reached 1.07 V of 1.6 V by then, Y sagged below half the supply after
the edge, and one sizing lost the captured 1 without the figure showing it. SLP low to a
rising CLK edge is therefore a real recovery time of this flop, which its Liberty will
carry. The measurement code has its own tests (tests/test_flop.py), and
tests/test_flop_figures.py sets the bench's clock-to-Q at tt beside a second deck with its
own timing and ngspice ``meas``, which must agree within 2 %.

Results
-------

The flop bench (``signoff sim signoff/whips.toml flop`` at each corner) on commit 969ca53
(local, 2026-12-20) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_100C_1v95
     - limit
   * - clock-to-Q, Q rising
     - 154.8 ps
     - 230.3 ps
     - 121.3 ps
     - 180 ps (tt), 320 ps (ss)
   * - clock-to-Q, Q falling
     - 165.3 ps
     - 246.0 ps
     - 128.5 ps
     - 180 ps (tt), 320 ps (ss)
   * - forced error, over VDD
     - 0.0100
     - 0.0140
     - 0.0098
     - 0.1
   * - stopped-clock loss, over VDD
     - 0.0005
     - 0.0018
     - 0.0023
     - 0.1

The falling clock-to-Q at tt is 14.7 ps inside its limit, against 5.5 ps before the third
sizing pass. The rising Q at ss gained the most (267.2 to 230.3 ps). Both rising edges of
the clock-to-Q run come soon after Y was low, 0.7 ns after the clear and one CLK low
phase after a captured 0, so the second version's recovery (982 ps) and least low pulse
(867 ps) at ss had pushed both out. signoff's
logic check passes at all three corners with VDDV and VSSV held by ``bias``.

Views for a block
-----------------

A block's clock tree cannot drive every leaf in 30 ps, and signoff holds register clock pins
to 150 ps at tt_025C_1v80. We therefore characterise CLK from 20 to 270 ps at both corners,
with no change to the core. The flop captures at every point, including the searches for
setup, hold, recovery, removal and pulse width at 270 ps, so no clock buffer was needed
(a buffer for 16 fF of clocked gates would have cost more than the 43 ps left under the
clock-to-Q row). A slow edge costs delay and hold. At 150 ps and 5 fF the Liberty gives a
clock-to-Q of 199 and 198 ps at tt_025C_1v80, and the hold for D rising at a 60 ps D ramp
grows from 25 ps at 20 ps to 104 ps at 270 ps ("Characterisation", Results).

The Liberty's leakage is taken at rest, with VDDV at VDD and VSSV at 0. No state then leaks
more than 19.2 pW at tt_025C_1v80, where at the droop the X keeper's state (CLK, D and Q
high) drew 663 nW and the sleep state with CLK high 924 nW. Energy is split as the kit
splits it, with a clock edge that leaves Q unchanged on the CLK pin and the rest on the Q
arc. A rising CLK with Q unchanged returns about as much charge as it draws, and the CLK
pin's 36.7 fJ per cycle at 90 ps sits almost entirely on the falling edge, which
recharges the precharged nodes.

Against the paper
-----------------

Min et al. report a clock-to-Q about 10 % slower than a conventional flop for their input
flop, from the inserted switches. Our reference is the routing case
``tests/cases/cells/tspcnf``: the same devices and sizes without XP0, XN0 and XN6, every
source on the real rails, drawn by the same generator (13.34 um wide against 16.10 um)
and extracted with resistance by ``signoff extract signoff/cases.toml tspcnf``. We ran the
bench's clock-to-Q stimulus on both extracted netlists of commit 3b600a7, locally on
2026-12-20, with VDDV and VSSV tied to the rails where the row says so. These runs are of
the second sizing. The routing case has not followed the third pass yet, so it still has
the narrower stage 1, Y precharge and evaluate stack and the X keeper on node C.

.. list-table::
   :header-rows: 1

   * - circuit
     - tt rise / fall (ps)
     - ss rise / fall (ps)
   * - tspcnf, no forcing devices, real rails
     - 111.3 / 139.8
     - 168.4 / 214.9
   * - whips__tspcpf_1, rails tied
     - 133.4 / 163.7
     - 198.2 / 244.8
   * - whips__tspcpf_1, rated droop (as benched)
     - 167.7 / 174.5
     - 267.2 / 271.7

With the rails tied, the forcing devices and the wider layout they need cost 20 % on the
rising Q and 17 % on the falling Q at tt. Taking the forcing devices out of our own
extracted netlist instead (XN0 and XN6 deleted, XP0 replaced by a short to VDDV, wiring
left as drawn) gave 133.1 and 163.9 ps at tt, within 0.3 % of the flop with them. So most
of that cost is the wiring of a wider cell, not the devices' own load. The rated droop
then adds far more: as benched, the flop is 51 % slower on the rising Q and 25 % on the
falling Q than the reference at tt. The rising Q needs QB to fall through two nfets to
VSSV and Q to rise through an hvt pfet from VDDV, so both sides of the droop slow it. The
paper's 10 % is therefore well below our figure, and most of the difference is the 5 %
rail droop at which the library is characterised, which the block has to keep to.
