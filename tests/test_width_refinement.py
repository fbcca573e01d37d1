import dataclasses

import numpy as np
import pytest

from dapwis import width
from dapwis.design import builds_width
from dapwis.flow import Flow
from dapwis.flow import midpoint
from dapwis.surrogate import FitError

SLEWS, LOADS, WIDTHS = [0.01, 0.03, 0.3, 1.5], list(np.geomspace(0.001, 0.1, 8)), list(np.geomspace(0.005, 2.0, 15))


class StubSites:
    def wanted(self, points):
        return set()

    def rows(self, nominal_points, points):
        return np.array([[s, l, 0.0, 0.0, 0.0, 0.0] for s, l in points])


class StubNominal:
    def fetch(self, wanted, tag):
        return 0


class StubFit:
    def __init__(self, shape):
        self.shape = shape

    def predict(self, rows, above):
        return self.shape(rows[:, 0], rows[:, 1], np.asarray(above))


def linear_surface(s, l, w):
    return 0.2 + 0.3 * s + 2.0 * l + w


def refinement(shape, caps=(width.SITE_CAP, width.SITE_CAP, width.WIDTH_CAP)):
    placed = {(s, l): 0.1 for s in SLEWS for l in LOADS}
    return width.WidthRefinement("table", StubFit(shape), StubSites(), (SLEWS, LOADS, WIDTHS), {}, placed, 5.0, 2.0,
                                 caps)


def exact(shape, measured):
    # Every new site measured on the given surface, at tmpw 0.1 ns.
    def measure(waiting):
        measured.append(sum(len(new) for _, _, new in waiting))
        return [{site: (0.1, [float(shape(site[0], site[1], probe)) for probe in r.probes]) for site in new}
                for _, r, new in waiting]
    return measure


# ALTERNATING REFINEMENT

def test_linear_table_gains_no_site():
    r, measured = refinement(linear_surface), []
    width.refine_widths(StubNominal(), [("arc", r)], exact(linear_surface, measured), lambda grown: None)
    assert r.settled and r.added == [0, 0, 0] and not r.capped and measured == []


def test_bend_in_slew_measured_at_every_added_site_until_none_is_needed():
    def shape(s, l, w):
        return 0.05 + w + 0.2 * np.sqrt(s)
    r, measured, refits = refinement(shape), [], []
    width.refine_widths(StubNominal(), [("arc", r)], exact(shape, measured), refits.append)
    assert r.settled and r.added[0] > 0 and not r.capped
    assert not r.new_sites() and len(r.added_sites) == sum(measured) == r.added[0] * len(LOADS)
    assert len(refits) == len(measured)
    assert not r.misses(StubNominal())


def test_refinement_at_the_cap_prints_the_intervals_that_still_need_a_point():
    def shape(s, l, w):
        return 0.05 + w + 0.2 * np.sqrt(s)
    r, measured = refinement(shape, caps=(1, 1, 1)), []
    width.refine_widths(StubNominal(), [("arc", r)], exact(shape, measured), lambda grown: None)
    assert r.settled and r.added[0] == 1 and measured == [len(LOADS)]
    assert r.capped and all("slew interval" in line and "cap of 1 added points" in line for line in r.capped.values())


@pytest.mark.parametrize("share, splits", [(1.01, True), (0.99, False)])
def test_new_site_off_its_neighbours_splits_both_intervals_beside_it(share, splits):
    # The stub surface is linear, so only the measured values can split. The new slew's sites
    # read 0.6 ns at the probes; one site is measured just over or under half the bound away.
    r = refinement(linear_surface)
    r.split({(0, SLEWS[1], SLEWS[2]): 2.0})
    middle = midpoint(SLEWS[1], SLEWS[2])
    assert r.axes[0] == sorted(SLEWS + [middle])
    found = {}
    for site in r.new_sites():
        widths = [float(linear_surface(site[0], site[1], probe)) for probe in r.probes]
        if site[1] == LOADS[4]:
            # At about 230 ps the 5% bound governs, so the measured width v lies share times
            # 2.5% of v below the neighbours' reading.
            widths[1] /= 1.0 + 0.025 * share
            assert 0.025 * widths[1] > 0.001
        found[site] = (0.1, widths)
    grew = r.take(StubNominal(), found)
    assert grew == splits
    expected = sorted(SLEWS + [middle] + ([midpoint(SLEWS[1], middle), midpoint(middle, SLEWS[2])] if splits else []))
    assert r.axes[0] == pytest.approx(expected)
    assert r.axes[1] == LOADS


