import os
import signal
import time
from pathlib import Path

import pytest

from local_slots import LocalSlots
from trawlib.spice import pool as pool_module
from trawlib.spice.pool import ChildPool, run_workers, transient_cost


class Counting:
    """What a pool reads from a session, without ngspice."""

    def __init__(self):
        self.loads = 1
        self.transients = 0
        self.cpu_seconds = 0.0
        self.exited = None


def square(session, work):
    session.transients += 1
    if work == 3:
        session.loads += 1
    return {"status": "ok", "value": work * work}


def failed(work, reason):
    return {"status": "failed", "reason": reason}


def test_children_return_one_record_an_item_and_their_loads(monkeypatch):
    monkeypatch.setattr(pool_module, "SHARE_POINTS", 2)
    session = Counting()
    children = ChildPool(session, lambda work: square(session, work), failed, float, LocalSlots(2), 2)
    records = children.simulate([(f"item {work}", work) for work in range(6)])
    assert {key: record["value"] for key, record in records.items()} == {f"item {work}": work * work
                                                                        for work in range(6)}
    assert all(record["transients"] == 1 for record in records.values())
    assert children.children == 3
    assert children.model_loads == 2
    assert session.loads == 1


def test_a_child_that_dies_fails_only_its_item_after_one_retry(monkeypatch):
    monkeypatch.setattr(pool_module, "SHARE_POINTS", 3)
    session = Counting()

    def run(work):
        if work == 1:
            os._exit(9)
        return square(session, work)

    children = ChildPool(session, run, failed, float, LocalSlots(1), 1)
    records = children.simulate([(work, work) for work in range(3)])
    assert records[1] == {"status": "failed", "reason": "the child running it exited with status 9, also on the retry"}
    assert (records[0]["value"], records[2]["value"]) == (0, 4)
    assert [cause for _, cause in children.deaths] == ["exited with status 9"] * 2


def sleeper(job, link, slots):
    folder, name = job
    (Path(folder) / f"{name}.start").write_text(str(time.monotonic()))
    link.send("progress", 1)
    time.sleep(0.3)
    (Path(folder) / f"{name}.end").write_text(str(time.monotonic()))
    if name == "raises":
        raise ValueError("planted")
    if name == "silent":
        os._exit(3)
    return name


def test_workers_hold_at_most_the_slots_and_failures_are_named(tmp_path):
    names = ["first", "second", "third", "raises", "silent"]
    outcome = run_workers([(name, index, (str(tmp_path), name)) for index, name in enumerate(names)], 2, sleeper,
                          expected=(ValueError,))
    assert outcome.results == {"first": "first", "second": "second", "third": "third"}
    assert sorted(outcome.failures) == [("raises", "ValueError: planted"),
                                        ("silent", "the worker ended with exit code 3 and sent no result")]
    spans = [(float((tmp_path / f"{name}.start").read_text()), float((tmp_path / f"{name}.end").read_text()))
             for name in names]
    busiest = max(sum(start <= moment < end for start, end in spans) for moment, _ in spans)
    assert busiest == 2


class Held(Exception):
    pass


def waiter(job, link, slots):
    link.send("progress", 1)
    link.send("want", 1, 1.0)
    link.connection.recv()
    return "granted"


def test_an_unexpected_message_stops_the_run_without_waiting_on_workers():
    def handle(name, message):
        raise RuntimeError(f"refused {message[0]}")

    def held(number, frame):
        raise Held("the run waited on a worker that waits for its slot")

    # a worker left waiting for its slot would hold the run for ever
    previous = signal.signal(signal.SIGALRM, held)
    signal.alarm(30)
    try:
        with pytest.raises(RuntimeError, match="refused progress"):
            run_workers([("waiting", 1, None)], 1, waiter, handle)
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)


def test_the_cost_grows_with_the_window_and_a_finer_step():
    simulation = {"fine_span_ns": 0.5, "settle_step_ns": 0.1}
    assert transient_cost(0.031, 2.0, 0.002, simulation) > transient_cost(0.031, 2.0, 0.004, simulation)
    assert transient_cost(0.031, 4.0, 0.002, simulation) > transient_cost(0.031, 2.0, 0.002, simulation)
