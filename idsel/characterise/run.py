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


class Runner:
    """Runs groups in a pool of workers, each group in a folder of its own, and counts the cost."""

    def __init__(self, folder, workers=None, simulate=ngspice.run, open=ngspice.Session):
        self.folder = Path(folder)
        self.workers = workers or os.cpu_count() or 1
        self.simulate = simulate
        self.open = open
        self.processes = 0
        self.transients = 0
        self.cpu_seconds = 0.0
        self.wall_seconds = 0.0

    def __call__(self, groups):
        keys = [group.key for group in groups]
        if len(set(keys)) != len(keys):
            raise ValueError("two groups share a run folder")
        started, cpu = time.monotonic(), _children_seconds()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [(group, pool.submit(self.simulate, group.deck, self.folder / group.key, group.expected))
                       for group in groups]
            # every group finishes before the first fault, in group order, is raised
            outcomes = []
            for group, future in futures:
                try:
                    outcomes.append((group, future.result(), None))
                except Exception as error:
                    outcomes.append((group, None, error))
        self.wall_seconds += time.monotonic() - started
        self.cpu_seconds += _children_seconds() - cpu
        for _, _, error in outcomes:
            if error is not None:
                raise error
        self.processes += len(groups)
        self.transients += sum(group.deck.count("\ntran ") for group in groups)
        return {group.key: result for group, result, _ in outcomes}

    def sessions(self, jobs):
        """Run each job's work on an ngspice session of its own deck; give each job's answer by key."""
        keys = [job.key for job in jobs]
        if len(set(keys)) != len(keys):
            raise ValueError("two jobs share a run folder")

        def work(job):
            with self.open(job.deck, self.folder / job.key) as session:
                answer = job.work(session)
            return answer, session.transients

        started, cpu = time.monotonic(), _children_seconds()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [(job, pool.submit(work, job)) for job in jobs]
            outcomes = []
            for job, future in futures:
                try:
                    outcomes.append((job, future.result(), None))
                except Exception as error:
                    outcomes.append((job, None, error))
        self.wall_seconds += time.monotonic() - started
        self.cpu_seconds += _children_seconds() - cpu
        for _, _, error in outcomes:
            if error is not None:
                raise error
        self.processes += len(jobs)
        self.transients += sum(transients for _, (_, transients), _ in outcomes)
        return {job.key: answer for job, (answer, _), _ in outcomes}
