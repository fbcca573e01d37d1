# Bracket cost study

A tmpw bisection costs one transient per trial, and most of CI's ngspice time goes into bisections. We bisect in a narrow bracket wherever the flow already expects a value, and `dapwis study cost` measures what that saves and what it changes. The same study sets the ngspice seconds that each tmpw table and each output width table took to build against the cost of measuring its final grid directly.

## Method

### Narrow against full bracket

`dapwis study cost CELL...` takes the CI verify points of every tmpw table of those cells in the written library. These are 16 held-out grid points spread evenly over the table, the seven off-grid points and the review points, as `dapwis verify pulse --set ci` chooses them. Every point is bisected twice in one pool of decks, once with the full bracket and once with the bracket around the table's own value. For each table the study prints

- the transients a point for both brackets,
- the ngspice seconds a point for both brackets, which is each deck's wall time on its own processor shared among its points by their transients, model loading included,
- the largest difference between the two tmpw values.

### Build cost of the tmpw tables

The build seconds of a tmpw table are its training decks of every design round and half of its arc's refinement nominal decks, which the two polarities share, read from the run records in `build/runs/records/`. The direct cost is the final grid's point count times the full bracket's seconds a point.

### Build cost of the output width tables

The study takes the CI verify points of every output width table of the same cells, 16 held-out grid points and six off-grid points, as `dapwis verify pulse --set ci` chooses them for a table in the library. The table and its training design are read from the fit results, so a table left out of the Liberty counts as well, since its cost does not depend on its accuracy. Every point is bisected with the full bracket down to the width stage's final bracket of 0.025 ps, in all side states and in the same pool as the tmpw bisections. One output width trial then runs at the point's width above tmpw, in the side state that the bisection kept. A bisection's seconds are shared among its deck's points as for tmpw, and a trial's seconds are its deck's wall time shared among the deck's trials.

The direct cost of a width table is one bisection at every slew and load of its final grid and one width trial at every grid point. A grid of S slews, L loads and W widths costs S L times the mean bisection seconds plus S L W times the mean trial seconds, both means taken over the table's verify points.

The build seconds of a width table are its tmpw bisections and width trials in the width stage and half of its arc's nominal decks of the output width refinement. The study tells the decks apart by the label and folder name in the run records.

| record label | deck folder | counted for |
|---|---|---|
| `pulse train0` to `pulse train4` | `trainN_ARC_POLARITY_...` | the tmpw table |
| `refine nominal` | `nominal_ARC_...` | the arc's two tmpw tables, half each |
| `pulse width_tmpw` | `width_tmpw_ARC_POLARITY_...` | the output width table |
| `pulse width` | `width_ARC_POLARITY_...` | the output width table |
| `refine width_nominal` | `width_nominal_ARC_...` | the arc's two output width tables, half each |

Before the output width part was added to the study, the width refinement's nominal decks were labelled `refine nominal` like the tmpw refinement's. The decks and their results are unchanged, only the folder name and label differ. The study stops on the records of such a build, since it would count those decks in the tmpw tables' build seconds and none in the width tables'. On newer records it prints a line naming any width table whose arc has no width refinement deck.

Python fitting time is in no figure of the study.

## Figures

The figures below are from `nice -n 10 taskset -c 6,7 python -m dapwis --build BUILD --jobs 2 study cost dlygate4sd3_1 dlymetal6s4s_1 clkdlybuf4s50_2`. BUILD was a copy, without its deck folders, of the library build of commit 76a5765 made by `make library` in a fresh clone. The study ran on 2 processors beside that build's verify stage.

That build's records were written before the width refinement's decks had a label of their own. Its fit stage printed that it simulated 5447 nominal points for the tmpw tables and 6541 for the output width tables' refinement, over the whole library. The tmpw tables' build seconds below therefore include their arcs' share of the width refinement, and the width tables' build seconds hold the width stage alone, as the study's last line says.

### Narrow against full bracket

| table | points | transients a point, full | transients a point, narrow | seconds a point, full | seconds a point, narrow | largest difference |
|---|---|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 24 | 16.0 | 10.8 | 5.68 | 4.15 | 0.000 ps |
| dlymetal6s4s_1 `tmpw_low` | 23 | 15.5 | 10.8 | 6.24 | 5.15 | 0.000 ps |
| clkdlybuf4s50_2 `tmpw_high` | 23 | 16.0 | 11.4 | 7.49 | 4.96 | 0.000 ps |
| clkdlybuf4s50_2 `tmpw_low` | 23 | 15.9 | 11.0 | 6.51 | 5.08 | 0.000 ps |

The narrow bracket takes 11.0 transients a point on average over the 93 points, against 15.5 to 16.0 for the full one. Every point gave the same tmpw with both brackets, since both lie on one lattice of 0.2 ps cells and halve down to the same cell. The seconds a point fall by less than the transients a point.

### What the surrogate saves

A ratio of build over direct seconds below 1 means that building the table from training points, refinement and the surrogate took less simulation than measuring every point of its final grid would have.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 287 | 168 | 953 | 0.30 |
| dlymetal6s4s_1 `tmpw_low` | 300 | 110 | 687 | 0.44 |
| clkdlybuf4s50_2 `tmpw_high` | 310 | 130 | 974 | 0.32 |
| clkdlybuf4s50_2 `tmpw_low` | 323 | 156 | 1016 | 0.32 |

A tmpw table costs about a third of its direct measurement, and dlymetal6s4s_1's `tmpw_low` with its smaller grid a little under a half. These build seconds include the width refinement's share, so the tmpw tables' own cost is lower.

The output width tables' verify points cost the following.

| table | points | bisection transients a point | bisection seconds a point | trial seconds a point |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 22 | 19.1 | 7.22 | 0.491 |
| dlygate4sd3_1 `pulse_width_out_low` | 22 | 19.1 | 7.86 | 0.532 |
| dlymetal6s4s_1 `pulse_width_out_high` | 22 | 18.5 | 7.94 | 0.518 |
| dlymetal6s4s_1 `pulse_width_out_low` | 22 | 18.5 | 8.72 | 0.486 |
| clkdlybuf4s50_2 `pulse_width_out_high` | 22 | 18.8 | 7.10 | 0.535 |
| clkdlybuf4s50_2 `pulse_width_out_low` | 22 | 19.0 | 8.43 | 0.388 |

Every width table's final grid is 12 slews by 16 loads by 15 widths, 2880 points.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 151 | 2880 | 2801 | 0.05 |
| dlygate4sd3_1 `pulse_width_out_low` | 169 | 2880 | 3041 | 0.06 |
| dlymetal6s4s_1 `pulse_width_out_high` | 143 | 2880 | 3015 | 0.05 |
| dlymetal6s4s_1 `pulse_width_out_low` | 166 | 2880 | 3074 | 0.05 |
| clkdlybuf4s50_2 `pulse_width_out_high` | 167 | 2880 | 2905 | 0.06 |
| clkdlybuf4s50_2 `pulse_width_out_low` | 189 | 2880 | 2736 | 0.07 |

The width stage spends 5% to 7% of what measuring the final grids directly would cost. These figures leave out the width refinement's nominal decks, which this build's records count among the tmpw tables' decks. The run does not give their seconds apart, and a build with the new labels is needed to put them in.
