# Dapwis

Dapwis characterises sky130 delay cells for glitch filtering. From a few ngspice runs per timing arc it writes a Liberty library that holds, beside the usual NLDM delay and transition tables, a table of tmpw for each arc and input pulse polarity. tmpw is the narrowest input pulse that still reaches the output. OpenSTA and Yosys read the library, and the tables are checked against fresh ngspice runs at points that the fit never saw.

## Set-up on a fresh machine

Two commands cover normal use. Both create a local virtual environment in `.venv` with the Python packages the project imports.

| command | what it does |
|---|---|
| `make library` | characterises all nine cells, checks the tmpw tables against direct ngspice bisection at every held-out point, runs the other checks, and copies the library to `liberty/` |
| `make test` | runs the unit tests, builds the CI sample of cells, runs `dapwis verify pulse`, `dapwis verify limits` and `dapwis verify map`, and then signoff on the CI build (`signoff/dapwis.toml`) and on the committed library (`signoff/dapwis-library.toml`) |

`.ci/run` installs what it uses and calls `make test`. It prints the CI wall time at the end.

The machine must provide ngspice, OpenSTA (`sta`), Yosys, Python 3.11 and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, which `make test` prints.

## Flow

Each stage reads what the stage before it left in `build/` and can be run alone, for example `.venv/bin/python -m dapwis run --stages liberty`. The ngspice stages run the decks of all cells in one pool, print how many decks are done on one updating line, and print each deck's time with `--verbose`. A stage runs about three decks a worker, shared out among its arcs, polarities and side states by their number of points (one deck a worker for the output width trials, which are single transients). Every stage writes the folder and time of each of its decks to `build/runs/records/STAGE.json`.

The decks load a copy of the kit's model section rather than `libs.tech/combined/sky130.lib.spice` itself. The first stage that runs ngspice writes `build/models/tt.lib.spice`, the section that `flow.toml` names, with its own `.param` lines, in which the FET model file (`fet_models` in `flow.toml`) is inlined and cut to the subcircuits that the kit's standard cells call, `nfet_01v8` and `pfet_01v8_hvt`, with every subcircuit that those name. The other model files keep their kit paths, and the copy is cut again from the kit's file at every build. We keep the copy because loading the whole section dominates a short deck. The inverter deck of `test_trimmed_models_same_inverter_delay`, run three times each with `/usr/bin/time ngspice -b` on 2026-12-23 with no other load on the machine, took 1.7 to 2.3 s through the kit's section and 0.11 to 0.13 s through the copy. `dapwis --jobs 8 run --set ci` on the code of commit 350c5eb wrote every result file of the `tt` folder and the Liberty byte for byte as the fresh-clone CI of commit 2769830 had. `test_trimmed_models_same_inverter_delay` compares an inverter's delay at `tt` through both, and `test_trimmed_mismatch_models_same_draws` compares the delays of five inverters under mismatch with one seed through the kit's `tt_mm` section and through its copy. They agree to the printed digits, so the Monte Carlo decks can load the copy of `tt_mm` as well. The decks that check a measurement by a second simulation (the tmpw ladder, the output width on a saved waveform and the small-signal capacitance) load the kit's section itself.

| stage | writes | ngspice |
|---|---|---|
| netlist | `build/netlists/CELL.spice` (the kit subcircuit, unchanged) and `CELL.json` (pins, area from the kit LEF) | no |
| arcs | `build/tt/CELL/arcs.json`: timing arcs and side states from the kit Liberty function | no |
| nominal | `nominal.json`: delay and transition tables on the base grid and on each arc's refined axes, pin capacitance, maximum load, DC switching level | yes |
| pulse | `pulse_train.json`: tmpw by bisection at the 16 or 20 training points of each table and the points that sequential design adds, and the last fit at every point that sequential design may add | yes |
| width | `width_train.json`: tmpw by bisection at the 32 slews and loads of each output width table, and output widths at its 120 training points | yes |
| fit | `pulse_tables.json`: the tmpw and output width tables from their surrogates, on their own refined axes, and tmpw and two output widths at every slew and load that the width refinement adds | for added points only |
| liberty | `build/lib/tt/dapwis__tt_025C_1v80.lib` | no |

