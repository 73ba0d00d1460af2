# Progress of deck pools

import time
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass

from . import spice

INTERVAL_S = 5.0


@dataclass(frozen=True)
class Outcome:
    result: object = None
    error: Exception = None

    @property
    def failed(self):
        return self.error is not None


class Reporter:
    """Lines of the form 'pairs: 12 of 32 decks done, 0 failed, about 40 s left' through say.

    The interval only throttles printing: the first and the last line are always printed."""

    def __init__(self, step, total, say=print, noun="deck", interval=INTERVAL_S, clock=time.monotonic):
        self.step = step
        self.total = total
        self.say = say
        self.noun = noun if total == 1 else noun + "s"
        self.interval = interval
        self.clock = clock
        self.done = 0
        self.failed = 0
        self.started = None
        self.printed = None

    def start(self):
        self.started = self.printed = self.clock()
        if self.total == 0:
            self.say(f"{self.step}: no {self.noun} to run")
        else:
            self.say(f"{self.step}: 0 of {self.total} {self.noun} done")

    def count(self, failed=False):
        if self.done >= self.total:
            raise ValueError(f"{self.step}: more than {self.total} {self.noun} counted")
        self.done += 1
        self.failed += bool(failed)
        now = self.clock()
        elapsed = now - self.started
        counts = f"{self.step}: {self.done} of {self.total} {self.noun} done, {self.failed} failed"
        if self.done == self.total:
            self.say(f"{counts}, {_duration(elapsed)} in all")
            self.printed = now
        elif now - self.printed >= self.interval:
            left = elapsed * (self.total - self.done) / self.done
            self.say(f"{counts}, about {_duration(left)} left")
            self.printed = now


def _duration(seconds):
    if seconds < 120:
        return f"{seconds:.0f} s"
    return f"{seconds / 60:.0f} min"


def outcomes(function, jobs, step, say=print, workers=1, pool=None, noun="deck", interval=INTERVAL_S,
             clock=time.monotonic):
    """Run function on every job and return one Outcome per job, in job order.

    A job that raises an Exception is counted as failed and the others run on. With pool, the jobs go to
    that executor; otherwise they run in this process when workers <= 1 or there is one job, and on a pool
    of their own when not."""
    jobs = list(jobs)
    reporter = Reporter(step, len(jobs), say, noun, interval, clock)
    reporter.start()
    found = [None] * len(jobs)
    if not jobs:
        return found

    # Run in this process
    if pool is None and (workers <= 1 or len(jobs) == 1):
        for index, job in enumerate(jobs):
            try:
                found[index] = Outcome(result=function(job))
            except Exception as error:
                found[index] = Outcome(error=error)
            reporter.count(found[index].failed)
        return found

    # Run on a pool
    if pool is None:
        with spice.pool(min(workers, len(jobs))) as own:
            return _collect(own, function, jobs, reporter, found)
    return _collect(pool, function, jobs, reporter, found)


def _collect(pool, function, jobs, reporter, found):
    places = {}
    try:
        for index, job in enumerate(jobs):
            places[pool.submit(function, job)] = index
        waiting = set(places)
        while waiting:
            finished, waiting = wait(waiting, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=places.get):
                error = future.exception()
                if error is None:
                    found[places[future]] = Outcome(result=future.result())
                elif isinstance(error, Exception):
                    found[places[future]] = Outcome(error=error)
                else:
                    # Stop on an interrupt, which a worker hands back as the job's error.
                    raise error
                reporter.count(error is not None)
    except BaseException:
        for future in places:
            future.cancel()
        raise
    return found


def raise_failure(found, noun="deck"):
    """Raise the first failed outcome's error, with the number that failed, when any job failed."""
    failures = [outcome.error for outcome in found if outcome.failed]
    if not failures:
        return
    first = failures[0]
    nouns = noun if len(found) == 1 else noun + "s"
    if len(failures) == 1:
        text = f"1 of {len(found)} {nouns} failed: {first}"
    else:
        text = f"{len(failures)} of {len(found)} {nouns} failed; first: {first}"
    # Keep the class, so the command line still catches it; a class that words its own message gets a note.
    message = first.args
    first.args = (text,)
    if str(first) != text:
        first.args = message
        first.add_note(text)
    raise first


def results(function, jobs, step, say=print, workers=1, pool=None, noun="deck", interval=INTERVAL_S,
            clock=time.monotonic):
    """The result of every job in job order; once all jobs have ended, the first failure in job order is raised."""
    found = outcomes(function, jobs, step, say, workers, pool, noun, interval, clock)
    raise_failure(found, noun)
    return [outcome.result for outcome in found]
