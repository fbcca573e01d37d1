# Dapwis

Dapwis characterises sky130 delay cells for glitch filtering. From a few ngspice runs per timing arc it writes a Liberty library that holds, beside the usual NLDM delay and transition tables, a table of tmpw for each arc and input pulse polarity. tmpw is the narrowest input pulse that still reaches the output. OpenSTA and Yosys read the library, and the tables are checked against fresh ngspice runs at points that the fit never saw.

## Set-up on a fresh machine

Two commands cover normal use. Both create a local virtual environment in `.venv` with the Python packages the project imports.

| command | what it does |
|---|---|
| `make library` | characterises the default cells, checks the tmpw tables against direct ngspice bisection at every held-out point, and copies the library to `liberty/` |
| `make test` | runs the unit tests, builds the CI sample of cells, runs `dapwis verify pulse` and then `signoff run signoff/dapwis.toml` |

`.ci/run` installs what it uses and calls `make test`. It prints the CI wall time at the end.

The machine must provide ngspice, OpenSTA (`sta`), Yosys, Python 3.11 and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, which `make test` prints.

## Flow

Each stage reads what the stage before it left in `build/` and can be run alone, for example `.venv/bin/python -m dapwis run --stages liberty`.

| stage | writes | ngspice |
|---|---|---|
| netlist | `build/netlists/CELL.spice` (the kit subcircuit, unchanged) and `CELL.json` (pins, area from the kit LEF) | no |
| arcs | `build/tt/CELL/arcs.json`: timing arcs and side states from the kit Liberty function | no |
| nominal | `nominal.json`: delay and transition tables, pin capacitance, maximum load, DC switching threshold | yes |
| pulse | `pulse_train.json`: tmpw by bisection at 16 training points per table | yes |
| fit | `pulse_tables.json`: the full tmpw tables from the surrogate | no |
| liberty | `build/lib/tt/dapwis__tt_025C_1v80.lib` | no |

`dapwis verify pulse` reads the written Liberty back and compares each tmpw table with direct ngspice bisection at the held-out grid points and at six fixed off-grid points. The held-out points are the grid points outside the training design that the fit recorded, and verify fails if one of them was trained on. It also fails when an arc that a cell's function implies has no timing group and no listed exclusion, and when it compared no point at all. Its ngspice results are kept in `build/verify/pulse/`, keyed by the netlist text, the filled-in single-point decks (with the paths of the models and the netlist replaced by names), a hash of the models file, the seed and the point, so a second run on an unchanged netlist and deck starts no ngspice, even from a copy of the project in another folder.

The configuration is `flow.toml`. It names the kit, the CI and library cell sets, the grid and the bisection counts. The accuracy bounds are in `spec/accuracy.toml`, a locked copy of the specification.

## Measurements

- Thresholds, units and slew derate come from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` at run time and are written unchanged into our header.
- The input is an ideal ramp whose 0 to 100% time is the table slew over 0.6, and the load is an ideal capacitor.
- The slew axis has 8 points from 10 ps to 1.5 ns. The load axis has 8 points from 0.5 fF to the cell's maximum load, the load at which the output transition reaches 1.5 ns with a 10 ps input.
- An input pulse has its width between its 50% crossings. A pulse narrower than the ramp is a triangle with the same 50% width.
- tmpw bisection starts with a zero-width pulse, a triangle that peaks at exactly 50%. If that pulse already propagates, tmpw is 0. The upper end is twice the arc delay plus the ramp, doubled at most three times, and 16 halvings follow.
- Where an arc has several side states, each is simulated. The delay tables keep the slowest state at each point, and the tmpw tables keep the state that needs the widest pulse, since a pulse narrower than that can be lost in some state. The surrogate takes the switching level of the state that holds the pulse beyond it for the shortest time, the highest level for a high pulse and the lowest for a low one. The maximum load is the least over all arcs and states.
- Every deck loads `libs.tech/combined/sky130.lib.spice` once and runs its points in a `.control` loop with a fixed count. ngspice runs with one thread.

## Surrogate

The surrogate is trained on 16 of the 64 grid points of each table. Each slew index and each load index appears exactly twice, and the four corners are among them. Its inputs at every grid point are what the nominal stage measured there: the ramp time, the delay that the load adds to the leading output edge and the shift of the pulse's time above the cell's DC switching threshold. The model is chosen among a few candidates by leave-one-out error on the training points alone. The tables hold the measured values at the training points and the predictions elsewhere.

## Results

`doc/results.md` gives the figures of the last CI build with the commands that made them, and `doc/design_review.rst` lists the findings of the design reviews with what covers each. `signoff/pending` lists what is not met or not built yet, each with its reason.