The configuration is `flow.toml`. It names the kit, the CI and library cell sets, the grid, the deck steps and the bisection counts, and it lists the cells, arcs and tables left out of the library. The cell sets are these.

| set | cells | tables |
|---|---|---|
| CI (`make test`) | dlygate4sd3_1, dlymetal6s4s_1 | delay, transition, tmpw and output width |
| | inv_1, buf_1, nand2_1 | delay and transition, and function |
| library (`make library`) | dlygate4sd3_1, dlymetal6s4s_1, clkdlybuf4s50_2, a21oi_2, mux2i_1, xor2_1, inv_1, buf_1, nand2_1 | delay, transition, tmpw and output width, and function |

The support cells need no more than their function and delay tables for Yosys to map a design, so CI builds no pulse tables for them (`[cells.nldm_only]` in `flow.toml`). xor2_1 is not in the CI sample, for the time it would take (see below). The library holds 30 of the 36 tmpw tables of the nine cells and 3 of their 36 output width tables. The other tables are left out, and `signoff/pending` lists each one with the points where it misses. These figures come from the whole held-out sets of the library build that `make library` made on commit 76a5765 (`doc/results.md`, The library on the light-offset forms), and for dlygate4sd3_1 `pulse_width_out_high`, which came back in, from the whole held-out set of the two-cell build of commit 5def464 (`doc/results.md`, The CI cells). The accuracy bounds are in `spec/accuracy.toml`, a locked copy of the specification.

### Committed Liberty

Two generated libraries are committed, and the first line of each names the command that wrote it.

| file | cell set | rewritten by | signed off by |
|---|---|---|---|
| `liberty/dapwis__tt_025C_1v80.lib` | library | `make library`, or for the CI sample's pulse cells alone `make library-cells` | `signoff/dapwis-library.toml` |
| `liberty/ci/dapwis__tt_025C_1v80.lib` | CI | `make ci-liberty`, the build of `make test` followed by a copy of its Liberty | `signoff/dapwis.toml`, as `[[rebuilt]]` |

`make library-delays` runs the nominal stage of the library set and puts its delay and transition tables, on their refined axes, into the committed library in place of theirs, and the library's first line then says so. Its pulse tables stay as they are. They were fitted on the delays at the base grid points, so the command refuses a table whose base values, or a cell whose maximum load or pin capacitance, differ from the new build's in the written digits.

`make library-cells` builds the CI sample and puts the blocks of its pulse cells, dlygate4sd3_1 and dlymetal6s4s_1 with their templates, into the committed library in place of theirs, and the library's first line then says so. It serves a change that moves only those cells' tables between library builds. signoff's rebuilt check compares the committed CI sample with the Liberty that CI has just built, and fails when a figure differs by more than 1% or 0.5 ps. A change to the flow that moves a table must therefore rewrite both files and commit them with the change. `tests/test_committed_libraries.py` holds the two files to each other: every delay, transition and pulse table of a cell that both hold must be equal, and a pulse table may stand in one file only where the other set builds its cell with delay tables only.

## Measurements

