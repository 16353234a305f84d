Characterisation
================

``whips char CELL --corner C`` characterises a cell on the netlist that ``signoff
extract`` writes (``build/extracted/CELL.spice``), with the kit's combined models, the
locked simulator options (gmin and abstol at 1e-15) and one thread. Each cell and corner
gets one ngspice session. A cell with VDDV or VSSV pins is timed with VDDV held at 0.95 VDD
and VSSV at 0.05 VDD, the levels that signoff's ``bias`` key holds when it simulates the
cell again. Its leakage is the one exception: it is taken at rest, with VDDV at VDD and
VSSV at 0 ("Leakage at rest"). The figures go to ``build/char/CORNER/CELL/figures.json``, which ``whips
liberty`` and ``whips verilog`` turn into ``lib/whips__CORNER.lib`` and
``verilog/whips.v``. The switch cells take one operating point and one transient
("Switch cells"). This note describes the flop. The latch plat_1 runs through the same
session with its own sequence and trials, and the pulse generator through one of its own,
both described in "Pulse generator and pulsed latch".

Session
-------

The deck that ngspice reads holds one copy of the flop per leakage state, with the rails at
rest. Its control block solves their operating point, ``source``\ s the same states with the
rails at the droop and solves them again, then ``source``\ s a circuit with a single flop and
runs every transient on it. The two leakage sets are separate circuits because with all 24
copies in one, Newton's method did not converge from the nodesets at tt_025C_1v80, and the
gmin stepping that took over settled several copies in the wrong state. Python writes the control script, and the script loops
over the grid itself and prints one line per result.

.. list-table::
   :header-rows: 1

   * - section
     - runs
     - measures
   * - leakage
     - two operating points, each over one flop per state (twelve for whips__tspcpf_1), at
       rest and at the droop
     - power from every source of each copy, with nodesets on Q and the storage nodes that
       the cell's TOML names; a Q that settles away from its state, or an operating point
       that falls back on gmin or source stepping, stops the run
   * - delay
     - one transient per point of the 5 by 5 grid: 33 events one slot apart at seven full
       points, twelve at the others
     - clock-to-Q and Q slew, clear-to-Q in its side states, the internal energy of every
       event and the charge of every input edge
   * - constraints
     - fixed-step searches after each history of D, at every point of each 3 by 3 table
     - setup and hold for D rising and falling, recovery and removal of SLP, least CLK
       pulse width high and low
   * - rails
     - one transient with the cell asleep
     - charge over swing of VDDV and VSSV

Each result line starts with a tag. A line that does not parse, a measurement that fails or
any ngspice error stops the command and names the arc and grid point of the transient that
printed it. ngspice runs line-buffered with its error stream merged, so an error stays next
to the ``@p`` line before it.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``@p ARC I J``
     - a transient of ARC at grid point (I, J) starts
   * - ``@m NAME I J VALUE``
     - one measurement
   * - ``@t ARC I J X OK``
     - one trial of a search at offset X (ps)
   * - ``@s ARC I J PASS FAIL``
     - the least passing and greatest failing offset of a search
   * - ``@e ARC I J REASON``
     - the script gave up on a point

Definitions
-----------

Inputs are straight ramps, and an index transition is the 20 % to 80 % time, so a full
ramp takes the transition over 0.6. Delays run between 50 % points, and slews between 20 %
and 80 % of VDD, as the kit's Liberty has them.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - clock-to-Q
     - CLK at 50 % to Q at 50 %, Q having been captured one slot before
   * - clear-to-Q
     - SLP rising to Q falling, in the slowest side state of CLK and D (see below)
   * - constraint
     - the least offset at which Q reaches its new value within 10 % of the rails by the end
       of the slot and crosses 50 % no later than 1.1 times the clock-to-Q at that CLK
       transition and the constraint load (5 fF), after either history of D (see
       "Searches"); for removal, Q stays under 10 % of VDD
   * - least pulse width
     - both a rising and a falling Q must pass through a CLK pulse of that width; a pulse is
       never narrower than its own full ramp, so where a pulse one picosecond wider than the
       ramp already works, that width is the table's value and no search runs
   * - internal energy
     - supply energy over a one-slot window around the event, less the leakage at the droop
       of the state before the event over the first half of the window and of the state
       after it over the second half, less C VDD\ :sup:`2` of the load where Q rises
   * - pin capacitance
     - charge from the input's source over its edge, divided by VDD, averaged over every
       edge of that pin at the full points
   * - leakage
     - operating point of each state at rest

