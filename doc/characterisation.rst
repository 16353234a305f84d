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
     - one transient per point of the 5 by 5 grid: 31 events one slot apart at seven full
       points, twelve at the others
     - clock-to-Q and Q slew, clear-to-Q in its side states, the internal energy of every
       event and the charge of every input edge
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
     - SLP rising to Q falling, in the slowest side state of CLK and D (see below)
   * - constraint
     - the least offset at which Q reaches its new value within 10 % of the rails by the end
       of the slot and crosses 50 % no later than 1.1 times the clock-to-Q at that CLK
       transition and the constraint load (5 fF); for removal, Q stays under 10 % of VDD
   * - least pulse width
     - both a rising and a falling Q must pass through a CLK pulse of that width; a pulse is
       never narrower than its own ramp
   * - internal energy
     - supply energy over a one-slot window around the event, less the mean static power at
       the window's ends, less C VDD\ :sup:`2` of the load where Q rises; the clear's is
       that of its slowest side state
   * - pin capacitance
     - charge from the input's source over its edge, divided by VDD, averaged over every
       edge of that pin at the full points
   * - leakage
     - operating point of each state

The clear is measured in all four side states of CLK and D at the seven full points: the
first load at every transition and the last load at the first and last transitions. These
points also run every edge of every input, once with each other input level that matters,
for the input pins' energies and capacitances. Where one side state clears slowest at all
seven (CLK low with D high, for whips__tspcpf_1), the other eighteen points run only the
two clock-to-Q edges and a clear in that state, which halves the loop. Where the full points
disagree, every point runs the full sequence. ``whips char`` stops if a full point's slowest
state is not the one the short points ran.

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
     - 10, 15, 20, 25 and 30 ps
   * - D and SLP transition
     - 10, 30, 60, 120 and 250 ps
   * - load
     - 0.5, 2, 5, 10 and 20 fF
   * - constraint tables
     - the first, middle and last transitions, at 5 fF

CLK of the TSPC flop is pulse-sensitive, so it is never ramped slower than half its least
pulse width at that corner. The command checks this after the pulse search and stops if the
range breaks it. The least CLK pulse is 70 ps high at tt_025C_1v80, so CLK stops at 30 ps.
That is sharp for a clock tree, and the block's clock tree will have to meet it.

Solver settings
---------------

The transients use KLU, Gear integration and steps of at most 200 ps. The delay loop sets
reltol to 3e-4 and trtol to 0.15. At the default reltol of 1e-3 a 31 ps Q slew at
ss_100C_1v60 came out 8 % slow against a run with 2 ps steps, and signoff's arcs check
allows 5 %. At 3e-4 the largest slew error against the 2 ps run was 2.6 %, for about a
tenth more time. The searches keep reltol at 1e-3 and take trtol 1, because a trial only
passes or fails. Against trtol 0.15 that moved no result of the flop's first grid point by
more than 2 ps at tt_025C_1v80 and 3 ps at ss_100C_1v60, and took a fifth less time. The
kit's flop at its datasheet point moved by up to 9 ps at ss_100C_1v60 (setup for D rising,
153 against 144 ps).

Results
-------

The figures below come from the ``make views`` run of commit d8af972 on 2026-12-20, at
the first grid point (10 ps ramps, clock-to-Q at 0.5 fF, constraints at 5 fF). They are of
the flop's third sizing ("Phase-forcing TSPC flop"). The second sizing had a setup of 558 ps for D
falling, a low pulse of 580 ps and a recovery of 649 ps at tt_025C_1v80, because X rose
through three narrow pfet_01v8_hvt in series and lost at the clock edge against its keeper.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - clock-to-Q, Q rising and falling
     - 109 and 137 ps
     - 169 and 209 ps
   * - setup, D rising and falling
     - 26 and 238 ps
     - 50 and 359 ps
   * - hold, D rising and falling
     - 34 and -175 ps
     - 55 and -260 ps
   * - recovery and removal of SLP
     - 223 and -154 ps
     - 330 and -222 ps
   * - least CLK pulse, high and low
     - 70 and 218 ps
     - 109 and 330 ps
   * - CLK capacitance, rising and falling
     - 16.6 and 15.2 fF
     - 16.2 and 14.8 fF

The CLK capacitance is about eight times that of sky130_fd_sc_hd__dfxtp_1, and the D
falling setup is still about twice the kit flop's. The flop's datasheet sets these beside
the kit's flop.

Two leakage states of the flop sit near 1 uW at tt_025C_1v80: CLK, D and Q high awake, and
CLK high asleep. In both an on device ties VSSV, held at 0.05 VDD by the bench, to a node
that another on device holds at VGND. The Liberty keeps these figures, because signoff
simulates the same bias, and its mean leakage is therefore 209 nW. In a block the footer
sets VSSV, which sits at VGND at rest.

Run time
--------

The CI run of commit fbd9891 characterised whips__tspcpf_1 in 88.7 s at tt_025C_1v80 and
86.6 s at ss_100C_1v60, the two corners side by side on two cores ("CI budget"). Before the
short sequence and the looser search tolerance the same flop took 163 s at tt_025C_1v80 in
a local run. The kit's flop at its datasheet point takes 3 to 5 s per corner.

Cross-checks
------------

Signoff's arcs check simulates the delays, slews, constraints, input capacitances, energies
and leakage of the flop again. ``tests/test_char_figures.py`` sets the rest, and one figure
of each other kind, beside a hand calculation or a second run. A local run on the Liberty of
commit 011ad7d gave:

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

The specify values of ``verilog/whips.v`` are compared with the Liberty's middle entries in
the same test file.
