Layout generator
================

``whips synth CELL`` draws a cell from its CDL in three steps. It folds and places the
transistors in columns, draws the diffusion, gates and contacts on the template's
0.23 um column grid, and routes every net on li1 and met1 over the kit's track rows.
Magic then writes the .mag, GDS and LEF. Every solve uses seed 1, one worker and a
work limit by count, so a given source gives the same layout on every machine.

Why nothing larger than an inverter routed
------------------------------------------

Up to commit d094809 every cell of more than one gate column stopped with
``route: solver status INFEASIBLE``. We read the infeasible model of the inverter chain
(``tests/cases/cells/chain``) by making each terminal's flow demand optional and
maximising the number of terminals reached. The solve reached every terminal but one:
net Y could not reach the gate it drives. Dropping the exclusion between poly contact
pads of different nets made the model feasible at once.

The cause was geometric. All poly contacts sat on one height (y = 1.165 um), the only
one the full-height diffusion rows leave between licon.14 and licon.9. A poly pad is
0.27 um wide (licon plus 0.05 um of poly on each side), and gates that share a diffusion
contact are 0.46 um apart, so the pads of two neighbouring gates were 0.19 um apart
against 0.21 um of poly spacing. Any two adjacent gates of different nets blocked each
other, which is every logic cell. The pad height itself was also 5 nm too close to the
kit's psdm band (0.105 um against licon.9's 0.11 um), which no deck here checks.

The old router had a second problem behind the first. It was one CP-SAT model with a
flow per net and pairwise exclusions between every pair of nearby grid nodes. With the
pad exclusion removed by hand, the 12-device latch ran 5 min 51 s and stopped at its
work limit with a feasible but unproven routing, so it could not have served the flop.

Poly contact heights
--------------------

A gate now takes its contact at one of three heights. The middle one keeps licon.14
from full-height rows and licon.9 from the psdm band. The low and high ones are far
enough apart that two pads 0.46 um apart keep poly spacing when one is low and the
other high. A gate over standard-vt pfets, which sit lower than the kit's ("Implants at
the rails"), takes a fourth height under them.

.. list-table::
   :header-rows: 1

   * - height
     - y (um)
     - legal where
   * - low
     - 1.00
     - every nfet within reach is at most 0.49 um wide (licon.14), and the li1 pad keeps
       0.17 um from an nfet contact strip on the next column
   * - middle
     - 1.16
     - always, but over standard-vt pfets
   * - high
     - 1.42
     - every pfet within reach is at most 0.745 um wide (licon.14 plus psdm.5a), and psdm
       is raised to 1.615 um over it (licon.9)
   * - under
     - 0.805
     - only over standard-vt pfets, whose diffusion starts at 1.16 um. The pad keeps
       licon.14 from that diffusion, licon.9 from its psdm (down to 1.035 um) and 0.17 um
       of li1 from the lowest diffusion contact's li1

Devices of the usual flop and latch sizes (nfets of 0.42 um, pfets of 0.42 to 0.64 um)
take low and high contacts in turn, so their gates stay 0.46 um apart. Where two gates
of different nets cannot be staggered (a full-height inverter, say), their gap grows by
one column to 0.69 um, which keeps the pads 0.42 um apart at any height. Neighbouring
gates of one net form a group that is contacted once and joined by a poly strap. psdm
is raised over narrow pfets and kept on the kit's band over wide ones, with every piece
at least 0.38 um wide.

Cut gates
---------

The nfet and pfet of a transmission gate or of a clocked inverter have gates of a net and
its inverse (a clock and the clock inverted) and share one diffusion net. Hand layouts
stack them on one column and cut the poly between the rows. ``whips synth`` finds such
pairs: an nfet gated by A and a pfet gated by B share a column where an inverter drives B
from A or A from B (an nfet to VGND or VSSV and a pfet to VPWR or VDDV, both gated by the
one net, on the same output), the two fingers have a diffusion net other than a rail in
common, and both fit the two contact heights of a cut gate. The nfet piece takes the low
or middle height. The pfet piece takes a top height of 1.71 um, the highest at which its
li1 pad keeps 0.17 um from the li1 over the lowest contact of the top track row
(y = 2.21 um). That limits the pfet to 0.455 um (licon.14 from the top contact, and psdm
enclosure above the licon.9 spacing from it) and the nfet to 0.49 um, the low contact's
limit. Over each top contact psdm is cut back to 1.905 um across 0.39 um (licon.9 each
side). Cuts closer than 0.38 um join, a cut within 0.38 um of a cell side runs to it, and
a pfet that a cut would leave without its psdm enclosure stops the command.

