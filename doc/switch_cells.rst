Switch cells
============

The footer ``whips__zswn_4`` connects VSSV to VGND through four nfet_01v8_lvt fingers of
0.45 um by 0.15 um and conducts while SLP_B is high. The header ``whips__zswp_4``
connects VPWR to VDDV through four pfet_01v8 fingers of 1 um by 0.25 um and conducts
while SLP is low. Both are drawn by ``whips synth`` from their CDL.

.. list-table::
   :header-rows: 1

   * - pin
     - whips__zswn_4
     - whips__zswp_4
   * - control
     - SLP_B, input, high when awake
     - SLP, input, low when awake
   * - virtual rail
     - VSSV, inout signal pin on its met2 stripe (y = 0.38 to 0.64 um)
     - VDDV, inout signal pin on its met2 stripe (y = 2.08 to 2.34 um)
   * - supplies
     - VPWR, VGND, VPB, VNB
     - VPWR, VGND, VPB, VNB
   * - size
     - 4.14 um by 2.72 um (nine sites)
     - 3.68 um by 2.72 um (eight sites)

Layout
------

The footer's channels sit in the template's short lvt row (y = 0.235 to 0.685 um), so
its lvtn ends at y = 0.865 um and keeps 0.38 um from the hvtp that the kit's cells carry
from y = 1.25 um. Its lvtn runs down to the VGND rail, where the row flipped about VGND
merges it, and the cell carries hvtp across its full width like the kit's cells.

Only the channel has to stay in the lvt row, so the footer's source and drain regions
are dog-bones. Each region grows above the channel to y = 0.885 um, the top of the
kit's full nfet row, and keeps 0.075 um from the gates there (poly.4). A lower row of
licons sits beside the channel and an upper row one licon pitch above it, reaching into
the raised diffusion. The gates are 0.92 um apart (four columns), which gives each
shared region a licon beside each gate in both rows, and each outer region takes one
licon in each row. That makes eight licons on the VGND side and eight on the VSSV side,
where the old layout had three and two. The upper licons keep 0.12 um from the gates
instead of the 0.115 um that the diffusion rules need, because their li1 must stay
0.17 um from the li1 pad of a gate contact at y = 1.16 um. That is the only contact
height that keeps licon.14 from the raised diffusion.

Each VGND region takes its li1 straight down onto the rail, with an mcon over each
licon where mcon spacing allows and met1 down into the met1 rail, so the router adds
nothing there. The VSSV regions keep 0.19 um of li1 spacing from the rail because their
lower licons take their li1 enclosure on the sides (li.5). The router joins each VSSV
region to the stripe through one mcon and one via1, and the four gate contacts by li1
at y = 1.19 um.

The header's pfet_01v8 gates cannot sit under hvtp, so the header draws none and keeps
its gates the hvtp spacing from its sides ("Layout generator"). Its gate pitch is three
columns (0.69 um), because a 0.25 um gate does not fit between contacts on the 0.46 um
pitch. It packs three licons into each 1 um finger (its TOML asks for packed contacts)
and the top one takes its li1 enclosure on the sides to keep li1 spacing from the VPWR
rail.

In both cells the rails sit on the outer diffusion and the virtual rail on the two inner
regions. This keeps the rail's junction area, and with it the off current at
ss_100C_1v60, small. With VDDV on the outer regions the header leaked 7.55 pA there
against 5.05 pA. The footer's raised regions add junction area all the same, and its
off current at ss_100C_1v60 went from 26.2 pA to 29.9 pA. The gate contacts of both
cells take the generator's contact heights ("Layout generator").

Specification rows
------------------

The footer and header benches (``benches/footer.sp``, ``benches/header.sp``) measure on
resistance with 50 mV across the switch and off current with the full supply across it, at
every corner, on the netlist that signoff extracts with resistance (``parasitics = "rc"``),
so that contacts and wiring count. Each bench stands in for the logic check of its own
cell. The limits follow from the drawn width. A bare kit device at the same corner gives the on
resistance times width (884, 1512 and 833 ohm um for a 0.45 um lvt finger at tt, ss and
ff, 5728, 7794 and 4942 ohm um for a 1 um pfet at L = 0.25 um). Divided by the drawn width
and raised by 20 % for contacts and wiring, these give the limits. The off-current limits
are 1.5 times the per-micron figures of the architecture's leakage table ("Leakage in
SKY130") times the drawn width. The reasons are written beside each row in
``signoff/whips.toml``, and the measured figures are in the datasheet
(``doc/datasheets/switch_cells.md``).

