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

The study takes the CI verify points of every output width table of the same cells, 16 held-out grid points and the off-grid points, six and one in every width interval from index 4 up, as `dapwis verify pulse --set ci` chooses them for a table in the library. The table and its training design are read from the fit results, so a table left out of the Liberty counts as well, since its cost does not depend on its accuracy. Every point is bisected with the full bracket down to the width stage's final bracket of 0.025 ps, in all side states and in the same pool as the tmpw bisections. One output width trial then runs at the point's width above tmpw, in the side state that the bisection kept. A bisection's seconds are shared among its deck's points as for tmpw, and a trial's seconds are its deck's wall time shared among the deck's trials.

The direct cost of a width table is one bisection at every slew and load of its final grid and one width trial at every grid point. A grid of S slews, L loads and W widths costs S L times the mean bisection seconds plus S L W times the mean trial seconds, both means taken over the table's verify points.

The build seconds of a width table are its tmpw bisections and width trials in the width stage and at the sites that its refinement added in the fit stage, and half of its arc's nominal decks of the output width refinement. The study tells the decks apart by the label and folder name in the run records.

| record label | deck folder | counted for |
|---|---|---|
| `pulse train0` to `pulse train4` | `trainN_ARC_POLARITY_...` | the tmpw table |
| `refine nominal` | `nominal_ARC_...` | the arc's two tmpw tables, half each |
| `pulse width_tmpw` | `width_tmpw_ARC_POLARITY_...` | the output width table |
| `pulse width` | `width_ARC_POLARITY_...` | the output width table |
| `refine width_nominal` | `width_nominal_ARC_...` | the arc's two output width tables, half each |
| `fit width_site_tmpw` | `width_site_tmpw_ARC_POLARITY_...` | the output width table |
| `fit width_site` | `width_site_ARC_POLARITY_...` | the output width table |

Before the output width part was added to the study, the width refinement's nominal decks were labelled `refine nominal` like the tmpw refinement's. The decks and their results are unchanged, only the folder name and label differ. The study stops on the records of such a build, since it would count those decks in the tmpw tables' build seconds and none in the width tables'. On newer records it prints a line naming any width table whose arc has no width refinement deck.

Python fitting time is in no figure of the study.

## Figures

The figures below are from `python -m dapwis --build build-cost --jobs 8 study cost dlygate4sd3_1 dlymetal6s4s_1`, run on a CI build that `python -m dapwis --build build-cost --jobs 7 run --set ci` had just made on the tree of commit 16df645, whose records give the width refinement's decks their own label. The build and the study shared the 8 processors with a fresh-clone `.ci/run` of that commit, so the seconds carry that load and are a guide, not a measurement of one deck alone. The transients a point do not depend on the load.

### Narrow against full bracket

| table | points | transients a point, full | transients a point, narrow | seconds a point, full | seconds a point, narrow | largest difference |
|---|---|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 24 | 16.0 | 10.8 | 5.37 | 4.34 | 0.000 ps |
| dlymetal6s4s_1 `tmpw_low` | 23 | 15.5 | 10.8 | 7.67 | 2.96 | 0.000 ps |

The narrow bracket takes 10.8 transients a point on average over the 47 points, against 15.5 to 16.0 for the full one. Every point gave the same tmpw with both brackets, since both lie on one lattice of 0.2 ps cells and halve down to the same cell.

### What the surrogate saves

A ratio of build over direct seconds below 1 means that building the table from training points, refinement and the surrogate took less simulation than measuring every point of its final grid would have.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 261 | 168 | 903 | 0.29 |
| dlymetal6s4s_1 `tmpw_low` | 275 | 110 | 844 | 0.33 |

The output width tables' verify points cost the following.

| table | points | bisection transients a point | bisection seconds a point | trial seconds a point |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 22 | 19.1 | 4.42 | 0.841 |
| dlygate4sd3_1 `pulse_width_out_low` | 22 | 19.1 | 5.74 | 0.630 |
| dlymetal6s4s_1 `pulse_width_out_high` | 22 | 18.5 | 5.18 | 0.557 |
| dlymetal6s4s_1 `pulse_width_out_low` | 22 | 18.5 | 4.90 | 0.547 |

Every width table's final grid is 12 slews by 16 loads by 15 widths, 2880 points.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 391 | 2880 | 3272 | 0.12 |
| dlygate4sd3_1 `pulse_width_out_low` | 418 | 2880 | 2918 | 0.14 |
| dlymetal6s4s_1 `pulse_width_out_high` | 280 | 2880 | 2599 | 0.11 |
| dlymetal6s4s_1 `pulse_width_out_low` | 344 | 2880 | 2518 | 0.14 |

A tmpw table costs about a third of measuring its final grid, and an output width table about an eighth, refinement's nominal decks included. The width tables gain more because their grids are large and a width trial is one transient, while a direct grid still needs a bisection at each of its 192 slews and loads. The study has not been run on the library build with these labels, whose records were written before the width refinement had a label of its own.

## Figures with the knee measured at every added site

The figures below are from `python -m dapwis --jobs 4 study cost` on the CI build that `make ci-build JOBS=4` made on the tree of commit 5def464. CI now builds only the two width tables whose tmpw table is in its library. Two other runs shared the 8 processors during both the build and the study, a final-grid study with 4 workers and a two-cell build and verify with 4 workers, so every second here is longer than on an idle machine. Build and direct seconds were both taken under that load, at different moments, and the ratios are less certain than those above.

| table | points | transients a point, full | transients a point, narrow | seconds a point, full | seconds a point, narrow | largest difference |
|---|---|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 24 | 16.0 | 10.8 | 3.32 | 0.95 | 0.000 ps |
| dlymetal6s4s_1 `tmpw_low` | 23 | 15.5 | 10.8 | 1.59 | 1.75 | 0.000 ps |

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 187 | 168 | 558 | 0.34 |
| dlymetal6s4s_1 `tmpw_low` | 244 | 110 | 175 | 1.40 |

| table | points | bisection transients a point | bisection seconds a point | trial seconds a point |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 32 | 19.2 | 1.83 | 0.216 |
| dlymetal6s4s_1 `pulse_width_out_low` | 32 | 18.5 | 3.79 | 0.238 |

Both width tables reached the cap of 12 added slews and 12 added loads, so their final grids are 16 slews by 20 loads by 15 widths, 4800 points, with 288 added sites measured.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `pulse_width_out_high` | 1252 | 4800 | 1619 | 0.77 |
| dlymetal6s4s_1 `pulse_width_out_low` | 1052 | 4800 | 2356 | 0.45 |

Measuring every added site raised a width table's cost from an eighth of its direct grid to a half or more, and most of it is the 288 sites' bisections. For dlymetal6s4s_1 the full bracket took fewer seconds a point than the narrow one although it needs more transients, so the load distorted that figure, and the `tmpw_low` ratio above 1 is not a measure of the method.
