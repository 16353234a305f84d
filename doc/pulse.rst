Pulse generator and pulsed latch
================================

whips__pgen_1 and whips__plat_1 make the library's second kind of register. The pulse
generator gives a short pulse on P at each rising CLK at which its enable, latched while
CLK is low, is high. Each whips__plat_1 is a static latch that is transparent while P is
high, so one pgen_1 and four plat_1 behave like four rising-edge flops that share their
clock stage. The gated pipeline uses them as its output register, because the latches must
take one more word after the input flops' clock has stopped (Min et al., Fig. 4). Both
cells sit on VPWR and VGND throughout.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - direction
     - function
   * - whips__pgen_1
     - CLK
     - input
     - clock, rising edge
   * - whips__pgen_1
     - EN
     - input
     - enable, sampled while CLK is low
   * - whips__pgen_1
     - P
     - output
     - pulse clock, rated for four plat_1 P pins and 5 fF of wire
   * - whips__plat_1
     - P
     - input
     - latch enable, transparent while high
   * - whips__plat_1
     - D
     - input
     - data
   * - whips__plat_1
     - Q
     - output
     - data out

P is a clock net. It must be driven only by pgen_1 and never buffered, because a buffer
delays the two edges of P by different amounts and eats the pulse margin.

Pulse generator
---------------

Device names are the ones in ``cells/whips__pgen_1/whips__pgen_1.cdl``.

#. The enable latch (XP1, XP2, XN1, XN2, with the clock inverter XN0, XP0) is a clocked
   inverter that is transparent while CLK is low, as in the kit's dlclkp_1. ENL (XN3, XP3)
   is the latched enable, and a clocked keeper (XP4, XP5, XN4, XN5) holds ENB while CLK is
   high. EN may therefore change in either CLK phase outside its setup and hold.
#. G (XP6, XP7, XN6, XN7) is the NAND of CLK and ENL. It falls at a rising CLK only while
   the latched enable is high, so the width chain behind it is quiet while EN is low.
#. The width chain is three inverters (D1, D2, D3) and ARM, the inverse of D3. ARM is high
   at rest and falls four gate delays after G.
#. PB (XP12 to XP14, XN12 to XN14) is low while CLK, ARM and ENL are all high, and the
   driver (XN15, XP15) makes P its inverse. A rising CLK pulls PB down at once, so P rises
   two gate delays after CLK. P falls when ARM falls and the 4 um pull-up XP14 lifts PB.
   CLK sits next to PB in the pull-down stack, so the nodes below it are already discharged
   when CLK rises.

The pulse width is therefore the delay through G, the three chain inverters and ARM,
plus the end of the pulse through PB and P, less the start through the same two stages.
When CLK falls, G rises and the chain arms itself again during the low phase.

We first gated the chain instead of PB, with ARM as the NOR of D3 and ENB, and later as
an inverter after a NAND of D2 and ENL. Either way EN had to reach ARM through the chain's
last stages, and ARM had to charge the large gates of the PB stage. At ss_100C_1v60 EN
took about 600 ps to reach ARM, and EN rising 900 ps before an edge still gave a runt
pulse. With the NOR, a pulse that followed another also started 20 ps later than one after
a disabled edge, which we put down to ARM rising slowly through the two series pull-ups.
With ENL in the PB stage, EN reaches P through three gates and every pulse starts from the
same state. The third nfet in the PB stack cost about 10 ps of clock-to-Q, which the latch
below won back.

Pulsed latch
------------

Device names are the ones in ``cells/whips__plat_1/whips__plat_1.cdl``.

D drives an inverter (XN1, XP1), and a transmission gate (XN2, XP2) passes its output to
the storage node X while P is high. The P inverter (XN0, XP0) drives the gate's pfet. The
output inverter (XN5, XP5) drives Q from X, and a clocked keeper (XP3, XP4, XN3, XN4)
drives X from Q while P is low, so Q closes the storage loop. The keeper is off while P is
high and never fights a write.

We dropped the separate feedback inverter that the kit's latches use and took the keeper's
input from Q instead. That cut the load on X, which the transmission gate must charge in
the pulse, and it cut the least writing P width from 118 ps to 106 ps at tt_025C_1v80.
The price is that a disturbance on Q while P is low reaches the keeper directly. The D
inverter has a 2 um pull-up, because X rises through the transmission gate from DB, and
with a 1 um pull-up the Q-falling clock-to-Q was 30 ps slower.

Sizing on the extracted cells
-----------------------------

The first sizing, done on the schematic, gave a 153 ps pulse and 229 ps of clock-to-Q at
tt_025C_1v80. The same circuit drawn and extracted gave 289 ps and 385 ps, because the
source and drain areas and the wiring, about 9 fF in the latch and 20 fF in the pulse
generator, slow every stage by 1.5 to 1.9 times. Both cells were then sized on the netlists
that ``signoff extract`` writes, one change at a time in a copy of the repository. The
pulse must stay inside a window that is narrow at the fast corner: 45 to 170 ps at
ff_100C_1v95, against a least writing width of the latch near 90 ps there. The widths
and clock-to-Q below come from that final sizing. The figures of the sizing, in this
section and the two above it, come from local runs on 2026-12-20 of the pulse deck and of
a smaller design testbench, on copies of the cells drawn and extracted outside the
repository, and the EN sweep in "Bench" from the same kind of run on the cells as
committed.