The clear is measured in all four side states of CLK and D at the seven full points: the
first load at every transition and the last load at the first and last transitions. These
points also run every edge of every input, once with each other input level that matters,
for the input pins' energies and capacitances. Where one side state clears slowest at all
seven (CLK low with D high, for whips__tspcpf_1), the other eighteen points run only the
two clock-to-Q edges and a clear in that state, which halves the loop. Where the full points
disagree, every point runs the full sequence. ``whips char`` stops if a full point's slowest
state is not the one the short points ran.

Energy is split as the kit's Liberty splits it, so that a power tool that adds the CLK pin's
energy and the Q arc's counts each clock edge once. The CLK pin carries the clock edges that
leave Q unchanged: its rise is the mean of a rising edge with D and Q low and one with D and
Q high, and its fall the mean of every falling edge. The Q arc carries what a rising edge
that moves Q adds to the CLK pin's rise at the same transition. The clear arc from SLP
follows the same rule against a rising SLP with Q already low. In whips__tspcpf_1 a rising
CLK with Q unchanged returns as much charge as it draws (-2.1 fJ at 90 ps, tt_025C_1v80),
because the supply recharges the precharged nodes on the falling edge, so nearly all of the
cycle's clock energy sits on the falling edge.

Leakage at rest
---------------

The leakage groups of a cell with VDDV or VSSV pins are taken at rest, with VDDV at VDD and
VSSV at 0, because in an awake block the switches then carry only leakage and the virtual
rails sit on the real ones. At the droop, VSSV at 0.05 VDD drives current into VGND through
any node that an on nfet ties to both rails. In whips__tspcpf_1 that is X while CLK, D and Q
are high (XN1 to VGND, the keeper XN11 and XN12 to VSSV), and Y in sleep with CLK high (XN6
to VGND, the keeper XN9 and XN10 to VSSV). Those states draw 663 and 924 nW at the droop at
tt_025C_1v80, while at rest no state of the flop leaks more than 19.2 pW. The droop's own operating points are kept only
for the energy windows, so a held droop's current never enters an energy table and never
reaches a leakage group.

A switch cell has no such choice to make. Its on state holds the rail on the real one and
its off state holds the rail at the far rail, where a long sleep leaves it. Nothing flows
through a switch that is on, so its figure is solver noise, and the Liberty carries the
solver's resolution instead (abstol times VDD for each port, 10.8 fW). The redrawn header
breaks that bound: a deck of its own reads 12.75 fW at abstol 1e-15 and at 1e-18 alike,
because its source currents leave a double-precision residue of 7.1 fA across the extracted
netlist's sub-ohm resistors. The test of that state is kept as a listed miss until the
resolution that ``whips char`` assumes covers it.

signoff's arcs check simulates leakage again at the cell's ``bias``, which is the timing
condition, so ``signoff/whips.toml`` declares leakage in ``[models] differs`` and signoff
prints the difference instead of judging it. ``tests/test_flop_views.py`` compares every
leakage state of the flop's and the switches' Liberty with a second ngspice run at rest.

Searches
--------

A constraint is searched with a fixed number of trials. Each trial runs one transient at
offset x, and the offset moves by a step that halves after every trial. A round of n trials
that starts with a step of 2\ :sup:`n-2` ps ends on a 1 ps bracket and reaches
2\ :sup:`n-1` - 1 ps either side of its start. The first D ramp of each CLK point starts
from the cell's TOML, which keeps a guess per corner, arc and CLK point near the last
results, with a round of six trials (31 ps). Every other point starts on the straight line
through its two neighbours before it, with the same round. A round that brackets nothing
hands over to a wide round of eleven trials (1023 ps), which is also where a point with no
guess starts, and a point that the wide round cannot bracket stops the command.
``tests/test_nutmeg.py`` runs the generated search in ngspice against a synthetic pass and
fail boundary.