A cut gate's pieces hold the low and top heights, and a gate two steps away can stagger
with neither, so a cut gate sits a step from each neighbour. The generator places every
cell twice, with gates paired by net and with cut gates, draws both before routing and
routes the narrower first; the other pairing's drawings stay among those tried when the
first does not route.

Contacts beside a side or a break
---------------------------------

A gate may also take its contact a column to its left or right, over the diffusion contact
column between the rows, on a short poly jog at the contact's height. The pad and the jog
must keep poly spacing from every other gate's poly, which a gate two steps away never
allows, so only a gate beside a cell side or a diffusion break can move its contact out.
This is how the kit's nand2_1 contacts its two gates. The power switches, whose packed and
dog-bone contacts leave no room between the rows, keep every contact on its gate's column.
The router sees each such height as one more poly node (``middle+1`` and the like) and the
jog as its shape.

After a cell is drawn, each step that the placement put into a gap of shared or open rows
is taken out again, left to right, wherever the cell is still clean without it (no
diffusion, poly contact or uneven-row rule broken). The placement model counts a step for
two gates of different nets that cannot stagger on their own columns, and a moved contact
makes some of those steps needless. The router tries this tightened cell first only where
it is at least a site narrower; at the same width it routes the cell as placed, which
keeps more room.

Placement
---------

Each device is folded into fingers no taller than its row, and an nfet and a pfet finger
on the same gate net share a column. CP-SAT orders the columns and flips each finger,
with every flip of a column as a node of one circuit. Between two columns each row is
shared (the ends carry one net), broken (they carry two, 0.69 um more) or open (only
one column has a finger there, and the next diffusion keeps its spacing). A shared row
of two finger widths takes one step more, because the taller diffusion must stay 0.075 um
from the other gate (poly.4) and still extend 0.25 um past its own.

The objective is, in strict order: the least width, the fewest signal nets crossing any
gap between columns (the horizontal tracks the router needs), the shortest nets, and
the fewest signal nets on the ends of diffusion runs. The last term keeps VGND and VPWR
on the outer diffusion, which in the switch cells keeps the virtual rail on the smaller,
shared regions. The solve must prove its optimum.

Routing
-------

The grid has li1 and met1 nodes on every column and track row, a poly node for each gate
group at each height it may take, and edges for wires, mcon, polycont and via1. Every
node and edge draws known shapes. Two resources of different nets conflict where their
shapes break li1, met1 or poly spacing, and two cuts conflict within one net too. Fixed
shapes (contact strips, rails, gate lines, the met2 stripes) bar the resources of other
nets near them.

Negotiated routing grows one tree per net (a shortest path from the tree to the nearest
terminal, repeated), rips every net up each round, and raises the cost of resources in
conflict, both for the round (by the number of other nets near them) and for good (a
history cost). Every tree it makes is kept. Every fifth round, and whenever a round is
clean, CP-SAT picks one tree per net from that pool, no two in conflict, at the least
total cost, and must prove the choice optimal. The pool often holds a clean combination
before any single round is clean.

The chosen trees are then drawn, and each net's own slots and notches narrower than the
layer's spacing are filled by closing its metal (grow by half the spacing, shrink back).
Poly is closed the same way, because two contact pads of one gate group beside their
strap leave notches of 0.19 um, and a poly fill that would reach diffusion fails the
command. An li1 island under the least area (a pin reached only through its mcon) grows
along one side, up, down, right or left, wherever it keeps li1 spacing from other nets.
Before anything is written, the cell is held to the rules the grid was built for: li1,
met1 and poly spacing between and within nets, width, li1 and met1 island area, cut
spacing, and every net in one piece through its cuts. A pin is an li1 node on a kit
track point, and the block's router must be able to reach it ("Pin access").