@pytest.mark.parametrize("shares", [(1.5, 3.0), (3.0, 1.5)])
def test_worse_probe_of_a_new_site_sets_its_ratio_in_either_order(shares):
    # Both probes of one site miss by unequal shares of half the bound; with the slew axis at its
    # cap, the intervals beside the site are kept with the worse share, whichever probe has it.
    r = refinement(linear_surface, caps=(1, 1, 1))
    r.split({(0, SLEWS[1], SLEWS[2]): 2.0})
    found = {}
    for site in r.new_sites():
        widths = [float(linear_surface(site[0], site[1], probe)) for probe in r.probes]
        if site[1] == LOADS[4]:
            widths = [value / (1.0 + 0.025 * share) for value, share in zip(widths, shares)]
        found[site] = (0.1, widths)
    assert not r.take(StubNominal(), found)
    assert len(r.capped) == 2
    assert all("(1.50 of the bound)" in line for line in r.capped.values())


def test_new_site_without_its_probe_widths_fails():
    r = refinement(linear_surface)
    r.split({(1, LOADS[2], LOADS[3]): 2.0})
    found = {site: (0.1, [0.3]) for site in r.new_sites()}
    with pytest.raises(FitError, match="probe widths"):
        r.take(StubNominal(), found)
    found = {site: (0.1, [0.3, 0.4]) for site in r.new_sites()[1:]}
    with pytest.raises(FitError, match="no measurement"):
        r.take(StubNominal(), found)


def test_failed_site_stops_the_refinement():
    def shape(s, l, w):
        return 0.05 + w + 0.2 * np.sqrt(s)

    def measure(waiting):
        raise RuntimeError("slew 0.0548 ns, load 0.001 pF: upper end never passes")
    with pytest.raises(RuntimeError, match="upper end never passes"):
        width.refine_widths(StubNominal(), [("arc", refinement(shape))], measure, lambda grown: None)


def test_expected_tmpw_read_from_the_measured_neighbours():
    r = refinement(linear_surface)
    r.placed = {(s, l): s + 10 * l for s in SLEWS for l in LOADS}
    site = (midpoint(SLEWS[0], SLEWS[1]), midpoint(LOADS[6], LOADS[7]))
    assert r.expected_tmpw(site) == pytest.approx(site[0] + 10 * site[1])


# REFINEMENT ON THREE AXES

def refined(shape, cap=width.WIDTH_CAP, measured=()):
    placed = {(s, l): 0.1 for s in SLEWS for l in LOADS}
    refinement = width.WidthRefinement("table", StubFit(shape), StubSites(), (SLEWS, LOADS, WIDTHS), measured, placed,
                                       5.0, 2.0, (cap, cap, cap))
    width.refine_widths(StubNominal(), [("arc", refinement)], exact(shape, []), lambda grown: None)
    return refinement


def test_refinement_leaves_a_linear_table_alone():
    refinement = refined(lambda s, l, w: 0.2 + 0.3 * s + 2.0 * l + w)
    assert refinement.added == [0, 0, 0] and refinement.settled


def bend(s, l, w):
    # A smooth clip onto a line of slope 1 near 0.3 ns, as low pulses at heavy loads have.
    return 0.05 + 0.05 * np.logaddexp(0.0, (w - 0.3) / 0.05)


