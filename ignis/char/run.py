"""Workers, their run folders and their sessions, and the extraction that feeds them."""

import os
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ignis import ROOT
from ignis.cells import Cell
from ignis.char import CharError, netlist, plan, sequential, tables
from ignis.char.session import Session
from ignis.spec import Corner

CONFIG = ROOT / "signoff" / "ignis.toml"


def cores() -> int:
    return len(os.sched_getaffinity(0))


def assign(counts: dict[str, int], workers: int) -> list[list[str]]:
    """Whole cells to workers, the largest first onto the least loaded worker."""
    workers = max(1, min(workers, len(counts)))
    loads = [0] * workers
    groups: list[list[str]] = [[] for _ in range(workers)]
    for name in sorted(counts, key=lambda name: (-counts[name], name)):
        k = loads.index(min(loads))
        groups[k].append(name)
        loads[k] += counts[name]
    return [group for group in groups if group]


def extract(entries: list[Cell], out: Path, config: Path = CONFIG, jobs: int = 1) -> dict[str, Path]:
    """`signoff extract` of each cell, one signoff folder a cell."""

    def one(entry: Cell) -> Path:
        folder = out / "extract" / entry.name
        target = out / "extracted"
        path = target / f"{entry.name}.spice"
        path.unlink(missing_ok=True)
        result = subprocess.run(
            ["signoff", "extract", str(config), entry.name, "-j", "1", "--out", str(folder), "--to", str(target)],
            cwd=ROOT,
            capture_output=True,
            text=True,
        )
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "extract.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not path.is_file():
            text = (result.stdout + result.stderr).strip()
            last = text.splitlines()[-1] if text else "no output"
            raise CharError(f"{entry.name}: signoff extract failed ({last}); see {folder}/extract.log")
        return path

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip((entry.name for entry in entries), pool.map(one, entries)))


LOCK = threading.Lock()


def progress(line: str):
    with LOCK:
        sys.stderr.write(line + "\n")
        sys.stderr.flush()


def descendants(pid: int) -> list[int]:
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


STOPS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)


def stop_on_signals(unwritten: str):
    """SIGTERM, SIGINT or SIGHUP ends ngspice, signoff and Magic under this run and exits at once, so a stopped
    run writes nothing after the signal. The progress lock is held first, so that no session reports as
    failed the ngspice that this ended, and two passes catch a child that was being started during the first."""

    def stop(signum, frame):
        LOCK.acquire(timeout=1)
        for _ in range(2):
            for pid in descendants(os.getpid()):
                try:
                    os.kill(pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass
        name = signal.Signals(signum).name
        os.write(2, f"error: stopped by {name}; {unwritten}\n".encode())
        os._exit(128 + signum)

    for number in STOPS:
        if signal.getsignal(number) is not signal.SIG_IGN:
            signal.signal(number, stop)


def vectors(entry: Cell) -> list[plan.Vector]:
    return sequential.vectors(entry) if entry.clock else plan.vectors(entry)


def reduce(entries: list[Cell], figures: dict[str, dict[str, float]], corner: Corner) -> dict[str, dict]:
    """Liberty's figures of every cell at one corner, in the order of the entries."""
    plain = tables.reduce([entry for entry in entries if not entry.clock], figures, corner)
    return {entry.name: sequential.reduce(entry, figures, corner) if entry.clock else plain[entry.name]
            for entry in entries}


def simulations(planned: list[plan.Vector]) -> int:
    """Transients and operating points of some vectors; a constraint or pulse search runs one a trial."""
    return sum(sequential.STEPS + 2 if vector.kind in ("constraint", "pulse") else 1 for vector in planned)


@dataclass
class Outcome:
    figures: dict[str, dict[str, dict[str, float]]] = field(default_factory=dict)
    sessions: list[Path] = field(default_factory=list)
    simulations: int = 0
    workers: int = 0


def characterise(entries: list[Cell], corners: list[Corner], netlists: dict[str, Path], models: Path,
                 run: Path, workers: int, planned: dict[str, list[plan.Vector]] | None = None) -> Outcome:
    missing = [entry.name for entry in entries if entry.name not in netlists]
    if missing:
        raise CharError(f"no extracted netlist for {', '.join(missing)}")
    texts = {entry.name: netlist.read(netlists[entry.name], entry.name, entry.ports) for entry in entries}
    for entry in entries:
        sequential.check_netlist(entry, texts[entry.name], netlists[entry.name])
    if planned is None:
        planned = {entry.name: vectors(entry) for entry in entries}
    groups = assign({name: simulations(found) for name, found in planned.items()}, workers)
    by_name = {entry.name: entry for entry in entries}

    # every session is set up, and its models read, before the first one runs
    sessions = []
    for group in groups:
        sessions.append([])
        for corner in corners:
            session = Session(corner, [by_name[name] for name in group], texts, models,
                              fixture=sequential.fixture)
            for name in group:
                for vector in planned[name]:
                    session.add(vector)
            sessions[-1].append(session)

    # sessions, the largest first, share the cores; each keeps its worker's run folder
    queue = sorted(((k, session) for k in range(len(groups)) for session in sessions[k]),
                   key=lambda item: -simulations(item[1].vectors))

    def work(k: int, session: Session):
        corner = session.corner.name
        folder = run / f"w{k}" / corner
        start = time.perf_counter()
        try:
            done = (corner, folder, session.run(folder), simulations(session.vectors))
            state = ""
        except CharError as err:
            done = (corner, folder, err, 0)
            state = ", failed"
        progress(f"[char] w{k} {corner}: {', '.join(f.entry.name for f in session.fixtures)}, "
                 f"{len(session.vectors)} vectors, {time.perf_counter() - start:.1f} s{state}")
        return done

    outcome = Outcome(figures={corner.name: {} for corner in corners}, workers=len(groups))
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for corner, folder, result, count in pool.map(lambda item: work(*item), queue):
            outcome.sessions.append(folder)
            if isinstance(result, CharError):
                failures.append(str(result))
                continue
            outcome.figures[corner].update(result)
            outcome.simulations += count
    if failures:
        raise CharError("\n".join(failures))
    return outcome