A cell is paired two ways where it has cut gates ("Cut gates"), and each pairing is
placed. When the narrower placement does not route (tightened, then as placed), the
generator makes, for each pairing, the other placements it may try: where the cell's TOML
gives no stages, a placement in signal order (below), and up to two placements with fewer
nets across the busiest gap, each sparser than the last. It draws every placement, and
each again with one site more and with two, and routes these drawings narrowest first,
drawings of equal width in the order just given (the narrower pairing's first). A new
site goes into the gap that the most signal nets cross (the leftmost of equal ones),
not at the cell's end, because the router runs short of tracks in the middle of a cell.
The second site goes into the next busiest gap. Each of these steps is decided by a proven
solve and a fixed count, so every machine takes the same steps. The command fails,
writing nothing, once they are used up.

The placement in signal order takes its stages from the netlist. Devices joined through
source or drain by any net but a rail form a channel-connected group (an inverter, or a
transmission gate with the inverter that drives it and the keeper on its output). A group
that one of the cell's input pins gates comes first; a group comes one place after the
first group that drives one of its gate nets; equal groups keep the schematic's order,
and groups that no input reaches come last. A netlist in which no input pin gates any
device fails the command. The placement model then keeps the stages in that order, as it
does for a TOML's stages.

Pin access
----------

The block's detailed router (OpenROAD, in OpenROAD-flow-scripts) reaches an li1 pin
through an mcon. It takes a spot on the pin only where the via and a short met1 stub
leaving it keep spacing from the cell's other shapes, and it stops with DRT-0073 when a
pin has no such spot. We hold every cell to the same test:

- the mcon lies on the pin's li1, at a point on an li1 track and a track row;
- its met1 pad is the kit's (0.29 um along the row, 0.23 um across);
- a met1 stub of the least width (0.14 um) runs from the via's centre to the east,
  west, north or south for three widths (0.42 um) plus half a width of end extension,
  which is how far the router tries it;
- pad and stub lie inside the cell and keep the met1 spacing (0.14 um) from the met1 of
  every other net, rails included.

A pin with no such access point fails ``whips synth``, which writes nothing. The test
ignores the two other ways that OpenROAD can also reach a pin, through the pin's own met1
with a via up to met2, and with a stub that leaves the cell, so it is the stricter of
the two.

The first routed block stopped at DRT-0073 on the SLP pin of every whips__tspcpf_1.
SLP is the li1 at x = 4.83 um from y = 0.835 to 1.275 um, and the router had kept only
its via pad free, as the generator then promised. The pad fitted at y = 1.19 um, 0.155 um
from CLK's met1 below it (y = 0.78 to 0.92 um) and from another net's met1 above it
(y = 1.46 um), which the stubs to the south and north crossed. A stub to the east ran
into CLK's jog at x = 5.22 um, and one to the west came within 0.055 um of another net's
pad at x = 3.995 to 4.285 um, so the via could land but never be left. Removing either
shape from a copy of the LEF gave access points and a clean route. Our test found the
same on the old tspc routing case, whose CLK li1 was boxed in, though OpenROAD still
found access points on that pin in one of the ways the test ignores.

The router now gives each pin node four access resources, the pad with the stub toward
each side (a stub that would leave the cell is not offered), priced like an li1 node. A
routing runs first as before, with only the pad kept free. If the chosen trees box in
some pin, so that no access on its net's tree is clear of the fixed shapes and of the
other nets' trees, every pin reserves a whole access and the negotiation starts again
from scratch, with the usual round limit. Cells whose pins were never boxed in therefore
draw exactly as before. We tried these rules in local runs on 2026-12-20 of the working
tree after commit 22ad906, each cell pinned to one core:

.. list-table::
   :header-rows: 1

   * - rule
     - whips__tspcpf_1 (um)
     - whips__pgen_1 (um)
     - tspc case (um)
   * - every pin reserves a whole access from the start, access priced at nothing
     - 19.32
     - 20.24
     - 11.50
   * - the same, access priced like an li1 node
     - 18.86
     - 20.24
     - 11.04
   * - pad first, then only the boxed pin reserves its access
     - no routing up to 19.78
     - 19.78
     - 11.04
   * - pad first, then every pin reserves its access (drawn)
     - 18.86
     - 19.78
     - 11.04

Moving a reserved access to the cheapest track point anywhere on its net's tree did not
help (whips__tspcpf_1 at 19.32 um, though whips__plat_1 came out a site narrower at
6.44 um), and offering the selection each tree with every other access direction changed
nothing. Apart from these, no cell or case changed width. Reserving only the boxed pin
did not route the flop at any width the generator tries.

With the drawn rule only whips__tspcpf_1 and the tspc case take the second pass. Both
keep their width and columns. whips__tspcpf_1 routes in 51 and 30 rounds (81 in all)
and draws in 41.5 s, and tspc in 42 rounds and 27.9 s, in a local ``make synth cases``
on 2026-12-20 of the same tree (six jobs on cores 2 to 7). The other cells' GDS and LEF,
and the other cases' GDS, are byte for byte what they were.

We checked the LEF with OpenROAD's ``pin_access`` on a design of one instance for each
cell, with the sky130hd platform's tech LEF and tracks, in each of the orientations R0,
MX, MY and R180 (all four gave the same counts). The counts below are OpenROAD's access
points with a via up, over the pins it counts (the signal pins, stripes included).
The run before is of the committed LEF of commit 22ad906, the run after of the redrawn
cells, both local runs on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - cell
     - pins
     - before
     - after
   * - whips__tspcpf_1
     - 6
     - DRT-0073, no access point for SLP
     - 44, every pin reached
   * - whips__pgen_1
     - 3
     - 24, every pin reached
     - unchanged
   * - whips__plat_1
     - 3
     - 9, every pin reached
     - unchanged
   * - whips__zswn_4
     - 2
     - 11, every pin reached
     - unchanged
   * - whips__zswp_4
     - 2
     - 10, every pin reached
     - unchanged

The routing cases chain, nand2, latch, tspc and tspcnf gave 5, 14, 16, 28 and 20 access
points after the change, with every pin reached, and the old tspc gave 24. The block
flow (``make block``) then routed with no violation left. The redrawn flop's netlist
stops its characterisation at tt_025C_1v80, for a reason of the simulator rather than
the layout ("Phase-forcing TSPC flop", Layout).

Placement stages
----------------

One placement model of the flop (16 columns of 52 flips at first, 21 columns in the cell
as first drawn) did not prove its optimum within the work limit. The least width alone proved in about
3 s, width and nets across a gap in 16 s, and the whole objective only after about 100
units of deterministic time (114 s) against a limit of 20. Rather than raise the limit, a cell's TOML may list its
devices in stages under ``[layout] stages``. Each column takes the earliest stage of its
fingers, and every column of a stage is placed left of every column of a later stage.
The model keeps its objective, and the order constraints cut its search enough to prove
the first flop's placement in about 2.5 s. The first flop placement lost 0.46 um of width to
the stages against the unconstrained optimum. A device missing from the stages, or named
twice, fails the command.

Implants at the rails
---------------------

The kit's cells carry hvtp across their full width from y = 1.25 um to the VPWR edge,
and the row that shares VPWR carries its mirror, so along every shared VPWR edge hvtp is
one band. A cell that leaves a gap in the band at its VPWR edge cannot be placed freely.
A copy of it in the next row, shifted by a whole number of sites, brings one end of its
gap within 0.23 um of an end of the first gap. There the pieces of hvtp on either side
meet corner to corner or leave a sliver or a space under 0.38 um. The lvtn of a cell
that reaches its VGND edge has the same problem with a mirrored copy in the row below.
Each rule below keeps a cell's implants clean against any neighbour at any offset.

- Every cell draws hvtp across its full width up to its VPWR edge. A cell without lvt or
  standard-vt devices takes the kit's band from 1.25 um.
- A cell with standard-vt pfet gates draws only a strip one hvtp width (0.38 um) tall
  along the VPWR edge. Its fingers keep the kit's pfet row height (1 um) but end
  0.18 um under the strip (hvtp.4), so they run from 1.16 um to 2.16 um. The nwell is
  grown down under them to 0.98 um, 0.18 um below the diffusion, and psdm down to
  1.035 um. The grown nwell keeps half the nwell spacing (0.635 um) from the cell sides
  and 0.34 um from any nfet, so the first such finger starts at least 0.815 um in from
  the side. The gates take their contacts under the diffusion ("Poly contact heights").
  They also keep the 0.18 um from the cell sides, where a neighbour's hvtp starts.
- A cell with lvt gates keeps its lvtn half the lvtn spacing (0.19 um) from the VGND
  edge and from its sides, so that it meets any other lvtn at no less than 0.38 um. The
  lvt row therefore runs from 0.37 um to 0.82 um, the lvtn that Magic grows round it
  from 0.19 um to 1.0 um, and the cell's hvtp starts 0.38 um above that, at 1.38 um
  (lvtn.9). The lvtn must also keep 0.38 um from the kit's hvtp beside the cell, which
  takes 0.29 um from the sides at the lvtn's top.

The template holds these rows and heights (``svt_*`` and ``lvt*`` keys), derived by
``whips template`` from the kit's rows and hvtp band and the rules. ``whips synth`` fails,
writing nothing, where a gate or lvtn would break one of them. ``tests/test_synth.py``
draws the two switch cells and lays each against itself and the other in the next row,
across either rail, both ways round and at every site offset, with kit hvtp round them,
and checks hvtp and lvtn width and spacing and lvtn.9. The cells drawn before these rules
fail that test, as a header beside a header and a footer beside a footer.

Earlier attempts at the header are kept here because they show why the header grew. It
first kept hvtp on both cell ends beside its gates, and a copy in the next row met those
pieces in a 0.08 um sliver (hvtp.1), or corner to corner with the pieces snapped to site
edges. It then drew no hvtp at all. In signoff's abutment array two rows of
whips__zswp_4 and sky130_fd_sc_hd__tapvpwrvgnd_1 that share VPWR met with the hvtp of
two taps touching at one corner (hvtp.1 and hvtp.2 in the signoff run of commit
ad4c8a7). At commit 9ecc56f ``--seed 7`` found the same corner where a header, a footer
and a dfxtp_1 met. Gates that run along the cell (the 1 um channel width horizontal)
would leave room for the strip, but each finger then has a VDDV region of its own. With
the drain areas and perimeters of that layout written into the extracted netlist of
commit ad4c8a7, ngspice on the header bench deck gave 9.41 pA at ss_100C_1v60 against
the row's 5.9 pA. Six fingers of 0.665 um in the kit's pfet row would fit under the
strip too, but pfet_01v8 leaks twenty times more per micron at that width than at 1 um
("Switch cells"). The header therefore keeps its 1 um fingers and moves them down into
grown nwell, which costs three sites.

Contacts of the power switches
------------------------------

A cell's TOML may ask for ``contacts = "dense"`` under ``[layout]``. Its diffusion
contacts are then packed as tightly as licon spacing allows instead of sitting on the
track rows, and an end contact beside the other rail takes its li1 enclosure on the
sides (li.5 allows either pair of sides) to keep li1 spacing from that rail. The header
gets three contacts in each 1 um finger instead of two.

A region of packed contacts on its own rail takes li1 straight on to the rail, and an
mcon on its contact nearest the rail with met1 into the met1 rail. In the header the
VPWR regions end 0.47 um below the rail, and that met1 saves about 17.5 ohm of on
resistance.

A 0.45 um lvt finger holds one contact either way, which left the footer short of its
on-resistance rows. ``contacts = "dogbone"`` packs contacts as ``"dense"`` does and
makes every source and drain region of an lvt finger a dog-bone. Since the lvt row sits
high in the nfet row, no track row fits its channel, so an lvt finger needs this
setting and ``whips synth`` fails without it. The region runs past the channel, down to
just under its lower row of contacts and up to the top of the full nfet row, keeping
poly spacing from its gates wherever it leaves the channel. The lower row sits as low as
its li1 may beside the VGND rail, with the li1 enclosure on the sides, and the upper
row one licon pitch above it. A shared region is widened a step at a time until each
row holds a contact beside each gate, which puts 0.15 um gates four columns apart. The
upper contacts keep their li1 clear of a gate contact's li1 pad at the middle height,
the only height left beside the region. A region on VGND takes li1 and met1 down into
the rail (mcons above its contacts where mcon spacing allows, the lower ones raised to
keep mcon spacing from the rail's mcons), so the router finds it already joined. A
region of another net takes its lower contacts' li1 enclosure on the sides, away from
the rail, and is routed like any strip. "Switch cells" gives the footer's figures.

Results
-------

The routing cases are in ``tests/cases/cells`` and are drawn in CI and judged by
``signoff run signoff/cases.toml --only drc,abutment,lvs,lef``. All four passed all four
checks in the CI run of commit 5f5274f on 2026-12-20. The widths and times below come
from a local run of that commit on the same day, each ``whips synth`` pinned to one core
(``taskset -c 0``), except the switches'. Those come from a local run on 2026-12-20 of
the working tree based on commit ee752f9, after the implant rules above, pinned to one
core (``taskset -c 2``).

.. list-table::
   :header-rows: 1

   * - case
     - devices
     - width (um)
     - kit cell of the same function
     - synth time (s)
   * - chain (two inverters)
     - 4
     - 2.30
     - two inv_1, 2.76
     - 2.0
   * - nand2
     - 4
     - 2.30
     - nand2_1, 1.38
     - 2.0
   * - latch (transmission gate, clocked keeper)
     - 12
     - 5.98
     - dlxtp_1, 5.52
     - 4.9
   * - tspc (TSPC-shaped, keepers and forcing devices)
     - 22
     - 11.04
     - dfxtp_1, 7.36
     - 17.3
   * - whips__zswn_4
     - 1 (4 fingers)
     - 4.14
     -
     - 2.0
   * - whips__zswp_4
     - 1 (4 fingers)
     - 5.06
     -
     - 2.1

The library's flop, whips__tspcpf_1, drew at 16.10 um in 18.9 s with 30 fingers in 21
columns and six placement stages (a local run of commit 2d4c346). After its third sizing it
has 28 columns in ten stages and draws at 18.86 um in 18.5 s (a local run of commit
969ca53). The routing case tspcnf
(the same flop without its forcing devices, 19 columns) at 13.34 um in 10.1 s (commit
89544b5, before it took the flop's last sizes), both on 2026-12-20 and pinned to one
core. tspcnf first failed the generator's own checks at every
width it tried (a poly notch beside a strap and an li1 island at the Q pin), which the
poly closing and the island growth above fixed.

The latch and the TSPC-shaped case route only after one sparser placement (5.52 um and
10.58 um at the least width did not route within 60 rounds). The generator is short of
the kit in three places. Poly pads fill the channel between the rows, so li1 carries
little along the cell and most horizontal wiring is met1, which gives about four to six
tracks. The first and last contacts sit 0.46 um from the cell edge, where the kit's sit
at about 0.26 um, because contacts stay on the routing columns. Wide gates of two nets
sit 0.69 um apart where the kit's nand2_1 puts its contacts outside the gate pair. The
TSPC-shaped case also spends four columns on each 0.5 um keeper gate.

The pulsed register's cells came next. whips__plat_1 (12 devices, no stages) draws at
6.90 um in 7.0 s, and whips__pgen_1 (32 devices, 29 columns) at 19.78 um in 14.7 s with the
thirteen stages in its TOML, both in the CI run of commit 18143d7 on two cores. One model
of all of pgen_1's fingers did not prove its placement within the work limit, and a first
table in signal order drew the final sizes only with two sites added, in 71 s. The table
now in the TOML gives the latch and keeper a stage per gate column and puts the clock
inverter right of the latch. While sizing the two cells on their extracted netlists we met
three layouts that did not draw, and we kept the sizes that did:

- plat_1 with the transmission gate's pfet and the D inverter's pull-up each folded into
  two fingers of 1 um and a 1 um nfet in the P inverter did not route at 7.82 to 9.20 um
  (nets P, X, Q and DB still in conflict), while the same without the wider P inverter
  drew at 7.82 um;
- plat_1 as drawn but with a 0.42 um nfet in its P inverter failed the generator's own
  check at every width from 6.90 to 7.82 um, with li1 of net DB closer to itself than
  0.17 um at (5.635, 1.660) um, which the closing of each net's own metal should have
  filled;
- pgen_1 with its PB stage's nfets folded into four fingers of 0.65 um did not prove its
  placement.

The second is a defect of the generator and is not fixed yet.

Density cases
-------------

An issue of 2026-12-20 drew netlists shaped like the kit's cells (the same devices and
sizes, the kit's 0.36 um special nfets drawn at 0.42 um) and found the generator's cells
1.4 to 1.7 times the width of hand layouts of the same devices, with the master-slave flops
not routing at all. We wrote such netlists of our own as cases in ``tests/cases/cells``:
inv, nand2 (the case above), dlatch (a latch with D and clock inverters, the devices of
dlxtp_1), clkgate (an enable latch and an AND, those of dlclkp_1), msflop (those of
dfxtp_1) and msflopr (those of dfrtp_1). The hand-layout widths are the issue's. The
widths before come from local runs on 2026-12-21 of commit 2556cc6, and the widths now from
local ``make cases`` runs on 2026-12-21 of the trees of commit 80f8fc8, which adds cut gates,
moved contacts, tightening and the signal-order placement, and of commit defe161, which adds
the other pairing's drawings to those tried (msflop and latch; the rest drew alike in both),
on cores 2 to 7. The CI run of 09cdead drew the same widths.

.. list-table::
   :header-rows: 1

   * - case
     - devices
     - hand layout (um)
     - before (um)
     - now (um)
   * - inv
     - 2
     - 1.38
     - 1.38
     - 1.38
   * - nand2
     - 4
     - 1.38
     - 2.30
     - 1.84
   * - dlatch
     - 18
     - 5.52
     - 8.28
     - 7.36
   * - clkgate
     - 20
     - 6.44
     - 8.74
     - 7.82
   * - msflop
     - 24
     - 7.36
     - no routing at 10.58 to 11.50
     - 10.58
   * - msflopr
     - 28
     - 9.20
     - no routing
     - no routing at 10.12 to 12.42

The older cases moved too: chain from 2.30 to 1.84 um, latch from 5.98 to 5.52 um (gates
paired by net, after its cut-gate placement did not route), tspc from 11.04 to 10.58 um,
and tspcnf kept 13.34 um. Of the library's cells, whips__plat_1 went from
6.90 um (eight columns, two breaks) to 5.98 um (nine columns, no break, its clocked keeper
on a cut gate), 16.27 um\ :sup:`2` against 15.01 um\ :sup:`2` for the kit's dlxtp_1.
whips__tspcpf_1 (18.86 um) and whips__pgen_1 (19.78 um) kept their widths, but their routing
changed with the moved contacts, so both were characterised again with plat_1 (a local
``make views`` on 2026-12-21 of the same tree, 693 s of characterisation; the three cells'
GDS drawn again from the committed tree were byte for byte the ones characterised).

msflop now draws at 10.58 um, 1.44 times the hand layout, in 152 s (a local
``make cases``, one job per core) and 115 s in the CI run of 09cdead: its gates paired by
net in signal order, with the
transmission gate of each latch and the keeper beside it sharing their middle diffusion,
so that each column carries one clock. It is drawn by ``make cases`` and passed signoff's
drc, lvs, lef and abutment checks in the same local run and in the CI run of 09cdead. The drawings tried before it
(cut gates at 9.20 to 10.58 um, and narrower placements paired by net) all failed to
route, which is where its time goes. msflopr found no routing in any drawing from 10.12 to
12.42 um in a local run of the same tree (all 24 drawings failed).

``tests/test_density.py`` holds each drawn case to its width now, and lists as misses
(strict xfail) nand2, dlatch, clkgate and msflop, which are still wider than the hand
layouts, and both flops at their first placement, where neither routes.

At their first placement the flops fail in the router. Each cut gate of a flop carries
one clock on its nfet piece and the other on its pfet piece, and the two swap from one cut
gate to the next (the master's transmission gate and its keeper), so CB and CT cross at
every pair, and each piece's li1 pad leaves only one free track row beside it. In every
cut-gate drawing of msflop, CB and CT are still in conflict after 60 rounds, and in the
signal-order placement with two sites added the last conflict was two mcons of the two
clocks one row apart in one cut gate's column. Runs outside the product on 2026-12-21
(working tree, one core each), before the pairing by net took its place among the
drawings tried, showed what does and does not move it:

- 120 and 200 rounds in place of 60 did not route the narrowest placement or the
  signal-order one at its own width (10.12 um as placed) or with one site more (10.58 um);
  200 rounds routed the signal-order placement with two sites added, at 11.04 um;
- a faster or slower growth of the congestion cost (1.2 or 2.0 in place of 1.5), a history
  step of 0.5 or 2.0 in place of 1.0, and a selection from the pool every round changed
  which nets stayed in conflict but routed nothing;
- li1 pads with their enclosure on the sides as a second choice for every poly contact,
  and moved contacts for the pieces of cut gates, left only CB and CT in conflict but did
  not route;
- stages written by hand in the order of the kit's flop (clock inverters, D inverter,
  master gate and keeper, master inverter, slave gate and keeper, the two output
  inverters, one stage per column) routed at 10.58 um, two sites added, within 60 rounds.

None of these is in the product: the round limit stays at 60 because a longer limit is not
the fallback the architecture allows, and the hand-written order is a case of stages,
which msflop is meant to do without.

The gates paired by net in signal order then routed msflop within 60 rounds at 10.58 um,
which is the drawing the generator now finds. For msflopr all 24 drawings failed.
