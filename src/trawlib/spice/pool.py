import math
import multiprocessing
import os
import signal
import time
import traceback
from dataclasses import dataclass, field
from multiprocessing.connection import wait

# status after a controlled exit
CONTROLLED_EXIT = 86
SHARE_POINTS = 24


class PoolError(RuntimeError):
    pass


def transient_cost(ramp_ns, segment_ns, fine_ns, simulation):
    """Time points a four-edge transient is expected to take, to start the longest work first."""
    span = min(ramp_ns + simulation["fine_span_ns"], segment_ns)
    return 4 * (1.6 * span / fine_ns + segment_ns / simulation["settle_step_ns"])


class SlotLink:
    """A worker's line to the scheduler of all workers: it asks for a slot before each child starts."""

    def __init__(self, connection):
        self.connection = connection
        self.granted = []

    def send(self, *message):
        self.connection.send(message)


def serve_slots(links, slots, handle, started=None, closed=None):
    """Grant slots to workers until every link closes; all their children hold at most slots.

    links maps each worker's connection to the cost of its load, which takes the first slot.
    A worker asks with ('want', share, cost) and gives back with ('free',); the largest cost
    waiting is served first. Every other message goes to handle(connection, message).
    """
    waiting = {(connection, "load"): cost for connection, cost in links.items()}
    held = {connection: 0 for connection in links}
    free = slots
    open_links = set(links)
    while open_links:
        # grant free slots
        while free > 0 and waiting:
            connection, share_id = max(waiting, key=waiting.get)
            del waiting[(connection, share_id)]
            if started is not None and share_id == "load":
                started(connection)
            connection.send(("go", share_id))
            held[connection] += 1
            free -= 1

        # messages from workers
        for connection in wait(list(open_links)):
            try:
                message = connection.recv()
            except EOFError:
                # release a gone worker
                open_links.discard(connection)
                free += held[connection]
                held[connection] = 0
                for key in [key for key in waiting if key[0] is connection]:
                    del waiting[key]
                if closed is not None:
                    closed(connection)
                continue
            if message[0] == "want":
                waiting[(connection, message[1])] = message[2]
            elif message[0] == "free":
                free += 1
                held[connection] -= 1
            else:
                handle(connection, message)


@dataclass
class Outcome:
    results: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    wall_seconds: dict = field(default_factory=dict)


def _worker_main(target, name, job, connection, slots, expected):
    link = SlotLink(connection)
    try:
        message = connection.recv()
        if message[0] != "go":
            raise PoolError(f"unexpected message from the scheduler: {message!r}")
        link.send("result", target(job, link, slots))
    except expected as error:
        link.send("error", f"{type(error).__name__}: {error}")
    except BaseException:
        link.send("error", traceback.format_exc())
    finally:
        connection.close()


def run_workers(jobs, slots, target, handle=None, expected=()):
    """One spawned worker a job, started when the scheduler grants its load.

    jobs is a list of (name, cost, job); target(job, link, slots) runs in the worker and
    returns its result. A worker that sends 'free' gives its load's slot to its children;
    one that does not holds it until it ends. A worker that ends without a result fails.
    """
    context = multiprocessing.get_context("spawn")
    workers = {}
    for name, cost, job in jobs:
        parent, child = context.Pipe()
        workers[parent] = {"name": name, "cost": cost, "job": job, "child": child, "process": None,
                           "started": None, "ended": False}
    outcome = Outcome()

    def started(connection):
        entry = workers[connection]
        entry["process"] = context.Process(
            target=_worker_main, args=(target, entry["name"], entry["job"], entry["child"], slots, expected),
            name=str(entry["name"]),
        )
        entry["process"].start()
        entry["child"].close()
        entry["started"] = time.monotonic()

    def closed(connection):
        entry = workers[connection]
        if entry["process"] is not None:
            entry["process"].join()
        if not entry["ended"]:
            code = None if entry["process"] is None else entry["process"].exitcode
            outcome.failures.append((entry["name"], f"the worker ended with exit code {code} and sent no result"))

    def receive(connection, message):
        entry = workers[connection]
        if message[0] == "result":
            entry["ended"] = True
            outcome.results[entry["name"]] = message[1]
            outcome.wall_seconds[entry["name"]] = time.monotonic() - entry["started"]
            if handle is not None:
                handle(entry["name"], message)
        elif message[0] == "error":
            entry["ended"] = True
            outcome.failures.append((entry["name"], message[1].rstrip()))
        elif handle is not None:
            handle(entry["name"], message)
        elif message[0] not in ("progress", "plan"):
            raise PoolError(f"unexpected message from a worker: {message!r}")

    try:
        serve_slots({connection: entry["cost"] for connection, entry in workers.items()}, slots, receive,
                    started=started, closed=closed)
    except BaseException:
        # a worker waiting for a slot would never end
        for entry in workers.values():
            if entry["process"] is not None and entry["process"].is_alive():
                entry["process"].terminate()
        raise
    finally:
        for entry in workers.values():
            if entry["process"] is not None:
                entry["process"].join()
            else:
                entry["child"].close()
    return outcome


