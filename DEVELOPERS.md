# Working on WHIPS

## The locked specification

`signoff/whips.limits.toml` is a copy of the locked specification and must equal it.
Refresh it from the project's root, never from CI:

    rsync -rl --exclude pending ../shared/lock/ .

`signoff lock` compares the two, and `signoff run` does so as its lock check.

## Before a push

Run CI as it runs, on a clean clone with an empty HOME and the shared folder beside it:

    ci=$(mktemp -d) && cp -r ../shared $ci/ && git clone . $ci/main && cd $ci/main && HOME=$(mktemp -d) CI=true bash .ci/run

Measure the budget with the run pinned to two cores (`taskset -c 0,1`) and keep
doc/ci_budget.rst current.

## Rules of thumb

- A cell's CDL, Verilog model and TOML are written by hand. Its layout, GDS and LEF come
  from `whips synth` and are never edited.
- Committed generated files say so in their first line. `make views` refreshes the LEF,
  Liberty and Verilog, `whips template` the template, `whips datasheet --run "..."` the
  switch datasheet from the last sign-off run and `make datasheet RUN="..."` the flop's,
  each naming its run.
- Every unmet figure and every part of the plan that is not built yet stands in
  `signoff/pending` with a plain reason. A row under which nothing fails must go.
- The generator's routing cases live in `tests/cases/cells`, each with a CDL and a TOML
  like a library cell's. `make cases` draws them into `build/cases`, and
  `signoff/cases.toml` judges drc, abutment, lvs and lef on them, so that
  `signoff/whips.toml` keeps only library cells. A case that fails stays listed, under
  `cases:CHECK:ITEM` in `signoff/pending`.
- Solver runs use a fixed seed, one worker and a work limit by count, never by seconds.
- `benches/flop.sp` is written by `python3 -m whips.flop deck` and `benches/pulse.sp` by
  `python3 -m whips.pulse deck`, and `make bench-check` fails when a committed deck
  differs. After a change to a bench, write it again and commit both. A new flop cell joins
  the flop bench through `CELLS` in `whips/flop.py`, and a new pulsed latch the pulse bench
  through `LATCHES` in `whips/pulse.py`.
- The pulse generator's width must stay inside the window at ff_100C_1v95, where it has
  the least room. Run `signoff sim signoff/whips.toml pulse --corner ff_100C_1v95` after
  any change to pgen_1, plat_1 or the P load.
- After a change to a flop's or latch's trials, its solver settings or the cell itself, run
  `make reference REFERENCE_JOBS=N` on the fresh characterisation. It searches every
  constraint entry again after each history of D at 2 ps steps and fails on any entry
  further than 5 % or 2 ps. The middle D ramp alone (`--input-point 1`) took 70
  core-minutes, so the whole run takes three to four core-hours, and it is not part of CI.
  Then bring the cell's `guess_ps` near the new results, one per CLK point, so that every
  row starts with the near round and characterisation stays inside its CI line.
- `tests/cases/cells/tspcnf` is whips__tspcpf_1 without its forcing devices. Besides
  testing the generator, its extracted netlist is the reference for the flop's
  clock-to-Q penalty, so keep its devices and sizes in step with the flop's.