A table entry holds for every path, so it must hold whatever D did before. When D took its
old level while CLK was high, just after the edge before, whips__tspcpf_1 needs up to 23 ps
more hold for D falling and up to 5 ps more for D rising at the middle D ramp than when D
took it while CLK was low ("Constraint reference"). Each setup, hold, recovery and removal
entry is therefore the worse of two histories:

.. list-table::
   :header-rows: 1

   * - history
     - D takes its starting level
   * - early
     - at the start of the trial, or 1 ns before the edge while CLK is low; where the trial
       starts from a stored 0, the flop comes out of sleep one slot before the edge
   * - late
     - 250 ps after the edge one slot before, which stored the starting value, while CLK is
       still high; for recovery and removal that edge comes before a sleep from slot 1.2

A latch is transparent at the edge before, so in its late history D starts at the other
level and Q follows D when it moves. Where D's starting level is the stored value, a
flop's late history is a plain capture. The history that usually sets the entry (late for
the holds and removal, early for the rest) is searched first. The other is tried once at
that result and searched upwards only where it fails, first with a round of four trials
(7 ps). Every trial also checks that Q holds the stored value from slot 1.6 to slot 1.9,
so a history that went wrong fails the trial instead of passing it. The trials hold CLK
high for 0.75 ns and low for 1.75 ns before the edge.

Index ranges
------------

Each cell's TOML gives its index ranges in ``[char]``. The largest transition of a pin and
the largest load go into the Liberty as ``max_transition`` and ``max_capacitance``, so the
router keeps the block inside what was characterised.

.. list-table::
   :header-rows: 1

   * - index
     - whips__tspcpf_1
   * - CLK transition
     - 20, 50, 90, 150 and 270 ps
   * - D and SLP transition
     - 10, 30, 60, 120 and 250 ps
   * - load
     - 0.5, 2, 5, 10 and 20 fF
   * - constraint tables
     - the first, middle and last transitions, at 5 fF

A clock input is characterised up to at least 150 ps at tt_025C_1v80, the slew that signoff
holds a block's register clock pins to, and the cell must work across the whole range. The
same clock tree is slower at ss_100C_1v60, so the flop's CLK index reaches 270 ps and serves
both corners. Every delay, constraint and pulse width at the top point comes from a flop
that captured, so the range is one where the flop works. The earlier rule tied the CLK ramp
to half the least CLK pulse width and stopped CLK at 30 ps, which no clock tree of a block
could meet.

Solver settings
---------------

The transients use KLU, Gear integration and steps of at most 200 ps, with reltol at 3e-4
and trtol at 0.15 in the delay loop and in every search trial alike. At ngspice's default
reltol of 1e-3 a 31 ps Q slew at ss_100C_1v60 came out 8 % slow against a run with 2 ps
steps, and signoff's arcs check allows 5 %. At 3e-4 the largest slew error against the 2 ps
run was 2.6 %. A search trial needs the same care, because near the boundary of a setup or
a recovery the flop's Q pushes out by two to four picoseconds for every picosecond that D
comes later, so a small error in Q's crossing moves the searched offset a long way.
"Constraint reference" below sets the entries beside a search at 2 ps steps.

Results
-------

The figures below come from a local ``make char`` at both corners on 2026-12-21, pinned to
cores 0 and 1, on the tree of commit 52927c6, which wrote the committed Liberty. The first
columns are the first grid point (20 ps ramps, clock-to-Q at 0.5 fF, constraints at a 60 ps
D or SLP ramp and 5 fF), and the last the top CLK ramp of 270 ps at 5 fF.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 20 ps
     - tt, 270 ps
     - ss, 20 ps
     - ss, 270 ps
   * - clock-to-Q, Q rising and falling
     - 117 and 141 ps
     - 238 and 226 ps
     - 178 and 215 ps
     - 334 and 335 ps
   * - setup, D rising and falling
     - 41 and 262 ps
     - -10 and 368 ps
     - 63 and 382 ps
     - -24 and 478 ps
   * - hold, D rising and falling
     - 25 and -190 ps
     - 104 and -316 ps
     - 47 and -268 ps
     - 152 and -400 ps
   * - recovery and removal of SLP
     - 251 and -176 ps
     - 346 and -301 ps
     - 360 and -240 ps
     - 447 and -367 ps
   * - least CLK pulse, high and low
     - 79 and 219 ps
     - 451 and 451 ps
     - 119 and 328 ps
     - 451 and 529 ps

