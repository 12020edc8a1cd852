# ----------------------------------------------------------------------
# run.py  Worker pool of ngspice processes
# ----------------------------------------------------------------------

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from idsel.characterise import ngspice


def _children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def worker_count(workers):
    """The workers asked for, or the CPUs that the process may use."""
    if workers is None:
        return len(os.sched_getaffinity(0))
    if workers < 1:
        raise ValueError(f"--workers must be 1 or more, not {workers}")
    return workers


class Runner:
    """Runs groups in a pool of workers, each group in a folder of its own, and counts the cost."""

    def __init__(self, folder, workers=None, simulate=ngspice.run, open=ngspice.Session):
        self.folder = Path(folder)
        self.workers = worker_count(workers)
        self.simulate = simulate
        self.open = open
        self.processes = 0
        self.transients = 0
        self.cpu_seconds = 0.0
        self.wall_seconds = 0.0

    def _pool(self, items, call):
        """Each item's answer from call, in item order, all run before the first fault is raised."""
        keys = [item.key for item in items]
        if len(set(keys)) != len(keys):
            raise ValueError("two groups share a run folder")
        started, cpu = time.monotonic(), _children_seconds()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [(item, pool.submit(call, item)) for item in items]
            outcomes = []
            for item, future in futures:
                try:
                    outcomes.append((item, future.result(), None))
                except Exception as error:
                    outcomes.append((item, None, error))
        self.wall_seconds += time.monotonic() - started
        self.cpu_seconds += _children_seconds() - cpu
        for _, _, error in outcomes:
            if error is not None:
                raise error
        self.processes += len(items)
        return [(item, answer) for item, answer, _ in outcomes]

    def __call__(self, groups):
        done = self._pool(groups, lambda group: self.simulate(group.deck, self.folder / group.key,
                                                              group.expected))
        self.transients += sum(group.deck.count("\ntran ") for group in groups)
        return {group.key: result for group, result in done}

    def sessions(self, jobs):
        """Run each job's work on an ngspice session of its own deck; give each job's answer by key."""
        def work(job):
            with self.open(job.deck, self.folder / job.key) as session:
                answer = job.work(session)
            return answer, session.transients

        done = self._pool(jobs, work)
        self.transients += sum(transients for _, (_, transients) in done)
        return {job.key: answer for job, (answer, _) in done}