- Thresholds, units and slew derate come from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` at run time and are written unchanged into our header.
- The input is an ideal ramp whose 0 to 100% time r is the table slew over 0.6, and the load is an ideal capacitor.
- The slew axis has 8 points from 10 ps to 1.5 ns. The load axis has 8 points from 0.5 fF to the cell's maximum load, the load at which the output transition reaches 1.5 ns with a 10 ps input.
- The delay and transition tables of each arc then refine these axes. The nominal stage simulates the geometric midpoint of every interval on every grid line of the other axis, and where linear reading between the interval's ends misses the simulated value of one of the arc's four tables by more than half of the bound, the midpoint joins that axis of all four tables. This repeats until no interval needs a point, or an axis has gained 8 points (`added_points` in `flow.toml`), in which case the stage prints the interval that still needs one. The bound is signoff's, 5% or 2 ps, whichever is larger, read from `signoff/dapwis.limits.toml`. The template of a cell keeps the 8-point axes, each delay and transition table writes its own `index_1` and `index_2`, and the pulse tables start from the 8-point base grid.
- An input pulse has its width w between its 50% crossings. A pulse narrower than the ramp is a triangle with the same slopes, which peaks at (1 + w/r)/2 of the swing. The same triangle continues below zero width, and at w = -r the input stays flat.
- tmpw is found by bisection on the signed width, and tmpw is the upper end of the final bracket. The ends of every bracket lie on a lattice of multiples of its final width δ, and every bracket is δ times a power of two wide. Every midpoint is then on the lattice, the final bracket is one lattice cell, and two bisections of one point from different starting brackets end in the same cell. δ is 0.2 ps for the tmpw tables and 0.025 ps for the tmpw that places an output width point. Every bracket is halved a fixed number of times, computed from its width before the deck runs, and a point whose final bracket is not one cell stops with its values printed.
- Where the flow already expects a value t, the bracket spans t ± m with m = max(0.1 |t|, 10 ps). Its lower end is the lattice end at or below t − m, and its upper end is the first one at or above t + m that keeps the width a power of two times δ. The lower end may lie below the flat input and is then simulated as the flat input, so a lower end there that passes stops the point as the flat input would. This holds in verify (the written table, or the fit of a left-out table), in the later rounds of sequential design (the current fit) and for the tmpw points of the output width tables (the last fit of the tmpw table's sequential design). Both ends are simulated first. A lower end that passes becomes the upper end, and the lower end moves down by the bracket's width. An upper end that filters becomes the lower end, and the upper end moves up by the same width. A move keeps both ends on the lattice. After three moves the point is bisected again from the full bracket, so a table that is far off is measured and reported as a miss.
- The full bracket serves the first training points and the fallback. Its lower end is the lattice end at or below the flat input, which must filter, and a point where it does not stops with its values printed. Its upper end is the first lattice end at or above twice the arc delay plus the ramp. While that end filters, the bracket moves up to start there with twice the span, at most three times.
- Where an arc has several side states, each is simulated. The delay tables keep the slowest state at each point, and the tmpw tables keep the state that needs the widest pulse, since a pulse narrower than that can be lost in some state. The surrogate takes the switching level of the state that holds the pulse beyond it for the shortest time, the highest level for a high pulse and the lowest for a low one. The maximum load is the least over all arcs and states.
- Every deck loads the models once and runs its points in a `.control` loop with a fixed count. ngspice runs with one thread. The pulse decks limit the time step to 2 ps, and the nominal decks to a twentieth of the shorter of the ramp and the expected transition, held between 1 and 3 ps. `doc/step_study.md` gives the study that chose both.

### Signed tmpw

tmpw is a signed width, held in the tables as negative setup and hold values are. A negative tmpw means that a pulse whose peak stays below 50% of the swing still propagates, which happens at slow slews on a cell that switches below 50% for a high pulse, or above 50% for a low pulse. A reader who needs a width takes max(0, tmpw). The library header states this in the user attribute `tmpw_sign`, declared with `define()`.

## Surrogate

Each pulse table starts from a base grid, on which the surrogate is first trained. The delay cells' tables take the 8 by 8 base grid of their delay tables and train on 16 of its 64 points, on which each slew index and each load index appears exactly twice, with the four corners among them. The single- and two-stage cells (the families in `[pulse.twenty_point]` of `flow.toml`) train on 20 points, which is more than a quarter of 64, so their tables get a base grid of their own, 9 slews by 9 loads geometric over the same ranges, chosen before any fit. On it every slew gets one light and one heavy load, every load index appears twice, and the two slowest slews get one more load in the middle of the axis. The fit stage refuses a first design that exceeds a quarter of its base grid, whatever refinement adds later. It fits τ, the time that the input pulse spends beyond the cell's DC switching level f, which is tmpw + (1 − 2f) r for a high pulse and tmpw − (1 − 2f) r for a low one, and writes tmpw back from τ with no clamp. τ joins a light-load level with a heavy-load line in the delay that the load adds to the leading output edge, taken from the nominal tables, through a softplus knee. The level, the line's offset and the knee width are smooth functions of the ramp, so the surrogate can be evaluated between grid slews. In four of the nine candidate forms the level is a line in ln r that bends from flat to a slope, since the light-load τ of the delay cells is flat at fast ramps and grows as a power of the ramp at slow ones. Two more candidates, the single-stage forms, serve arcs whose pulsed input drives the output stage directly. It writes tmpw as the leading edge's delay from the nominal tables plus an offset and a share of the ramp. The share blends from the quasi-static f − 0.5 (0.5 − f for a low pulse) to a fitted share along ln(T / r), T being the leading output transition at the fastest slew and the same load, since at heavy loads the output only integrates the pulse's charge. The second single-stage form also fits the share at slow ramps and light loads, which may then lie below the quasi-static one, as it does where the pulsed input's pFET sits between the rail and a middle node of a stack. Two more single-stage forms give the light-load level an offset of its own, e_L. On a transistor stack the light-load level lies above the heavy-load line at fast ramps and below it at slow ones, and with one offset shared by both the difference between them keeps its sign. The light-load level is then −s/2 + e_L, s being the signed shift (1 − 2f) r of a high pulse or −(1 − 2f) r of a low one, so that it starts from the quasi-static share of each polarity, and the second of the two also fits the share as above. Three concave-knee forms write the light-load branch as a + s · d · ln(1 + D / d), D being the delay that the load adds and d a fraction of the ramp between 0.02 and 5 that is smooth in slew. On a two-stage arc at slow slews the first stage's internal node stops short of its rail at tmpw over a widening range of loads, so τ against D bends over before the heavy-load line takes it, which a light-load line convex in D cannot follow. Their sizes for a, s, d, c and w are 4/2/2/3/1, 4/2/2/3/2 and 4/3/3/4/2, w relative to a. They are offered to the single- and two-stage families only. Offered to the delay cells in the build that `make ci-build JOBS=2` made on commit 71f412a, leave-one-out chose the 4/3/3/4/2 form for dlygate4sd3_1 `tmpw_high`, and that table missed at an off-grid point by 1.20 of the bound in `dapwis verify pulse --set ci` on that build, where the convex choice passes. The model is chosen among the thirteen or sixteen by leave-one-out error on the training points alone, table by table. The score leaves out the folds of the table's four corners. They are always training points, so the table never extrapolates beyond them, and a fold that drops one tests only that extrapolation. The tables hold the measured values at the training points and the predictions elsewhere.

Sequential design then adds training points. The pulse stage fits each table, computes the jackknife spread of its leave-one-out fits at every base grid point and at the midpoints of its intervals along every grid line, and measures the most uncertain point of each of up to four slew rows where that spread is at least 0.3 of the bound. A training point off the base grid joins the table's own axes. This repeats for up to four rounds (`[pulse]` in `flow.toml`). The training points of a table must stay within a quarter of its final grid, which is known only after refinement, so the fit stage drops the last round of a table that exceeds it and fits that table again.

After the fit, each table's axes are refined. The surrogate is evaluated at the geometric midpoint of every interval, on every grid line of the other axis, with delays from nominal decks run at those points. Where linear interpolation between the surrogate's values at the interval's ends misses it by more than half of the bound, the midpoint joins that table's axis. The ends are read from the surrogate even at a training point, whose table value is the measured one. A training point that lies off the surrogate would otherwise draw every later midpoint toward itself. In the build of `python -m dapwis --jobs 8 run --set library` on commit 760ab5a, a21oi_2 A1 `tmpw_high` spent six of its eight added loads within 1.1% of one base load in this way, and verify refused the off-grid point that then fell in one of those intervals. This repeats until no interval needs a point, or an axis has gained 8 points, in which case the fit names the interval that still needs one. Each pulse table writes its own `index_1` and `index_2`.

### Output pulse width

Each timing group also gets `pulse_width_out_high` and `pulse_width_out_low`, the output pulse width for an input pulse of each polarity. Their base axes are the slew (indices 0, 2, 5 and 7 of the slew axis), the load, and the input width above tmpw, u, 15 points geometric from 5 ps to twice the cell's largest delay, which are the 8 points of the first axis and their geometric midpoints. The output pulse has the input's polarity on a positive unate arc and the other one on a negative unate arc.

- The width stage bisects tmpw at all 32 slews and loads of the table, around the pulse stage's last fit where it has one there, to a final bracket of 0.025 ps. Just above tmpw the output width moves by up to 25 ps per ps of input, so the 0.2 ps of the tmpw tables would move a point at 5 ps by up to 0.6 of the bound. It then drives input widths of tmpw plus u through a second deck, `width.sp`, that shares the pulse source with the first, in the side state that tmpw kept. The output width is the time between the two 50% crossings of the output. A width trial that is filtered, that does not return to rest or whose transient stops early stops the point with its values.
- The training design puts the smallest width, 5 ps, at every slew and load of the base grid, and more widths by family, as indices of the 15-point axis. The widths below are turned up by one index where the slew index plus the load index is odd, so that neighbouring sites see different widths, and the largest width never takes a point. Each design holds 120 of the 480 base points, and the fit takes any design that holds the smallest width at every slew and load and stays within a quarter of the base grid.

| family | slews | loads 0 and 1 | loads 2 and 3 | loads 4 and 5 | loads 6 and 7 |
|---|---|---|---|---|---|
| delay cells | the two fast ones | 2, 5 | 2, 5 | 3, 7 | 3, 7 |
| delay cells | the two slow ones | 2, 4, 7 | 2, 4, 7 | 2, 5, 8, 11 | 2, 5, 8, 11 |
| single- and two-stage, design `narrow` | all | 2, 4 | 2, 4, 7 | 2, 5, 8 | 2, 5, 8 |
| single- and two-stage, design `wide` | all | 2, 5 | 2, 5 | 2, 6, 10 | 2, 5, 8, 11 |

- `[pulse] width_design` in `flow.toml` names the single-stage design, which `dapwis study width` chose on cells outside the library (`doc/results.md`).
- For long pulses the output width is u + T, where T is tmpw plus the trailing output edge's delay less the leading one's, from the nominal tables. The fit writes the output width as F (u + T), and every slew and load of the base grid enters the fit as F = 1 at 1.5 times the largest width, beyond the axis and with no simulation, so that the largest width stays an ordinary held-out point. ln F is a Gaussian process with a Matern 3/2 kernel and a prior mean of 0, so that away from the training points it returns to the long-pulse line. Its features are ln r, the logs of both output transitions, ln (5 ps + T), the knee ln(−ln F) at 5 ps, which is measured at every base slew and load, and the width in one of three variants: ln u, ln u with ln(u / (t_lead + T)), or ln(u / (t_lead + T)) alone, t_lead being the leading output transition. The variant is chosen by leave-one-out on the training points. A fold that leaves out a point at 5 ps also takes its site's knee from a second process fitted to the other sites' knees, which gives the knee at slews and loads off the base grid as well.
- All three axes are then refined as the tmpw tables' axes are, the width axis included, with nominal decks' delays and transitions at every added slew and load. Refinement proposes midpoints from the surrogate, where the knee between measured sites comes from the knee process, and that process can be several times the split margin off. So the fit stage measures every slew and load site that a round adds before the next round. It bisects tmpw there to 0.025 ps with the bracket centred on the tmpw read linearly from the measured placements of the neighbouring sites, and measures the output width at the probe widths, indices 0 and 2 of the base width axis, in the side state that tmpw kept. A new site whose measured widths miss the linear reading of its measured neighbours by more than half the bound splits the intervals beside it. Then the table is fitted again with every measured site, its knee measured, and the rounds go on until no interval needs a point. Between measured sites the surrogate reads tmpw linearly from their placements rather than from the tmpw table's model, whose own error would look like a bend at every midpoint, and the refits keep the variant that leave-one-out chose on the base design. The slew and load axes gain at most 12 points each and the width axis at most 8, and the fit prints each interval that still needs a point at the cap. In the CI build that `make ci-build JOBS=4` made on commit 5def464, both of CI's width tables reached the cap on both axes with all 288 added sites measured, and 21 intervals of dlygate4sd3_1 `pulse_width_out_high` and 30 of dlymetal6s4s_1 `pulse_width_out_low` still needed a point. The width axes gained none. A site's tmpw enters only the width model's column T, never a tmpw table.
- The measured points stay within a quarter in each part of the grid. The base design holds 120 of the 480 base points, and each added site holds 2 of its 15 widths, so the share cannot creep up however far refinement goes. The fit refuses a table that breaks either limit and prints the counts.
- CI builds only the output width tables whose tmpw table is in its library, since a width table is written only beside it. `make library` builds the others and keeps their rows, and a CI verify prints that their listed misses are measured there.
- The tables hold the measured values at the training points. A width table is written only with the tmpw table of the same polarity, since a reader looks it up at w − tmpw.
- Liberty has no variable for a pulse width in a timing table. The template names the third axis `input_noise_width`, the variable of the noise tables, and each group's `width_axis` attribute and the header's `pulse_width_lookup` attribute, both declared with `define()`, say that it holds the width above tmpw and how to look the table up. `pulse_width_lookup` also gives the reader's sensitivity just above tmpw, where the output width grows as the square root of u.

## Checks

The checks are the package `dapwis/verify/`, one module per check (`pulse`, `nominal`, `limits`, `map`) over a shared read-back of the written Liberty (`readback`), its interpolation and the result cache.

`dapwis verify pulse` reads the written Liberty back and compares each tmpw table with direct ngspice bisection. It judges a table at its held-out grid points, at seven off-grid points at 0.3 and 0.7 of an interval of the table's final axes, and at the review points in `tests/cases/review_points.toml`. An output width table is judged the same way at its held-out points and at six off-grid points, two in the first, two in a middle and two in the last interval of each of its three axes. It also gets one off-grid point in every interval of its width axis that begins at index 4 or later, at 0.3 of an interval with an even index and 0.7 of one with an odd index. A low pulse at heavy load clips onto the long-pulse line there, and linear reading between far-apart widths can miss it. The slews and loads of these points take the seven off-grid positions of the tmpw tables in turn. A width axis of fewer than 6 points has only the six. At each point verify bisects tmpw at that slew and load and then measures the output width of a pulse that much wider than tmpw, in the side state that tmpw kept. CI takes a fixed, evenly spread subset of 16 held-out points a table, and `--set library` takes all of them. The bound is 5% or 2 ps, whichever is larger. Verify fails:

- when a point misses the bound,
- when it compared no point at all,
- when a held-out point is a training point that the fit recorded,
- when an off-grid point lies within 1% of an index value of its table,
- when an arc that a cell's function implies has no timing group and no listed exclusion,
- when a left-out table's row in `signoff/pending` has gone stale,
- when a `pulse:` row names a table that stands in the Liberty or is not left out by `flow.toml`,
- when a review point names no configured cell, or no pulse table of a cell in the set,
- when points are still unmeasured after four collecting passes.

A table that misses is left out of the library and listed in `signoff/pending` with its count of misses, the run that measured it and the points that missed with their table and ngspice values. Every `pulse:` row is read whole on every run, in CI as well, and a row whose count, run, bound or points do not parse fails verify with the row named. Verify measures the listed points again on every run and fails when one of them now meets the bound, when its error or its ngspice value has moved by more than one bisection step, or when its table value has moved by more than the row's rounding to three decimals. A row gives its points to six digits, so a coordinate within half a unit of the sixth digit of an index value is read as that index value, and a point at the end of an axis is not taken for one outside it. With `--set library` it also measures a left-out table's whole held-out set and prints the row that should stand. It fails when that run finds other misses than the row lists, to six digits, another count of misses or points, or no miss at all, in which case the table goes back in. A left-out output width table is first judged on the held-out points of its base axes and its off-grid points, and only a table with no miss there is measured on the points that refinement added. The width tables of the library build of issue 20 held 1053 to 2520 points each.

An output width table whose tmpw table is left out stays out with it, since a reader looks it up at w − tmpw, and its row begins "left out with its tmpw_high table, which misses" (or `tmpw_low`). It is measured as the other width tables are, each point at the tmpw that ngspice bisects there, and its row gives the count of that run, which may be 0. A row whose whole set has not been measured yet says so and lists the points of its earlier row, and a whole-set run then fails on it.

Verify keeps its ngspice results in `build/verify/pulse/`, keyed by the netlist text, the filled-in single-point decks (with the paths of the models and the netlist replaced by names), a hash of the models file, the seed and the point. A second run on an unchanged netlist and deck starts no ngspice, even from a copy of the project in another folder.

`dapwis verify nominal` reads the written delay and transition tables back and compares them with direct nominal ngspice runs between their grid points, on each table's own axes. It measures the geometric midpoint of every slew interval at every load, of every load interval at every slew and of every cell of the grid, and four more slews inside the last slew interval, at 1/6, 2/6, 4/6 and 5/6 of it on the geometric scale, at the four lightest loads. The last slew interval is the widest on the linear scale that an STA tool reads, and the falling delay of an inverting arc bends most there at light loads. It also measures the points in `tests/cases/delay_points.toml`, where the tables of commit b66f4be, before the nominal stage refined its axes, missed. The bound is signoff's, 5% or 2 ps, whichever is larger. The check fails on a point beyond it, on a missing or garbled table or delay point, on a delay point outside its table, and when it compared no point. It writes every point to `build/verify/nominal.json`. `make library` and `make library-delays` run it on the library at all these points. CI runs it on the CI sample at the cell centres, in the last slew interval and at the delay points only, since the midpoints on the grid lines are the points that the nominal stage's last round simulated and found within half the bound.

`dapwis verify limits` reads the Liberty back and checks `max_capacitance` by a second route: the written transition table at the smallest slew, read at the written maximum load, must give the header's 1.5 ns within 2%.

`dapwis verify map` runs Yosys (`synth/map.tcl`) on a small design, a delay chain feeding an and-or-invert, a multiplexer and an exclusive or (`synth/chain.v`), maps it with `abc -liberty` onto the written library, and fails on an ABC error or on any cell left unmapped to the library. A library of delay cells alone fails it, since they are all buffers.

## Report

`dapwis report` reads the kit reference that signoff writes for the committed library (`build/signoff/dapwis-library/models/reference.tt.csv`) and the last `dapwis verify pulse` results (`build/verify/pulse.json`). It prints the median error of each cell's delay and transition tables against the kit's tt tables, a histogram of all those entries, and the worst held-out point of each pulse table in the library. It is a summary and gates nothing. A negative kit delay, which a fast input gives on some inverting arcs, is compared by its size.

## CI time on two cores

CI must end within 45 minutes on two cores, and before Monte Carlo joins it should end within 40. These are the times of one run of `.ci/run` from a fresh clone with an empty HOME under `taskset -c 0,1`, on commit f6bdb03, while a final-grid study ran on the other six processors for about its first ten minutes. It was green, with SIGNOFF PASS on both configurations and the rebuilt check passing.

| part | wall time on 2 cores |
|---|---|
| pytest (507 tests) | 62 s |
| nominal, 5 cells | 65 s |
| pulse, tmpw training with sequential design, 4 tables | 155 s |
| width, tmpw at the base sites of 2 width tables and their training widths | 60 s |
| fit of the tmpw tables, with their refinement (857 nominal points) | 107 s |
| fit of the 2 output width tables, with 576 added sites measured in 3 rounds and 1187 nominal points | 638 s |
| pip install, `dapwis verify pulse --set ci` (129 points simulated), the other checks and both signoff runs with three fault copies | about 130 s |
| whole CI | 1215 s |

The fresh-clone CI of commit cb93390, which refines the delay tables' axes and runs `verify nominal`, took 2933 s under `taskset -c 0,1` while a second fresh-clone CI ran on the other six processors for its first 1533 s. It was green, with SIGNOFF PASS on both configurations. Its nominal stage took 339 s with the 1341 points of the delay tables' refinement, and `verify nominal` simulated 599 points. The stages that the change left alone took about twice their times above (pytest 144 s, pulse 360 s, width 119 s, the output width fit 1332 s), so that run does not show the cost of the change alone. It is over the 45 minutes, and `signoff/pending` holds the row `brief:ci:two_core_time` until a run with the other processors idle is made.

The run of commit 77dac19, with the same build and studies on the other six processors throughout, took 2226 s, 1437 s of it in the width tables' fit. Load on the other processors slows a 2-core run that much, so the figures above are the ones to plan with.

The measured sites of the output width refinement take about half of CI, since both of CI's width tables reach the cap of 12 added slews and 12 added loads, 288 sites each. CI builds only the width tables whose tmpw table is in its library. The run before the sites were measured, on commit d6d22c3 with nothing else running, took 1457 s, with 121 s for the width tables' fit and refinement.

The first run with the trimmed models, on commit 350c5eb, took 1252 s under `taskset -c 0,1` while a second fresh-clone CI ran on the other six processors. The run before the trimmed models, on commit 18b69d8, took 2334 s, with pytest 213 s, nominal 225 s, pulse 566 s, width 323 s, fit 557 s and faults 167 s. The whole saving is the models' load in each deck, and the CI build of the trimmed models gave the same result files and Liberty byte for byte.

xor2_1 is not in the CI sample. A run with it, as delay tables and function only, on commit "Record the whole make library run and the other output width forms tried", took 520 s for the nominal stage instead of 240 s and was stopped there. With the other stages as above, CI would end about 2 minutes below the limit, and the pytest stage of those two runs alone differed by 65 s (155 and 220 s).

## Library build time

`make library` from a fresh clone with an empty HOME, on all 8 processors of the machine, gave these times on commit 76a5765. Short unit test runs ran beside its build, and the cost study on two processors beside its verify.

| part | wall time on 8 cores |
|---|---|
| nominal, 9 cells | 185 s |
| pulse, tmpw training with sequential design, 36 tables | 2415 s |
| width, tmpw at the width sites and the width trials, 36 tables | 927 s |
| fit of the tmpw tables, with their refinement | 923 s |
| fit of the output width tables, with their refinement | 548 s |
| `dapwis verify pulse --set library`, until it stopped | about 3200 s |
| whole command | 8258 s |

That run stopped in verify. A deck of 1470 output width trials held a vector longer than ngspice's `compose` takes, and the verify decks are now split so that no vector holds more than 997 values (`dapwis/decks.py`). The verify run again on the same build, with the split, took 403 s from the points already stored in `build/verify/`. The rows of `signoff/pending` were then rewritten from that run, and the whole-set measurement of the seven output width tables whose tmpw table had gone back in took another 1655 s for 13939 points. A fresh run of the whole command would therefore spend about as long in verify as in the build. The command has not yet passed as one run from a fresh clone.

## Design studies

`dapwis study grid CELL...` measures every grid point of every tmpw table of kit cells outside the library, and `dapwis study surrogate CELL...` fits those tables as the fit stage does on its first design, with every candidate that the flow offers the cell's family, without the concave knees, and with the candidates before the light offset, and reports the error at every point it did not train on. The five earlier forms were compared on such cells. The bent forms and the sequential design were chosen on the held-out measurements of the three library delay cells, as `doc/results.md` says. `dapwis study width CELL...` measures the output width at every slew, load and width of the output width tables' base grids of such cells, with the width stage's placement, and fits each table with its family's design, both single-stage designs for a single- or two-stage cell. It reports for each width variant its leave-one-out score and its misses at the points outside the design, the totals of the variant that leave-one-out chose, and the single-stage design that the rule in `doc/results.md` chooses. The studies treat the families in `[study]` of `flow.toml` as single- and two-stage families beside those of the library. `dapwis study --final width CELL...` builds such cells with the flow's own stages, the width refinement that measures every added site included, measures the output width at every point of each width table's final grid, and judges the new method and the refinement before it at the points that the fit did not measure. `--again` judges the stored grids again without measuring, and `--built` measures the final grids of cells that the same command has built already. On an arc with several side states the study bisects tmpw again to learn the kept state, and its trials take that tmpw, which may lie one 0.025 ps cell from the flow's placement. The options go before `width`. `dapwis study step` compares deck step settings against a 1 ps reference. `dapwis study cost` bisects the CI verify points of every tmpw table in the library with the full bracket and with the bracket around the written table, times a bisection and a width trial at the CI verify points of every output width table, and sets each table's build cost from the run records (`build/runs/records/`) against measuring its final grid directly. `doc/cost_study.md` gives its figures.

## Results

`doc/results.md` gives the figures of the last builds with the commands that made them, `doc/step_study.md` the step study, and `doc/design_review.rst` the findings of the design reviews with what covers each. `signoff/pending` lists what is not met or not built yet, each with its reason.
