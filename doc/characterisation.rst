Characterisation
================

``whips char CELL --corner C`` characterises a cell on the netlist that ``signoff
extract`` writes (``build/extracted/CELL.spice``), with the kit's combined models, the
locked simulator options (gmin and abstol at 1e-15) and one thread. Each cell and corner
gets one ngspice session. A cell with VDDV or VSSV pins is run with VDDV held at 0.95 VDD
and VSSV at 0.05 VDD, the levels that signoff's ``bias`` key holds when it simulates the
cell again. The figures go to ``build/char/CORNER/CELL/figures.json``, which ``whips
liberty`` and ``whips verilog`` turn into ``lib/whips__CORNER.lib`` and
``verilog/whips.v``. The switch cells take one operating point and one transient
("Switch cells"). This note describes the flop.

Session
-------

The deck that ngspice reads holds one copy of the flop per leakage state. Its control
block solves their operating point, then ``source``\ s a second circuit with a single flop
and runs every transient on it. Python writes the control script, and the script loops
over the grid itself and prints one line per result.

.. list-table::
   :header-rows: 1

   * - section
     - runs
     - measures
   * - leakage
     - one operating point over one flop per state (twelve for whips__tspcpf_1)
     - power from every source of each copy, with nodesets on Q and the storage nodes that
       the cell's TOML names; a Q that settles away from its state stops the run
   * - delay
     - one transient per point of the 5 by 5 grid, 31 events two slots apart
     - clock-to-Q and Q slew, clear-to-Q in its four side states, the internal energy of
       every event and the charge of every input edge
   * - constraints
     - fixed-step searches, one per point of each 3 by 3 table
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
     - SLP rising to Q falling, the slowest of the four side states of CLK and D at each
       point (the slew is the slowest of the four on its own)
   * - constraint
     - the least offset at which Q reaches its new value within 10 % of the rails by the end
       of the slot and crosses 50 % no later than 1.1 times the clock-to-Q at that CLK
       transition and the constraint load (5 fF); for removal, Q stays under 10 % of VDD
   * - least pulse width
     - both a rising and a falling Q must pass through a CLK pulse of that width; a pulse is
       never narrower than its own ramp
   * - internal energy
     - supply energy over a two-slot window around the event, less the mean static power at
       the window's ends, less C VDD\ :sup:`2` of the load where Q rises
   * - pin capacitance
     - charge from the input's source over its edge, divided by VDD, averaged over every
       edge of that pin on the grid
   * - leakage
     - operating point of each state

The Q energy of the CLK arc is the whole energy of the edge that moves Q, because that is
what signoff's arcs check simulates. The kit's Liberty keeps only the part beyond the CLK
pin's own energy, so a power tool that adds both counts our clock edge twice on the edges
that move Q.

Searches
--------

A constraint is searched with a fixed number of trials. Each trial runs one transient at
offset x, and the offset moves by a step that halves after every trial. A round of n trials
that starts with a step of 2\ :sup:`n-2` ps ends on a 1 ps bracket and reaches
2\ :sup:`n-1` - 1 ps either side of its start. The first point of a table starts from the
guess in the cell's TOML with a round of eleven trials (1023 ps either side). Every other
point starts on the straight line through its two neighbours before it, with a round of six
trials (31 ps). A round that brackets nothing hands over to the wide one, and a point that
the wide round cannot bracket stops the command. ``tests/test_nutmeg.py`` runs the
generated search in ngspice against a synthetic pass and fail boundary.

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
     - 10, 15, 20, 30 and 35 ps
   * - D and SLP transition
     - 10, 30, 60, 120 and 250 ps
   * - load
     - 0.5, 2, 5, 10 and 20 fF
   * - constraint tables
     - the first, middle and last transitions, at 5 fF

CLK of the TSPC flop is pulse-sensitive, so it is never ramped slower than half its least
pulse width at that corner. The command checks this after the pulse search and stops if the
range breaks it. The least CLK pulse is 75 ps high at tt_025C_1v80, so CLK stops at 35 ps.
That is sharp for a clock tree, and the block's clock tree will have to meet it.

