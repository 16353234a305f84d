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
     - 2.76 um by 2.72 um (six sites)
     - 3.68 um by 2.72 um (eight sites)

Layout
------

The footer's fingers sit in the template's short lvt row, so its lvtn ends at
y = 0.865 um and keeps 0.38 um from the hvtp that the kit's cells carry from
y = 1.25 um. Its lvtn runs down to the VGND rail, where the row flipped about VGND
merges it, and the cell carries hvtp across its full width like the kit's cells. The
header's pfet_01v8 gates cannot sit under hvtp, so its hvtp covers only the two ends of
the cell, each piece 0.18 um clear of the nearest gate. Its gate pitch is three columns
(0.69 um), because a 0.25 um gate does not fit between contacts on the 0.46 um pitch.

The rails sit on the outer diffusion and the virtual rail on the two inner regions,
which keeps the rail's junction area, and with it the header's off current at
ss_100C_1v60, small. With VDDV on the outer regions the header leaked 7.55 pA there
against 5.05 pA. The header packs three licons into each 1 um finger (the cells' TOML
asks for packed contacts) and the top one takes its li1 enclosure on the sides to keep
li1 spacing from the VPWR rail. The footer's 0.45 um fingers hold one licon each. The
gate contacts take the generator's contact heights ("Layout generator").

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

The header meets its rows. The footer misses its on-resistance rows at every corner
(694, 1044 and 666 ohm against 590, 1010 and 560 ohm at tt, ss and ff) and stands in
``signoff/pending``. Its five diffusion regions each hold one licon, 185 ohm apiece in
the kit's extraction, which adds about 150 ohm to the 491 ohm channel before any li1 or
diffusion. The lvt row is 0.45 um tall (lvtn.9 against the kit's hvtp), so a second
licon must sit beside the first, which needs a gate pitch of 0.77 um and a 4.6 um cell
and would still leave about 600 ohm at tt.

Cross-checks
------------

Signoff's arcs check does not simulate the switch cells again, because the bench stands
in for them, so ``tests/test_switch_figures.py`` sets each kind of Liberty figure beside
a hand calculation or a second ngspice run. A local run of that test on 2026-12-20, on
the netlists extracted with resistance, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - reference
     - ratio
   * - footer on resistance, tt
     - 694.3 ohm
     - 590.8 ohm by hand: 5240 ohm per square from a 1 um by 0.15 um device, times
       L / W = 0.15 / 1.8 (436.7 ohm), plus three and two licons of 185 ohm in parallel on
       the VGND and VSSV sides (154.2 ohm)
     - 1.18
   * - SLP_B capacitance, tt
     - 2.59 fF
     - 3.11 fF by hand: 2.25 fF of gate (Cox from toxe = 4.148 nm, 1.8 um by 0.15 um)
       plus 0.86 fF of overlap (cgso and cgdo)
     - 0.83
   * - off-state leakage, tt and ss, both cells
     - Liberty value
     - off current of a second run times VDD
     - within 0.8 % (the largest difference is the header's at tt)
   * - VSSV capacitance, switch off, tt
     - 1.490 fF
     - 1.466 fF small-signal at VDD/2 in a second run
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