Bench
-----

``benches/pulse.sp`` is written by ``python3 -m whips.pulse deck``, and
``python3 -m whips.pulse`` is its post script. One pgen_1 drives four plat_1 P pins and
5 fF, each Q drives 5 fF, and every input is a straight ramp of 50 ps from 20 % to 80 % of
the supply. The deck has three parts.

#. Clock-to-Q: six rising edges 2 ns apart with EN high. Two latches take D and two its
   inverse, and D turns over 1.2 ns after each edge. The first edge only sets the latches.
   The width figure is the narrowest and the widest pulse at the six edges, and
   clock-to-Q is the slowest of the four latches at the other five, rising and falling
   apart, from CLK at pgen_1 to Q, both at 50 %.
#. Enable: twenty-one edges 2 ns apart with EN moving once per cycle at six offsets from
   the rising edge, three in each CLK phase, rising and falling at each, and four cycles in
   which EN pulses inside one phase and returns. EN keeps 500 ps before and 100 ps after
   every rising edge, outside every setup and hold that the Liberty gives at 50 ps ramps
   (see "Liberty" below). A sweep of EN against one edge, with 13 fF on P, found that EN falling needs
   250 to 300 ps of setup at tt_025C_1v80, 350 to 400 ps at ss_100C_1v60 and 150 to 200 ps
   at ff_100C_1v95, and that EN rising less than about 150 ps before the edge stretches
   the pulse by up to 15 %. The hold is negative at every corner. The
   error count is every pulse or runt (P above 10 % of the supply) at an edge where EN
   was low, every edge where EN was high without exactly one pulse inside the width window
   of that corner, and every pulse before the first edge.
#. Least writing width: a lone plat_1 on an ideal P pulse. A 1 ns pulse gives the
   reference delays from P to Q, and a search with a fixed number of trials (a halving
   step from 64 ps, ending on a 1 ps bracket) finds the least pulse after which Q has
   crossed half the supply within 1.1 times the reference delay and ends within 10 % of
   its new rail, for Q rising and falling in one transient. The margin is the narrowest
   pulse of the clock-to-Q part over that width.

A latch that does not take its word, or an edge without a whole pulse, leaves the figures
that depend on it unprinted and names the reason in the post's log, so the rows that need
them fail as not measured. A missing or garbled file fails the whole run.

The unit tests set the bench beside two decks of our own at tt_025C_1v80. ngspice's own
``meas`` on one pgen_1 with four plat_1 gives the same pulse widths within 2 %, and a
sweep of ideal pulses 1 ps apart around the searched width finds the same least writing
width within 1 ps.

Results
-------

The figures come from the pulse bench in the CI run of commit a5cef12 on 2026-12-21, pinned
to two cores, on the netlists that ``signoff extract`` writes with resistance. The cells and
the bench are the ones committed now.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_100C_1v95
     - limits (tt, ss, ff)
   * - pulse width, narrowest and widest (ps)
     - 196.9, 198.4
     - 290.2, 295.4
     - 157.1, 158.5
     - 60 to 220, 100 to 450, 45 to 170
   * - least writing P width of plat_1 (ps)
     - 106
     - 153
     - 90
     -
   * - margin, narrowest pulse over least writing width
     - 1.86
     - 1.90
     - 1.75
     - at least 1.25
   * - clock-to-Q from CLK, Q rising (ps)
     - 311.7
     - 473.0
     - 246.5
     - 330, 590, none
   * - clock-to-Q from CLK, Q falling (ps)
     - 328.9
     - 501.4
     - 253.0
     - 330, 590, none
   * - enable errors
     - 0
     - 0
     - 0
     - 0

The row with the least room is the Q-falling clock-to-Q at tt_025C_1v80, 1.1 ps inside its
bound, and the pulse width at ff_100C_1v95 is 11.5 ps inside its upper bound. Any later
change to the P load, the chain or the latch must be checked at both first.

The deliberate test fault that cuts the width chain to one inverter (the fault entry
``pgen_1_one_stage_chain``) must fail row plat_1_pulse_margin. In the same run the faulted
cell drew at 18.40 um, and its pulses were 97 to 102 ps wide at tt_025C_1v80, 148 to 155 ps
at ss_100C_1v60 and 74 to 78 ps at ff_100C_1v95, for margins of 0.92, 0.97 and 0.83. The
row failed at all three corners.

Liberty
-------