At 270 ps a full CLK ramp takes 450 ps, and a pulse one picosecond wider already works
except for the low pulse at ss_100C_1v60, so those entries are the ramp and not a searched
boundary. The hold for D rising grows with the CLK ramp. D rising pulls X low through XN1,
which is not clocked, and Y evaluates through XN3 only as fast as the CLK edge turns it on,
so X must stay high for longer on a slow edge. At 150 ps and 5 fF the clock-to-Q is 199
and 198 ps at tt_025C_1v80 and 281 and 292 ps at ss_100C_1v60. The locked clock-to-Q rows
are measured by the flop bench at 50 ps ramps, where they still pass.

The CLK capacitance is 15.4 fF at tt_025C_1v80, about eight times that of
sky130_fd_sc_hd__dfxtp_1, and the D falling setup is still more than twice the kit flop's.
The flop's datasheet sets these beside the kit's flops. The mean leakage at rest is 13.5 pW
at tt_025C_1v80 and 43.6 pW at ss_100C_1v60. Taken at the droop it was 209 nW at
tt_025C_1v80, from the two states described under "Leakage at rest".

The kit's energy split under signoff
------------------------------------

signoff's arcs check passes every energy item of the flop with the split above (the Q arc
gives 41.3 fJ at tt_025C_1v80 for one rising and one falling Q, where ngspice gives
39.2 fJ). We also ran ``signoff run --only arcs`` once on a ``kind = "models"``
configuration of the kit's own sky130_fd_sc_hd__dfxtp_1 with the kit's own Liberty at
tt_025C_1v80 (``parasitics = "c"``, the same gmin and abstol). Its Q energy item passed with
36.8 fJ in the Liberty against 78.3 fJ of whole edges in ngspice, and its CLK item with
40.5 against 43.3 fJ, so signoff accepts the kit's split. Energy is therefore not declared
in ``[models] differs``. That run is not a test and not part of CI. It failed other items
of the kit's own Liberty (three leakage states about twice as high in ngspice, the low CLK
pulse, and a CLK-to-Q fall delay and two rise slews up to 13 % off), which we note and
leave alone.

Run time
--------

In the local ``make char`` above, its two corners side by side on cores 0 and 1, the stage
took 571.6 s. whips__tspcpf_1 took 285 s at tt_025C_1v80 and 272 s at ss_100C_1v60,
whips__pgen_1 227 and 226 s, whips__plat_1 47 and 44 s, and the kit's flop at its datasheet
point 7 and 11 s. About 80 s of the flop's session is the leakage points and the delay loop,
and the rest is its 412 and 421 search trials. "CI budget" gives the times in CI.

Cross-checks
------------

Signoff's arcs check simulates the delays, slews, constraints, input capacitances and
energies of the flop again, and prints its leakage beside ours. ``tests/test_char_figures.py``
and ``tests/test_flop_views.py`` set the rest, and one figure of each other kind, beside a
hand calculation or a second run. Local runs on the Liberty of this change gave:

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - beside it
   * - D capacitance, tt
     - 3.02 fF
     - 3.02 fF from the gate area of XP1 and XN1 and the models' oxide (4.148 nm)
   * - change of the Q rise energy with load, tt
     - -0.22 pJ per pF
     - -0.32 pJ per pF, (0.95\ :sup:`2` - 1) VDD\ :sup:`2`, because Q charges from VDDV and
       the Liberty takes C VDD\ :sup:`2` off
   * - VDDV capacitance asleep, tt
     - 7.86 fF
     - 7.30 fF, small signal at VDD / 2
   * - VSSV capacitance asleep, tt
     - 7.93 fF
     - 7.36 fF, small signal at VDD / 2
   * - every leakage state of the flop and the switches, tt
     - 6.3 to 19.2 pW for the flop
     - the same within 0.1 % from a deck of our own at rest; the same state at the droop
       gives 663 nW for CLK, D and Q high and fails the comparison
   * - CLK rise plus the Q arc at 90 ps and 5 fF, tt
     - 6.03 fJ for Q rising, 31.09 fJ for Q falling
     - 6.05 and 30.51 fJ for the whole edge from a second run, which takes leakage off from the
       supply's own power at the window's ends; a Q arc holding the whole edge beside the
       CLK rise of -2.10 fJ would give 3.95 fJ and fails
   * - the kit flop's split at 90 ps and 5 fF, tt
     - 46.2 fJ per CLK cycle and 41.9 fJ for Q from ``whips char --kit``
     - 39.8 and 38.6 fJ in the kit's own Liberty, within the test's 25 %
   * - clock-to-Q at the top CLK ramp of 270 ps and 5 fF, tt
     - 238.3 and 225.6 ps
     - 238.4 and 225.6 ps from a second run
   * - setup and hold at the top CLK ramp, tt
     - the setup at a 60 ps D ramp and the hold at 250 ps
     - a capture at 2 ps steps with D moving at the table's setup or hold must take the right
       value within 1.1 times the clock-to-Q; three of the four are listed misses (see
       "Constraint reference")

