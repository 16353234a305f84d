Test block
==========

zpipe is the library's first routed block. Five bits each take D on a whips__tspcpf_1,
pass it through sixteen sky130_fd_sc_hd__inv_1 and hold it on a whips__plat_1, which
drives OUT. Four latches share one whips__pgen_1 and the fifth bit has its own, because
one pgen_1 is rated for four latch P pins and 5 fF of wire. The kit inverters stand in for
the zigzag paths until whips__zinvl_1 and whips__zinvh_1 are drawn, and CLK, EN, SLP and
SLP_B are block inputs until whips__zcg_1 makes them.

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - role
   * - whips__tspcpf_1
     - 5
     - input flops on CLK, cleared by SLP
   * - sky130_fd_sc_hd__inv_1
     - 80
     - sixteen per path
   * - whips__plat_1
     - 5
     - output latches
   * - whips__pgen_1
     - 2
     - one for four latches, one for the fifth
   * - whips__zswn_4
     - 15
     - footers from VSSV to VGND
   * - whips__zswp_4
     - 10
     - headers from VPWR to VDDV

Netlist
-------

``python3 -m whips.block write blocks/zpipe/zpipe.toml`` writes the structural netlist
``blocks/zpipe/zpipe.v`` and ``blocks/zpipe/zpipe.dont_touch`` from the block's
description. It refuses a cell that is not in the library or the kit, a net with two
drivers and a pulse net that reaches anything but latch P pins or more than four of them.
The switches are counted by the rule of the architecture's Cells section. A tenth of the
width that each rail serves needs one header and two footers, but every flop takes the
same CLK edge, and counting each flop's whole rail width as switching at that edge needs
ten headers (37.1 um of pfet_01v8_hvt on VDDV against 4 um per header) and fifteen
footers (26.95 um of nfet_01v8 on VSSV against 1.8 um per footer). The larger count stands
until the block's droop row (block_rail_droop) can set it from a simulation.

``python3 -m whips.block sim blocks/zpipe/zpipe.toml`` runs ``blocks/zpipe/zpipe_tb.v``
in Icarus Verilog on the netlist, ``verilog/whips.v`` and the kit's functional models. It
sends eighteen words through the block on a 4 ns clock, checks each at OUT one cycle after
it was taken, sleeps the block with SLP and SLP_B for four cycles while D keeps moving,
checks that the flops are cleared and OUT holds its word, and wakes it. A copy with two
OUT bits swapped must fail (``tests/faults/zpipe_out_bits_swapped.patch``). The kit's
inverters have no delay in this simulation, so the latch keeps the word of the edge before
only because the flop's specify clock-to-Q outlasts the model's pulse. A simulation with
the routed block's delays is still to come.

Place and route
---------------

``make block`` runs OpenROAD-flow-scripts on the sky130hd platform with our LEF, GDS and
Liberty beside the kit's, and writes ``build/block/zpipe.{odb,gds,def,v,spef}``. The
netlist is taken as it is (``SYNTH_NETLIST_FILES``), and no repair step may add or swap
one of our cells. The settings that matter are in ``blocks/zpipe/config.mk``.

* Both P nets and both virtual rails are dont_touch, and the clock tree skips the P nets.
* VDDV and VSSV are signal nets with a wide rule (0.28 um on met1 and met2, 0.6 um on
  met3 and met4).
* Every instance is held through the floorplan step, because its dead-logic removal takes
  out switch cells, which have no output.
* The clock tree uses clkbuf_8 and clkbuf_16 only, which keeps the slew at the flops'
  CLK pins under the 150 ps that sign-off holds register clock pins to at tt_025C_1v80.
* Repair sees both corners, because the slow clock tree broke hold on the D inputs at
  ss_100C_1v60 with the typical corner alone.
* The inputs sit on the left edge and OUT on the right (``blocks/zpipe/io.tcl``).
* A 4 ns clock, ``DONT_BUFFER_PORTS = 1`` and ``OR_SEED = 7``.

