import os

import pytest

from dapwis import decks
from dapwis.simulate import SimulationError, records, run_deck, run_jobs

FIELDS = ["p", "status", "upper"]


def test_records_parse():
    output = "\n".join([
        "Circuit: pulse",
        "DAPWIS tmpw 0 1 2.5E-10",
        "  DAPWIS tmpw 1 0 -3.75e+01",
        "DAPWIS trial 0 1 2 3 4 5",
        "Note: done",
    ])
    assert records(output, "tmpw", FIELDS, "run") == [
        {"p": 0.0, "status": 1.0, "upper": 2.5e-10},
        {"p": 1.0, "status": 0.0, "upper": -37.5},
    ]


def test_other_kinds_ignored():
    assert records("DAPWIS trial 0 1 $&hi\nDAPWIS other\n", "tmpw", FIELDS) == []


@pytest.mark.parametrize("line", [
    "DAPWIS tmpw 0 1",
    "DAPWIS tmpw 0 1 2.5E-10 7",
    "DAPWIS tmpw 0 1 $&hi",
])
def test_garbled_record(line):
    with pytest.raises(SimulationError, match="run"):
        records(f"DAPWIS tmpw 0 1 2\n{line}\n", "tmpw", FIELDS, "run")


# PINNING

def processors(job):
    return sorted(os.sched_getaffinity(0))


def test_serial_run_pinned_to_one_processor():
    before = os.sched_getaffinity(0)
    masks = run_jobs(processors, [{}, {}], 1)
    assert all(len(mask) == 1 and set(mask) <= before for mask in masks)
    assert os.sched_getaffinity(0) == before


def test_pool_workers_pinned_to_one_processor():
    masks = run_jobs(processors, [{}, {}, {}], 2)
    assert all(len(mask) == 1 for mask in masks)


# COMPOSE LIMIT

def compose_deck(count):
    return "\n".join(["* compose limit", ".control",
                      f"compose values_in values {decks.numbers(range(count))} 0",
                      "let size = length(values_in)", "echo DAPWIS size $&size", ".endc", ".end", ""])


def test_ngspice_takes_the_longest_deck_vector(tmp_path):
    output = run_deck(tmp_path / "longest", compose_deck(decks.COMPOSE_MOST))
    assert records(output, "size", ["size"]) == [{"size": decks.COMPOSE_MOST + 1}]


def test_ngspice_refuses_one_value_more(tmp_path):
    text = compose_deck(decks.COMPOSE_MOST).replace(" 0\n", f" {decks.COMPOSE_MOST} 0\n", 1)
    output = run_deck(tmp_path / "longer", text)
    assert "compose: too many args" in output


def test_a_longer_deck_vector_fails():
    assert len(decks.numbers(range(decks.COMPOSE_MOST)).split()) == decks.COMPOSE_MOST
    with pytest.raises(decks.DeckError, match="998 values"):
        decks.numbers(range(decks.COMPOSE_MOST + 1))