The specify values of ``verilog/whips.v`` are compared with the Liberty's middle entries in
``tests/test_char_figures.py``.

Constraint reference
--------------------

``whips reference`` searches every constraint entry of a flop or a latch again, from the
value of the last ``whips char`` run, with the same trials and search but at reltol 1e-4
and steps of at most 2 ps. Each history of D gets a run of its own, in a folder of its own,
and the reference is the worse of them. The trials read the clock-to-Q (and, for the latch,
the D-to-Q delay) at the constraint load from the same run's delay tables. An entry agrees
when it lies within 5 % or 2 ps of its reference, whichever is wider, and the command fails
on any entry that does not. ``make reference`` runs it on whips__tspcpf_1 and whips__plat_1
at every point of both Liberty corners.

``whips reference`` at the middle D ramp (``--input-point 1``, six runs side by side), run
locally on 2026-12-21 on the characterisation of commit 52927c6 that wrote the committed
Liberty, found all 78 entries of both cells at both corners within their bound, 38 of them
on the reference. The largest difference was 4 ps, the least low CLK pulse at 270 ps at
ss_100C_1v60 (529 against 533 ps). The run took 706 s. The tables give every entry at the
middle D ramp (60 ps) with the result after each history, and the least pulses, which have
no D ramp and no history. A dash marks a history that gives the same stimulus as the
other.

.. list-table::
   :header-rows: 1

   * - whips__tspcpf_1, CLK ramp
     - tt_025C_1v80, table / early / late (ps)
     - ss_100C_1v60, table / early / late (ps)
   * - setup, D rising, 20 ps
     - 41 / 41 / 41
     - 63 / 63 / 63
   * - setup, D rising, 90 ps
     - 17 / 16 / 16
     - 23 / 23 / 24
   * - setup, D rising, 270 ps
     - -10 / -10 / -10
     - -24 / -26 / -24
   * - setup, D falling, 20 ps
     - 262 / 262 / -
     - 382 / 382 / -
   * - setup, D falling, 90 ps
     - 288 / 289 / -
     - 405 / 407 / -
   * - setup, D falling, 270 ps
     - 368 / 371 / -
     - 478 / 482 / -
   * - hold, D rising, 20 ps
     - 25 / 24 / 25
     - 47 / 43 / 46
   * - hold, D rising, 90 ps
     - 56 / 54 / 56
     - 81 / 78 / 82
   * - hold, D rising, 270 ps
     - 104 / 102 / 104
     - 152 / 147 / 152
   * - hold, D falling, 20 ps
     - -190 / -204 / -190
     - -268 / -292 / -269
   * - hold, D falling, 90 ps
     - -228 / -241 / -229
     - -311 / -331 / -312
   * - hold, D falling, 270 ps
     - -316 / -328 / -317
     - -400 / -420 / -402
   * - recovery of SLP, 20 ps
     - 251 / 251 / 233
     - 360 / 360 / 331
   * - recovery of SLP, 90 ps
     - 273 / 275 / 258
     - 382 / 384 / 357
   * - recovery of SLP, 270 ps
     - 346 / 348 / 334
     - 447 / 450 / 427
   * - removal of SLP, 20 ps
     - -176 / -186 / -176
     - -240 / -255 / -240
   * - removal of SLP, 90 ps
     - -211 / -223 / -212
     - -275 / -291 / -276
   * - removal of SLP, 270 ps
     - -301 / -314 / -302
     - -367 / -385 / -369
   * - least pulse, high, 20 ps
     - 79 / 79 / -
     - 119 / 119 / -
   * - least pulse, high, 90 ps
     - 151 / 151 / -
     - 183 / 184 / -
   * - least pulse, high, 270 ps
     - 451 / 451 / -
     - 451 / 451 / -
   * - least pulse, low, 20 ps
     - 219 / 219 / -
     - 328 / 328 / -
   * - least pulse, low, 90 ps
     - 270 / 272 / -
     - 376 / 378 / -
   * - least pulse, low, 270 ps
     - 451 / 451 / -
     - 529 / 533 / -

