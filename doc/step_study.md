# Transient step study

The nominal and pulse decks limit the transient time step. A coarse step saves time, and it also moves the measured delays, transitions and tmpw. We chose the step of each deck by measurement against a 1 ps reference.

## Method

`dapwis study step` runs the CI cells, dlygate4sd3_1 and dlymetal6s4s_1, at five points of each grid: the four corners and the middle point (slew index 3, load index 3). At each point it measures the four delays and transitions with the nominal deck and tmpw for both pulse polarities with the pulse deck. Every setting below runs the same points, and all decks run in one pool.

A fixed setting is a step limit in ps. A rule `auto:N:M` takes the shorter of the input ramp time and the expected output transition, divides it by N, and holds the result between 1 ps and M ps. The expected transition is the nominal table's value for the pulse deck, and a value linear in the load, reaching 1.5 ns at the maximum load, for the nominal deck.

A setting is kept for the pulse deck when every tmpw lies within 0.2 ps of the reference. It is kept for the nominal deck when every delay and transition lies within 0.5% of the reference. Each deck takes the kept setting with the largest mean step.

## Results

These are the figures of one run of `.venv/bin/python -m dapwis --jobs 8 study step` on this repository's CI cells, on 8 cores. The deck time is the sum of the wall times of that setting's decks.

| step setting | mean pulse step (ps) | worst tmpw change (ps) | mean nominal step (ps) | worst delay or transition change | deck time (s) |
|---|---|---|---|---|---|
| 1 ps (reference) | 1 | | 1 | | 352 |
| 1.5 ps | 1.50 | 0.084 | 1.50 | 0.268% | 248 |
| 2 ps | 2.00 | 0.179 | 2.00 | 0.584% | 198 |
| 3 ps | 3.00 | 0.538 | 3.00 | 1.655% | 156 |
| 5 ps | 5.00 | 1.219 | 5.00 | 4.289% | 110 |
| 10 ps | 10.00 | 2.406 | 10.00 | 15.725% | 80 |
| auto:40:3 | 1.57 | 0.225 | 1.55 | 0.089% | 261 |
| auto:20:3 | 1.86 | 0.225 | 1.80 | 0.395% | 235 |
| auto:20:5 | 2.41 | 0.563 | 2.30 | 0.513% | 218 |
| auto:10:20 | 6.68 | 7.551 | 6.34 | 1.775% | 137 |

The study chose 2 ps for the pulse decks and `auto:20:3` for the nominal decks, and `flow.toml` uses both.

- The pulse deck stays at the 2 ps it had. No coarser setting keeps tmpw within 0.2 ps: a 5 ps step moved tmpw by up to 1.2 ps, at the light-load corner of dlymetal6s4s_1 with the fastest slew. A pulse bisection is therefore no faster than before, and the CI budget has to come from elsewhere.
- The nominal deck had 2 ps, which moved a light-load transition by 0.58%, past the 0.5% limit. The rule `auto:20:3` uses about 1 ps at the fastest slews and light loads, where transitions are 15 to 20 ps long, and up to 3 ps where both the ramp and the transition are long.
- The rules with a cap above 3 ps failed at the slow, heavy corner, where a 5 ps step moved tmpw of dlymetal6s4s_1 by 0.56 ps.

`tests/test_step_study.py` runs the light-load corner of dlymetal6s4s_1 at the fastest slew again with the chosen settings and with the 1 ps reference, and holds tmpw to 0.2 ps and the delays and transitions to 0.5%. It also tests the choice on stub results.
