# Bracket cost study

A tmpw bisection costs one transient per trial, and most of CI's ngspice time goes into bisections. We bisect in a narrow bracket wherever the flow already expects a value, and `dapwis study cost` measures what that saves and what it changes.

## Method

`dapwis study cost CELL...` takes the CI verify points of every tmpw table of those cells in the written library. These are 16 held-out grid points spread evenly over the table, the seven off-grid points and the review points, as `dapwis verify pulse --set ci` chooses them. Every point is bisected twice in one pool of decks, once with the full bracket and once with the bracket around the table's own value. For each table the study prints

- the transients a point for both brackets,
- the ngspice seconds a point for both brackets, which is each deck's wall time on its own processor shared among its points by their transients, model loading included,
- the largest difference between the two tmpw values.

It then sets the ngspice seconds that each table took to build against the cost of measuring every point of its final grid directly. The build seconds are the table's training decks of every design round and half of its arc's refinement nominal decks, which the two polarities share, read from the run records in `build/runs/records/`. The direct cost is the final grid's point count times the full bracket's seconds a point. Python fitting time is in neither figure.

## Narrow against full bracket

These are the figures of `python -m dapwis --jobs 4 study cost` under `taskset -c 0-3`, run on the build that the two-core CI of commit "Rewrite both committed libraries and the rows of the left-out tables from a library build with the narrow bracket" had just made in its fresh clone.

| table | points | transients a point, full | transients a point, narrow | seconds a point, full | seconds a point, narrow | largest difference |
|---|---|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 24 | 16.1 | 10.8 | 5.17 | 3.60 | 0.141 ps |
| dlymetal6s4s_1 `tmpw_low` | 23 | 15.5 | 10.8 | 5.19 | 4.52 | 0.150 ps |

Every point lies within 0.15 ps of the full bracket, inside the 0.2 ps that both final brackets allow. The narrow bracket takes 10.8 transients a point on average over the 47 points, against 15.8 for the full one. No point needed a move and none fell back to the full bracket, so the count is two ends and the halvings. The halving count follows the bracket's width: 8 halvings for a tmpw near 250 ps, 9 near 480 ps and 10 near 850 ps, and the points averaged 8.8. Those counts are from the bracket of that run. Brackets now lie on a lattice of their final width and span a power of two cells, which can add one halving to a point, and the study has not been run again since. At least 10 transients a point is therefore what the rule gives at the 250 ps of a typical fast-slew point, and the slow-slew points with larger tmpw raise the average. The seconds a point fall by less than the transients, by 13% to 30%, since every deck pays about 6.6 s to load the models and the narrow decks hold fewer transients to share it.

A second run, `python -m dapwis --jobs 6 study cost dlygate4sd3_1 dlymetal6s4s_1 clkdlybuf4s50_2` on the library build of the same flow, gave 11.0 transients a point on average over the 93 points of the four tmpw tables in the library, and a largest difference of 0.150 ps.

## What the surrogate saves

The same run gave these build costs.

| table | build seconds | final grid points | direct seconds | build over direct |
|---|---|---|---|---|
| dlygate4sd3_1 `tmpw_high` | 227 | 154 | 796 | 0.29 |
| dlymetal6s4s_1 `tmpw_low` | 286 | 108 | 561 | 0.51 |

Building a table from training points and refinement's nominal points costs a third to a half of measuring its final grid directly. The library build's records give lower build costs for these two tables, since its refinement reused the nominal points that an earlier build had left in `refine_nominal.json`, and they are not quoted here.