``blocks/zpipe/timing.tcl`` times the routed database with its parasitics at
tt_025C_1v80 and ss_100C_1v60, and ``python3 -m whips.timing`` fails the target on negative
slack, a pin over its max_transition or max_capacitance limit, a clock pin whose slew is
above its Liberty limit, or a P net that reaches anything but latch P pins. The limits are
read pin by pin from OpenSTA's verbose ``report_check_types`` (``blocks/zpipe/limits.tcl``),
because OpenSTA's violation counts leave out the wire capacitance that the parasitics add.

Results
-------

The figures come from ``make block`` on the tree of this change (parent commit 86eecc4),
run locally on 2026-12-21 on cores 0 to 3, and from ``python3 -m whips.blockreport`` and
``python3 -m whips.timing`` on what it wrote. The flow took 150 s of wall time and 188 s of
CPU time.

Without pin constraints the same tree routed clean too, but only after 17 detailed-routing
iterations (262 s of wall time and 497 s of CPU in a local run, 487 s of CPU in the CI run
of 80f8fc8). The pin placer had put EN on the right edge, where its met3 came within met3
spacing of VDD's via stack, and that one violation took 14 iterations to clear. The block
now keeps its inputs (CLK, EN, SLP, SLP_B, D) on the left edge and OUT on the right
(``blocks/zpipe/io.tcl``, the flow's ``IO_CONSTRAINTS``), as the pipeline runs, and routes
in 6 iterations.

.. image:: block.png
   :width: 600

The picture is ``python3 blocks/zpipe/render.py build/block/zpipe.gds doc/block.png``:
diffusion, poly, li1, met1 to met4 and the wells of the routed GDS, 58.8 um square.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die and core area
     - 3461 um2 and 2805 um2
   * - cell area and utilisation
     - 1265 um2, 45.1 % of the core
   * - routed wirelength
     - 893 um (893.9 um summed from the routed DEF's segments)
   * - routing violations
     - 0
   * - cells the flow added
     - seven clkbuf_8 in the clock tree, five dlygate4sd3_1 for hold at ss_100C_1v60, and
       one clkbuf_4, inv_6 and buf_6 from repair

.. list-table::
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
     - CLK slew at the flops (Liberty range)
     - P slew at the latches (Liberty range)
   * - tt_025C_1v80
     - 2.580 ns at OUT[2]
     - 0.574 ns at latch1/D
     - 92 to 95 ps (20 to 270 ps)
     - 38 to 65 ps (20 to 120 ps)
   * - ss_100C_1v60
     - 2.170 ns at OUT[2]
     - 0.439 ns at pgen0/EN
     - 143 to 146 ps (20 to 270 ps)
     - 56 to 91 ps (20 to 120 ps)

No pin is over its max_transition or max_capacitance limit at either corner, both P nets
reach only latch P pins (four on pulse0 and one on pulse1), and no buffer sits on either.
pulse0 loads pgen0 with 19.1 fF at tt_025C_1v80 (four P pins of 4.4 fF and 1.4 fF of wire),
against the 24 fF of pgen_1's table and the 22.7 fF of its rating. The CLK pins of the two
pgen_1 see 36 to 38 ps at tt_025C_1v80 and 61 to 63 ps at ss_100C_1v60, and the four latches
on pulse0 see 91 ps of P slew at ss_100C_1v60, against the 120 ps that plat_1's table
reaches. signoff's
routed check passed on the build without pin constraints (a whole
``signoff run signoff/whips.toml``, local, on 2026-12-21, and the CI run of 80f8fc8), with
the block's DRC and LVS clean and every row cell of the library in it; on this build it
runs in CI.

The parasitics come from the platform's one set of extraction rules and are used at both
corners. The block is not yet listed as a cell of the sign-off configuration with a CDL of
its final netlist, so its benches do not run yet (pending row ``plan:view:block_cdl``).