def test_refinement_follows_a_bend_on_the_width_axis():
    refinement = refined(bend)
    assert refinement.added[0] == 0 and refinement.added[1] == 0 and refinement.added[2] > 0
    assert all(0.15 < w < 0.85 for w in set(refinement.axes[2]) - set(WIDTHS))
    assert not refinement.misses(StubNominal()) and not refinement.capped


def test_refinement_on_slew_and_load():
    refinement = refined(lambda s, l, w: 0.05 + w + (s / 1.5) ** 2 + (l / 0.1) ** 2)
    assert refinement.added[0] > 0 and refinement.added[1] > 0 and refinement.added[2] == 0


def test_refinement_stops_at_the_cap_and_says_so():
    refinement = refined(lambda s, l, w: 0.01 + w ** 2, cap=1)
    assert refinement.added == [0, 0, 1]
    assert refinement.capped and all("width interval" in line for line in refinement.capped.values())


def test_refined_table_keeps_measured_points_on_the_final_axes():
    point = (SLEWS[2], LOADS[3], WIDTHS[0])
    refinement = refined(bend, measured={point: 0.123})
    table, design = refinement.table(StubNominal())
    index = (table["index_1"].index(point[0]), table["index_2"].index(point[1]), table["index_3"].index(point[2]))
    assert design == [list(index)]
    assert np.array(table["values"])[index] == 0.123
    assert len(table["index_3"]) > len(WIDTHS)


# QUARTERS

# The base design's limit, 120 of 480 taken and 121 refused, is tested on width_records in
# tests/test_output_width.py.

def test_quarters_without_an_added_site():
    width.check_added_sites([], 15, 0.25, "table")


def test_quarters_with_added_sites():
    width.check_added_sites([2], 15, 0.25, "table")
    width.check_added_sites([2, 3], 15, 0.25, "table")
    with pytest.raises(FitError, match="added site 1 holds 4 measured points, more than 0.25 of its 15"):
        width.check_added_sites([2, 4], 15, 0.25, "table")


# WIDTH TABLES CI BUILDS

def test_ci_builds_no_width_table_beside_a_left_out_tmpw_table():
    flow = Flow.open()
    arc = {"related_pin": "A", "pin": "X", "sense": "positive_unate"}
    config = {**flow.config, "exclude": {"pulse_tables": ["buf_1/A/X/positive_unate/tmpw_high"]}}
    ci = dataclasses.replace(flow, config=config, cell_set="ci")
    assert not builds_width(ci, "buf_1", arc, "high") and builds_width(ci, "buf_1", arc, "low")
    assert builds_width(ci, "inv_1", arc, "high")
    library = dataclasses.replace(ci, cell_set="library")
    assert builds_width(library, "buf_1", arc, "high")


def test_tmpw_between_measured_sites_read_from_their_placements():
    # The tmpw model would give 9 ns; the refinement's sites read the measured placements.
    class Model:
        def predict(self, x):
            return np.full(len(x), 9.0)

    class Knees:
        sites = np.zeros((0, 6))

        def knees(self, rows):
            return np.zeros(len(rows))

    class Nominal:
        def get(self, name, table, slew, load):
            return 0.05

    sites = width.Sites(Flow.open(), ("cell", "arc"), "rise", Knees(), [], Model(), lambda n, s, l: [s, l], (0.01, 0.001))
    site = (midpoint(SLEWS[1], SLEWS[2]), LOADS[3])
    assert sites.rows(Nominal(), [site])[0, width.TMPW] == 9.0
    width.WidthRefinement("table", Knees(), sites, (SLEWS, LOADS, WIDTHS), {},
                          {(s, l): s + 10 * l for s in SLEWS for l in LOADS}, 5.0, 2.0)
    assert sites.rows(Nominal(), [site])[0, width.TMPW] == pytest.approx(site[0] + 10 * site[1])
    assert sites.wanted([site]) == {site}