``whips char`` gives both cells their Liberty at tt_025C_1v80 and ss_100C_1v60, on the
netlists that ``signoff extract`` writes. plat_1 is a ``latch`` group with P as the enable,
run by the flop's session with the latch's own sequence and trials. pgen_1 has a session of
its own (``whips/pulsegen.py``).

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - arcs and checks
   * - whips__pgen_1
     - P
     - ``pulse_clock : rise_triggered_high_pulse``; CLK to P rising (``combinational_rise``,
       positive unate) and CLK to P falling (``combinational_fall``, negative unate), both
       from the rising CLK; max_capacitance 24 fF, above the rated four plat_1 P pins of
       4.4 fF and 5 fF of wire (22.7 fF)
   * - whips__pgen_1
     - EN
     - setup and hold against the rising CLK, for EN rising and falling
   * - whips__plat_1
     - Q
     - P to Q (``rising_edge``) and D to Q while P is high (positive unate)
   * - whips__plat_1
     - D
     - setup and hold against the falling P; least P pulse high

OpenSTA reads the pulse clock as intended when the clock is propagated: a latch on P is
held against the pulse's falling edge, which follows the rising CLK by the fall arc, and may
borrow up to the pulse width.

CLK of pgen_1 runs from 20 to 270 ps at both corners, like the flop's, and P is loaded from
2 to 24 fF. The pulse stays whole over that range. At 24 fF it is 189 ps wide at 20 ps of
CLK and 169 ps at 270 ps at tt_025C_1v80, and 286 and 277 ps at ss_100C_1v60. P rises in 78
to 81 ps (20 % to 80 %) at tt_025C_1v80 and 108 to 109 ps at ss_100C_1v60, so the P index
of plat_1 stops at 120 ps and its Liberty max_transition keeps the router from loading P
beyond what pgen_1 gives. OpenSTA on one pgen_1 with four plat_1 and 5 fF on P
(``tests/test_pulse_load.py``) finds 22.7 fF against the 24 fF limit at tt_025C_1v80 and
104 ps of P slew at the latches against their 120 ps at ss_100C_1v60.

Each EN trial first clocks the cell once with the old EN, because a pulse generator that
has just been clocked starts its pulse later than one at rest. From rest the setup for EN
rising came out 186 ps at tt_025C_1v80 (90 ps CLK, 60 ps EN, 18 fF on P), and after one
cycle 228 ps. The trials run at the session's tolerances and steps of up to 200 ps, like the
flop's. Each one reads P at fixed times on its rising edge, but local runs of this tree on
2026-12-21 with steps of at most 20 ps gave every EN entry at both corners within 1 ps of
these, for a fifth more time. The EN figures at the middle point (90 ps CLK, 60 ps EN, 24 fF
on P) are:

.. list-table::
   :header-rows: 1

   * - constraint
     - tt_025C_1v80
     - ss_100C_1v60
   * - setup, EN rising and falling
     - 223 and 284 ps
     - 352 and 397 ps
   * - hold, EN rising and falling
     - -67 and -268 ps
     - -97 and -370 ps

The enable run of the pulse bench keeps EN 500 ps before and 100 ps after each edge, clear
of every setup and hold at 50 ps ramps. At the top CLK ramp of 270 ps the setup for EN
falling at ss_100C_1v60 reaches 543 ps, which a block flow reads from the Liberty.

signoff's arcs check simulates plat_1 again at both corners, and every delay, slew,
constraint, capacitance and energy item passed in a local run on the tree of this change.
It cannot run pgen_1, because it judges P only at the end of each step, where every pulse
has ended, and a ``vectors`` sequence did not change that. ``tests/test_pulse_views.py``
stands in (pending row ``whips:arcs:whips__pgen_1/*/run``). It sets the CLK to P delays at
90 ps and 11 fF beside a second ngspice run within 2 %, and it requires each EN setup and
hold to work 5 % beyond the table and to fail 30 % short of it, as signoff's own rule does
for other cells. The Verilog model of pgen_1 has no specify path yet (pending row
``whips:liberty:whips__pgen_1/specify``), because a path delay on P adds the fall delay to
the model's own pulse.

Area
----

The pulse generator is shared by four latches, so a four-bit register of pgen_1 and four
plat_1 is set beside four of the kit's flops. Areas are the drawn cell outlines.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - kit cell
     - kit area (um2)
   * - whips__pgen_1
     - 19.78 x 2.72
     - 53.80
     - sky130_fd_sc_hd__dlclkp_1
     - 17.52
   * - whips__plat_1
     - 5.98 x 2.72
     - 16.27
     - sky130_fd_sc_hd__dlxtp_1
     - 15.01
   * - per bit, a quarter of pgen_1 and one plat_1
     -
     - 29.72
     - sky130_fd_sc_hd__dfxtp_1
     - 20.02
   * - whips__tspcpf_1, for comparison
     - 18.86 x 2.72
     - 51.30
     - sky130_fd_sc_hd__dfxtp_1
     - 20.02

A bit of the pulsed register takes 1.48 times the area of the kit's flop, against 2.56
times for the TSPC flop. plat_1 drew at 6.90 um until the generator learnt cut gates
("Layout generator", Cut gates); it now puts its clocked keeper on one. Most of pgen_1's width is in its P driver and PB stage (nine
1.95 um nfet fingers in series stacks and 10 um of pfet), which the extracted load of four
latches needs. The stretch rows pgen_1_area_goal and plat_1_area_goal are not met and
stand on the pending list.
