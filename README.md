# WHIPS

WHIPS is a small library of leakage-gated sequential cells for SKY130 that sits beside
sky130_fd_sc_hd. It follows the zigzag super cut-off scheme: in sleep every gated node
sits at a state known in advance, the transistor that is off in that state has its source
on a virtual rail (VDDV for a pfet, VSSV for an nfet), and a header and a footer cut the
virtual rails off. The on transistors keep every node on the real rails, so nothing has to
be restored at wakeup.

The cells use the kit's unithd site (0.46 um by 2.72 um), abut the kit's cells in its rows
and rely on sky130_fd_sc_hd__tapvpwrvgnd_1 for well taps. VDDV and VSSV run on met2
stripes inside each cell and are signal pins that the block's router joins.

## Cells

| cell | function | size (um) | on resistance, worst corner | off current, ff_100C_1v95 |
|---|---|---|---|---|
| whips__zswn_4 | footer switch, four nfet_01v8_lvt fingers of 0.45 um from VSSV to VGND, on while SLP_B is high | 4.14 x 2.72 | 916 ohm at ss_100C_1v60 | 817 pA |
| whips__zswp_4 | header switch, four pfet_01v8 fingers of 1 um at L = 0.25 um from VPWR to VDDV, on while SLP is low | 5.06 x 2.72 | 2161 ohm at ss_100C_1v60 | 31 pA |

The figures come from the footer and header benches on the netlists extracted with
resistance, in the CI run of commit ae43ad9 on 2026-12-20, which has the redrawn switch
cells. The datasheet (`doc/datasheets/switch_cells.md`) gives every
corner and the pin capacitances, and `doc/switch_cells.rst` explains the limits.
Liberty is in `lib/whips__tt_025C_1v80.lib` and `lib/whips__ss_100C_1v60.lib`. The
ff_100C_1v95 corner carries specification rows only.

whips__tspcpf_1 is the phase-forcing TSPC flop: Q takes D at the rising edge of CLK, and
SLP high clears Q and forces every internal node to its sleep level. It is 18.86 um by
2.72 um. On its netlist extracted with resistance, with VDDV at 0.95 VDD and VSSV at
0.05 VDD, the flop bench gave a clock-to-Q of 155 ps (Q rising) and 165 ps (Q falling) at
tt_025C_1v80 and 230 and 246 ps at ss_100C_1v60, in a local `signoff sim` of commit
969ca53 on 2026-12-20. The design notes "Phase-forcing TSPC flop" describe the circuit,
its forced states and the bench. `whips char` gives its Liberty at both corners, and its
datasheet sets it beside sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dfrtp_1. Its CLK is
characterised from 20 to 270 ps at both corners, so a clock tree that meets signoff's
150 ps at the register pins stays inside the Liberty. Note that D must settle 262 ps before
CLK at tt_025C_1v80 when it falls (CLK at 20 ps, D at 60 ps), and that its leakage is given at rest,
with VDDV at VDD and VSSV at 0 (design notes "Characterisation").

whips__pgen_1 and whips__plat_1 make a pulsed register. pgen_1 gives a pulse on P at
each rising CLK at which EN, latched while CLK is low, is high, and one pgen_1 drives the P
pins of up to four plat_1, static latches that are transparent while P is high. P must
come straight from pgen_1, never through a buffer. In the CI run of commit a5cef12 on
2026-12-21, on the extracted cells with four latches and 5 fF on P, the pulse was 197 to
198 ps wide at tt_025C_1v80 (157 to 158 ps at ff_100C_1v95), 1.75 to 1.90 times the least
pulse that writes a latch, and CLK to Q took 312 ps (Q rising) and 329 ps (Q falling) at
tt_025C_1v80 and 473 and 501 ps at ss_100C_1v60. pgen_1 is 19.78 um wide and plat_1
5.98 um. Both are in the Liberty: P of pgen_1 is a pulse clock whose rise and fall follow
the rising CLK, it is characterised to 24 fF on P (four plat_1 P pins and 5 fF of wire are
22.7 fF), EN has setup and hold against that edge, and plat_1 is a latch with P as its
enable. The design notes "Pulse generator and pulsed latch" describe both
cells, the pulse bench and their Liberty.

The second flop, the retention latch, the second pulsed latch, the zigzag inverters and
the clock gate are not drawn yet. What is missing is listed, with its reason, in
`signoff/pending`.

## Setting up

The build needs the SKY130 kit under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and Yosys), Icarus Verilog and
Python 3.11. Install the package with `python3 -m pip install -e ".[test]"`, then:

    make          # builds the library from source into build/: template check, layout, extraction, Liberty, Verilog
    make check    # the test block (make block), the unit tests and signoff run signoff/whips.toml

`make block` places and routes the test block zpipe with our cells beside the kit's and
times it at both Liberty corners. The design notes "Test block" describe it.

`make views` copies the freshly built LEF, Liberty and Verilog into `lef/`, `lib/` and
`verilog/whips.v` after a change that moves them. Sign-off compares the committed views
with the ones just built.

## Sign-off

The project is signed off with `signoff`, the machine's sign-off command, which the project
needs but does not contain. `make check` runs `signoff run signoff/whips.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason, and nothing is released
while that list holds a row.

## Layout generator

`whips template` measures the row template (site, rails, track grid, well and implant
edges, the diffusion rows and the virtual-rail stripes) from the kit's own cells and writes
`tech/template.toml`. `whips synth CELL` reads `cells/CELL/CELL.cdl`, folds and places the
transistors with CP-SAT (a transmission gate's or clocked inverter's nfet and pfet may
share a column with the gate cut between them), routes them on the template's grid by
negotiated routing with a CP-SAT choice of one tree per net, and has Magic write
`build/mag/CELL.mag`,
`build/gds/CELL.gds` and `build/lef/CELL.lef`. Every solve uses a fixed seed, one worker and
a work limit by count, so the same source gives the same layout on every machine.
`doc/layout_generator.rst` explains the generator. Its routing cases (an inverter chain, a
NAND, a latch and a TSPC-shaped flop) and its density cases (netlists with the devices of
the kit's inv_1, dlxtp_1, dlclkp_1, dfxtp_1 and dfrtp_1) are in `tests/cases/cells`;
`make cases` draws all but the last, which does not route yet, into `build/cases`, and
`make check` has signoff judge them through `signoff/cases.toml`.

`whips char CELL --corner C` characterises a cell on the netlist that `signoff extract`
writes, with the kit's models and start-up settings, one thread and the specification's
simulator options, and `whips liberty` writes the library of a corner from those runs.
`whips verilog` writes `verilog/whips.v`, the cells' models with specify blocks taken from
the flop's tables at tt_025C_1v80. The design notes "Characterisation" explain the benches,
the searches and the index ranges. `whips char CELL --corner C --kit` runs the same benches on
a kit cell described in `tech/kit`, at its datasheet point, and `make datasheet RUN="..."`
writes the flop's datasheet beside it.