.. list-table::
   :header-rows: 1

   * - whips__plat_1, P ramp
     - tt_025C_1v80, table / early / late (ps)
     - ss_100C_1v60, table / early / late (ps)
   * - setup, D rising, 20 ps
     - 124 / 124 / 124
     - 187 / 188 / 188
   * - setup, D rising, 70 ps
     - 144 / 144 / 144
     - 206 / 206 / 206
   * - setup, D rising, 120 ps
     - 168 / 168 / 168
     - 230 / 230 / 230
   * - setup, D falling, 20 ps
     - 104 / 104 / 104
     - 132 / 133 / 133
   * - setup, D falling, 70 ps
     - 122 / 124 / 124
     - 141 / 142 / 142
   * - setup, D falling, 120 ps
     - 148 / 150 / 150
     - 161 / 164 / 164
   * - hold, D rising, 20 ps
     - -101 / -102 / -102
     - -150 / -151 / -151
   * - hold, D rising, 70 ps
     - -118 / -119 / -119
     - -169 / -169 / -169
   * - hold, D rising, 120 ps
     - -134 / -134 / -134
     - -187 / -188 / -188
   * - hold, D falling, 20 ps
     - -74 / -75 / -75
     - -95 / -95 / -95
   * - hold, D falling, 70 ps
     - -73 / -72 / -72
     - -97 / -97 / -97
   * - hold, D falling, 120 ps
     - -64 / -63 / -64
     - -92 / -92 / -92
   * - least P pulse, high, 20 ps
     - 85 / 85 / -
     - 132 / 132 / -
   * - least P pulse, high, 70 ps
     - 122 / 122 / -
     - 170 / 171 / -
   * - least P pulse, high, 120 ps
     - 201 / 201 / -
     - 213 / 214 / -

For whips__tspcpf_1 the late history sets both holds and removal at every point, by 10 to
23 ps for the hold for D falling and removal, and the early one sets recovery. The latch's
histories lie within a picosecond of each other.

The capture tests of ``tests/test_flop_views.py`` set the same definition beside the
Liberty in decks of their own at 2 ps steps. Three of them are listed misses. The setup for
D falling at the top CLK ramp and a 60 ps D ramp is 368 ps, 3 ps under its reference, and D
falling 368 ps before CLK leaves Q falling 253 ps after CLK, against 1.1 times 225.6 ps. The
searches would need steps of 2 ps throughout to land on that boundary. The other two show
that the hold for D rising grows with the time CLK was low before the edge, which every
trial holds at 1.75 ns. At the top CLK ramp and a 250 ps D ramp, with CLK low for 2.5 ns,
the table's 87 ps leaves Q falling 249.8 ps after CLK, against 1.1 times 225.6 ps. At
ss_100C_1v60 with 20 ps CLK and 60 ps D ramps, decks like the tests' at 2 ps steps (local
runs on 2026-12-21) needed 46 ps with CLK low for 1.75 ns, and 48.4, 50.4, 51.8, 53.9 and
56.0 ps after 3.75, 8.75, 18.75, 48.75 and 98.75 ns, against 47 ps in the table. A flop
behind a clock gate that stops CLK low therefore needs more hold for D rising than its
Liberty gives. The header's on-state leakage is the other listed miss of that file.