Solver settings
---------------

The transients use KLU, Gear integration, trtol 0.15 and steps of at most 200 ps. The delay
loop tightens reltol to 3e-4. At the default 1e-3 a 31 ps Q slew at ss_100C_1v60 came out
8 % slow against a run with 2 ps steps, and signoff's arcs check allows 5 %. At 3e-4 the
largest slew error against the 2 ps run was 2.6 %, for about a tenth more time. The
searches keep 1e-3, because a trial only passes or fails.

Results
-------

The figures below come from the ``make char`` run of commit 8b2943f on 2026-12-20, at the
first grid point (10 ps ramps, clock-to-Q at 0.5 fF, constraints at 5 fF). Signoff's run
of the same commit (``--only logic,liberty,arcs,rebuilt``) passed all 50 arcs items of both
corners. Its clock-to-Q and slews were within 0.5 % of the tables, and its Q energy was
52.2 fJ against our 51.4 fJ.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - clock-to-Q, Q rising and falling
     - 118 and 148 ps
     - 187 and 230 ps
   * - setup, D rising and falling
     - 208 and 558 ps
     - 358 and 865 ps
   * - hold, D rising and falling
     - 49 and -369 ps
     - 95 and -558 ps
   * - recovery and removal of SLP
     - 649 and -453 ps
     - 982 and -652 ps
   * - least CLK pulse, high and low
     - 75 and 580 ps
     - 120 and 867 ps
   * - CLK capacitance
     - 11.2 fF
     - 10.9 fF

The setup for D falling, the low CLK pulse and the recovery are long. X rises through three
pfet_01v8_hvt in series (XP0, XP1 and XP2), and at the rising CLK edge a half-risen X loses
against its keeper XN11, so the flop keeps the old value. Y precharges after a clear through
XP0 and XP3, which sets the recovery. The CLK capacitance is about five times that of
sky130_fd_sc_hd__dfxtp_1. The datasheet (``doc/datasheets/whips__tspcpf_1.md``) sets these
beside the kit's flop.

Two leakage states of the flop sit near 1 uW at tt_025C_1v80: CLK, D and Q high awake, and
CLK high asleep. In both an on device ties VSSV, held at 0.05 VDD by the bench, to a node
that another on device holds at VGND. The Liberty keeps these figures, because signoff
simulates the same bias, and its mean leakage is therefore 237 nW. In a block the footer
sets VSSV, which sits at VGND at rest.

Run time
--------

A local ``make char`` of commit 8b2943f took 97.8 s of wall time and 189 s of core time
for both corners side by side, each session about 95 s, of which the delay loop takes about
40 s and 411 search trials the rest. The kit's flop at the datasheet point takes about 9 s
per corner. ``doc/ci_budget.rst`` has the figures of the CI run.

Cross-checks
------------

Signoff's arcs check simulates the delays, slews, constraints, input capacitances, energies
and leakage of the flop again. ``tests/test_char_figures.py`` sets the rest, and one figure
of each other kind, beside a hand calculation or a second run. A local run on the Liberty of
commit 8b2943f gave:

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - beside it
   * - D capacitance, tt
     - 1.95 fF
     - 1.77 fF from the gate area of XP1 and XN1 and the models' oxide (4.148 nm)
   * - change of the Q rise energy with load, tt
     - -0.22 pJ per pF
     - -0.32 pJ per pF, (0.95\ :sup:`2` - 1) VDD\ :sup:`2`, because Q charges from VDDV and
       the Liberty takes C VDD\ :sup:`2` off
   * - VDDV capacitance asleep, tt
     - 5.11 fF
     - 4.64 fF, small signal at VDD / 2
   * - VSSV capacitance asleep, tt
     - 6.77 fF
     - 6.29 fF, small signal at VDD / 2

The specify values of ``verilog/whips.v`` are compared with the Liberty's middle entries in
the same test file.