class ChildPool:
    """Children forked from a worker that holds one loaded session.

    Each child runs a share of the work and returns one record an item. A child that dies,
    or whose ngspice takes its controlled exit, fails only the item in flight; that item is
    tried once more and a fresh child takes the rest of the share.
    """

    def __init__(self, session, run, failed, cost, link, jobs):
        self.session = session
        self.run = run
        self.failed = failed
        self.cost = cost
        self.link = link
        self.jobs = jobs
        self.shares = 0
        self.children = 0
        self.model_loads = session.loads
        self.deaths = []

    def simulate(self, items):
        """Records for (key, work) items, as a dict by key."""
        # shares, largest first
        items = sorted(items, key=lambda item: -self.cost(item[1]))
        size = max(1, min(SHARE_POINTS, math.ceil(len(items) / max(2 * self.jobs, 1))))
        waiting = {}
        for start in range(0, len(items), size):
            self._request(waiting, items[start:start + size], retried=set())

        # children and their records
        records = {}
        running = {}
        while waiting or running:
            self._start_granted(waiting, running)
            sources = [share["reader"] for share in running.values()]
            if self.link.connection is not None:
                sources.append(self.link.connection)
            for source in wait(sources):
                if source is self.link.connection:
                    message = source.recv()
                    if message[0] != "go":
                        raise PoolError(f"unexpected message from the scheduler: {message!r}")
                    self.link.granted.append(message[1])
                    continue
                share_id = next(key for key, share in running.items() if share["reader"] is source)
                share = running[share_id]
                try:
                    message = source.recv()
                except EOFError:
                    del running[share_id]
                    self._ended(share, waiting, records)
                    continue
                if message[0] == "loads":
                    self.model_loads = max(self.model_loads, message[1])
                    continue
                _, index, record = message
                records[share["items"][index][0]] = record
                share["done"] = index + 1
                self.link.send("progress", 1)
        return records

    def _request(self, waiting, items, retried):
        self.shares += 1
        share_id = self.shares
        waiting[share_id] = {"items": items, "retried": retried}
        self.link.send("want", share_id, sum(self.cost(work) for _, work in items))

    def _start_granted(self, waiting, running):
        granted = self.link.granted
        while granted:
            share_id = granted.pop(0)
            share = waiting.pop(share_id)
            reader, writer = multiprocessing.Pipe(duplex=False)
            pid = os.fork()
            if pid == 0:
                reader.close()
                self._child(share["items"], writer)
            writer.close()
            self.children += 1
            running[share_id] = dict(share, reader=reader, pid=pid, done=0)

    def _child(self, items, writer):
        status = 0
        session = self.session
        try:
            signal.signal(signal.SIGINT, signal.SIG_DFL)
            for index, (_, work) in enumerate(items):
                transients, seconds = session.transients, session.cpu_seconds
                record = self.run(work)
                if session.exited is not None:
                    status = CONTROLLED_EXIT
                    break
                record["transients"] = session.transients - transients
                record["cpu_seconds"] = round(session.cpu_seconds - seconds, 6)
                writer.send(("record", index, record))
            writer.send(("loads", session.loads))
        except BaseException:
            traceback.print_exc()
            status = 1
        finally:
            writer.close()
            os._exit(status)

    def _ended(self, share, waiting, records):
        _, status = os.waitpid(share["pid"], 0)
        self.link.send("free")
        items = share["items"]
        done = share["done"]
        if done == len(items) and status == 0:
            return
        if done == len(items):
            raise PoolError(f"a child exited with status {status} after its last record")
        # cause of death
        if os.WIFSIGNALED(status):
            cause = f"killed by signal {os.WTERMSIG(status)}"
        elif os.WEXITSTATUS(status) == CONTROLLED_EXIT:
            cause = "ngspice took its controlled exit"
        else:
            cause = f"exited with status {os.WEXITSTATUS(status)}"

        # retry once, then fail
        key, work = items[done]
        self.deaths.append((work, cause))
        rest = items[done + 1:]
        retried = set(share["retried"])
        if key in retried:
            records[key] = self.failed(work, f"the child running it {cause}, also on the retry")
            self.link.send("progress", 1)
        else:
            retried.add(key)
            rest = [items[done]] + rest
        if rest:
            self._request(waiting, rest, retried)