Both cells meet their rows. The footer's limits leave 99, 170 and 97 ohm for contacts
and wiring at tt, ss and ff above the 491, 840 and 463 ohm of its channels. In Magic's
extraction a licon is 185 ohm, and the diffusion between the channel edge and a licon
counts at 120 ohm per square. Four fingers in parallel may therefore carry about 390 ohm
each on their two sides together at tt and ff. One licon beside a channel is already
185 ohm plus about 40 ohm of diffusion, so every side of every finger needs a second
licon close to its channel. A second licon beside the first, further from the gate, sits
behind another 0.34 um of diffusion (about 90 ohm) and helps little. One above the
channel sits behind very little.

We measured the layouts below on the switch bench. The hand-drawn ones were painted in
Magic by a throwaway script (not committed), extracted with ``signoff extract`` and run
with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - layout
     - width (um)
     - licons, VGND and VSSV
     - tt (ohm)
     - ss (ohm)
     - ff (ohm)
     - run
   * - one licon in each region, gates 0.46 um apart
     - 2.76
     - 3 and 2
     - 694.3
     - 1043.6
     - 666.4
     - signoff sim of commit 222270b
   * - two licons side by side in each inner region, no dog-bone, gates 0.92 um apart
     - 4.14
     - 4 and 4
     - 606.7
     -
     - 578.7
     - hand-drawn, no DRC run
   * - dog-bone, gates 0.87 um apart off the column grid, two lower licons and one upper
       in each inner region
     - 3.68
     - 7 and 6
     - 574.0
     - 923.0
     - 546.0
     - hand-drawn, clean in drc, abutment, lvs, lef and original
   * - dog-bone as drawn, two mcons and two via1 on each VSSV region
     - 4.14
     - 8 and 8
     - 560.0
     -
     - 532.0
     - hand-drawn, Magic DRC only (two met1.5 errors in a VGND strap)
   * - dog-bone as drawn by ``whips synth``
     - 4.14
     - 8 and 8
     - 564.5
     - 913.4
     - 536.5
     - signoff sim of commit 4c256af

The drawn footer keeps 25.5, 96.6 and 23.5 ohm of margin at tt, ss and ff. Its off
current is 3.74, 29.9 and 817.0 pA against 7.9, 65 and 1920 pA. The 3.68 um layout would
also meet the rows, with 16 and 14 ohm of margin at tt and ff, but its gates sit off the
generator's 0.23 um column grid. On the grid, gates 0.69 um apart leave room for only one
licon in each row of a shared region, so the generator goes to 0.92 um. In the 4.14 um
layout the VGND straps (mcons and met1) are worth about 8 ohm at tt and a second
mcon and via1 on each VSSV region about 4.5 ohm.

Cross-checks
------------

Signoff's arcs check does not simulate the switch cells again, because the bench stands
in for them, so ``tests/test_switch_figures.py`` sets each kind of Liberty figure beside
a hand calculation or a second ngspice run. Local runs of that test on 2026-12-20, on
the netlists extracted with resistance, gave the figures below. The footer's come from
commit 4c256af, with the Liberty that ``make`` built from it in place of the committed
one, which still describes the footer's old layout.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - reference
     - ratio
   * - footer on resistance, tt
     - 564.5 ohm
     - 482.9 ohm by hand: 5240 ohm per square from a 1 um by 0.15 um device, times
       L / W = 0.15 / 1.8 (436.7 ohm), plus eight licons of 185 ohm in parallel on each
       of the VGND and VSSV sides (46.3 ohm)
     - 1.17
   * - SLP_B capacitance, tt
     - 3.01 fF
     - 3.11 fF by hand: 2.25 fF of gate (Cox from toxe = 4.148 nm, 1.8 um by 0.15 um)
       plus 0.86 fF of overlap (cgso and cgdo)
     - 0.97
   * - off-state leakage, tt and ss, both cells
     - Liberty value
     - off current of a second run times VDD
     - within 0.8 % (the largest difference is the header's at tt)
   * - VSSV capacitance, switch off, tt
     - 2.855 fF
     - 2.811 fF small-signal at VDD/2 in a second run
     - 1.02
   * - VDDV capacitance, switch off, tt
     - 2.484 fF
     - 2.435 fF small-signal at VDD/2 in a second run
     - 1.02

The test bounds are tight enough to catch a factor of 2 (0.75 to 1.33 for resistance and
rail capacitance, 0.7 to 1.4 for gate capacitance, 5 % for leakage).

With the switch on, neither cell has a path for current, and the operating point gives
a few fA either side of zero. ``whips char`` carries such a leakage as the solver's
resolution (abstol times VDD times the driven ports, 1.08e-5 nW at tt), an upper bound,
and fails on anything further below zero.

Every characterisation and bench run uses the kit's ngspice start-up settings
(``ngbehavior=hsa``). Without them ngspice gave 5.66 pA instead of 5.05 pA for the
header's off current at ss_100C_1v60, so ``whips char`` writes them beside each deck.
