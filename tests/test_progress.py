# Progress of deck pools

import re
import time
from concurrent.futures import ProcessPoolExecutor
from types import SimpleNamespace

import pandas as pd
import pytest

from ixtrap import cli, config, pairs, progress, spice

LINE = re.compile(r"^(?P<step>[\w ]+): (?P<done>\d+) of (?P<total>\d+) (?:deck|decks) done"
                  r"(?:, (?P<failed>\d+) failed, (?:about \d+ (?:s|min) left|\d+ (?:s|min) in all))?$")


class Lines(list):
    def __call__(self, line):
        print(line)
        self.append(line)


class Clock:
    """Returns the given times in turn."""

    def __init__(self, times):
        self.times = list(times)

    def __call__(self):
        return self.times.pop(0)


class Worded(Exception):
    def __str__(self):
        return "a message of its own"


def square(number):
    if number == 3:
        raise spice.SpiceError("deck_3.cir: ngspice failed: timestep too small")
    return number * number


def two_failures(number):
    # Job 1 fails last in time but first in job order
    if number == 1:
        time.sleep(0.5)
        raise pairs.PairsError("deck_1.cir: the window misses device p1.L")
    if number == 3:
        raise spice.SpiceError("deck_3.cir: ngspice failed")
    return number


def interrupted(number):
    if number == 1:
        raise KeyboardInterrupt
    return number


def worded(number):
    raise Worded()


def fake_corner(arguments):
    corner = arguments[1]
    if corner in ("ff", "ss"):
        raise spice.SpiceError(f"runs/{corner}/idvg.cir: ngspice failed")
    return corner, SimpleNamespace(accepted=list(range(16))), pd.DataFrame(), 0.1


def parsed(lines):
    found = []
    for line in lines:
        match = LINE.match(line)
        assert match, f"unparsed progress line: {line!r}"
        found.append(match)
    return found


# A real pool

def test_pool_counts_add_up_and_keep_job_order():
    lines = Lines()
    found = progress.outcomes(square, range(6), "probe", lines, workers=2)
    assert [outcome.result for outcome in found] == [0, 1, 4, None, 16, 25]
    assert [outcome.failed for outcome in found] == [False, False, False, True, False, False]
    assert type(found[3].error) is spice.SpiceError
    assert str(found[3].error) == "deck_3.cir: ngspice failed: timestep too small"

    matches = parsed(lines)
    assert lines[0] == "probe: 0 of 6 decks done"
    assert lines[-1].startswith("probe: 6 of 6 decks done, 1 failed, ")
    assert lines[-1].endswith(" in all")
    done = [int(match["done"]) for match in matches]
    failed = [int(match["failed"] or 0) for match in matches]
    assert done == sorted(done) and failed == sorted(failed)
    assert all(int(match["total"]) == 6 for match in matches)
    assert all(count <= total for count, total in zip(failed, done))


def test_simple_call_raises_the_failure_with_its_class_after_all_jobs():
    lines = Lines()
    with pytest.raises(spice.SpiceError) as caught:
        progress.results(square, range(6), "probe", lines, workers=2)
    print(caught.value)
    assert type(caught.value) is spice.SpiceError
    assert str(caught.value) == "1 of 6 decks failed: deck_3.cir: ngspice failed: timestep too small"
    assert lines[-1].startswith("probe: 6 of 6 decks done, 1 failed, ")


def test_simple_call_on_a_given_pool():
    lines = Lines()
    with ProcessPoolExecutor(max_workers=2) as pool:
        assert progress.results(square, [0, 1, 2, 4], "probe", lines, pool=pool) == [0, 1, 4, 16]
        assert progress.results(square, [5, 6], "again", lines, pool=pool) == [25, 36]
    assert lines[-1].startswith("again: 2 of 2 decks done, 0 failed, ")


def test_first_failure_in_job_order_is_raised_on_a_pool():
    # Job 3 fails first in time, job 1 first in job order
    lines = Lines()
    with pytest.raises(pairs.PairsError) as caught:
        progress.results(two_failures, range(5), "pairs", lines, workers=2)
    print(caught.value)
    assert str(caught.value) == "2 of 5 decks failed; first: deck_1.cir: the window misses device p1.L"
    assert lines[-1].startswith("pairs: 5 of 5 decks done, 2 failed, ")


def test_first_failure_in_job_order_is_raised_in_one_process():
    lines = Lines()
    with pytest.raises(spice.SpiceError, match=r"^2 of 5 decks failed; first: deck_3\.cir: ngspice failed$"):
        progress.results(two_failures, [0, 3, 2, 1, 4], "pairs", lines, workers=1)


def test_interrupt_in_a_worker_is_not_counted():
    lines = Lines()
    with pytest.raises(KeyboardInterrupt):
        progress.outcomes(interrupted, range(4), "probe", lines, workers=2)
    assert not any(" 4 of 4 " in line for line in lines)


def test_interrupt_in_one_process_stops_the_run():
    lines = Lines()
    with pytest.raises(KeyboardInterrupt):
        progress.outcomes(interrupted, range(4), "probe", lines, workers=1)
    assert lines == ["probe: 0 of 4 decks done"]


def test_an_error_that_words_its_own_message_gets_a_note():
    with pytest.raises(Worded) as caught:
        progress.results(worded, [1, 2], "probe", Lines())
    assert str(caught.value) == "a message of its own"
    assert caught.value.__notes__ == ["2 of 2 decks failed; first: a message of its own"]


# The throttle

def test_lines_just_inside_the_interval_are_held_back():
    lines = Lines()
    reporter = progress.Reporter("pairs", 3, lines, interval=5.0, clock=Clock([0.0, 4.999, 4.9999, 5.4]))
    reporter.start()
    reporter.count()
    reporter.count(failed=True)
    assert lines == ["pairs: 0 of 3 decks done"]
    reporter.count()
    assert lines == ["pairs: 0 of 3 decks done", "pairs: 3 of 3 decks done, 1 failed, 5 s in all"]


def test_lines_just_past_the_interval_are_printed():
    lines = Lines()
    reporter = progress.Reporter("pairs", 4, lines, interval=5.0, clock=Clock([0.0, 5.001, 10.0, 10.002, 10.003]))
    reporter.start()
    for _ in range(4):
        reporter.count()
    assert lines == ["pairs: 0 of 4 decks done",
                     "pairs: 1 of 4 decks done, 0 failed, about 15 s left",
                     "pairs: 3 of 4 decks done, 0 failed, about 3 s left",
                     "pairs: 4 of 4 decks done, 0 failed, 10 s in all"]


def test_no_two_lines_closer_than_the_interval():
    # Whole clock steps, so no rounding decides a line
    lines = Lines()
    printed = []
    clock = Clock(range(202))

    def say(line):
        printed.append(201 - len(clock.times))
        lines(line)

    found = progress.outcomes(abs, range(201), "probe", say, interval=20, clock=clock)
    assert len(found) == 201
    print(f"{len(lines)} lines for 201 jobs at {printed}")
    assert lines[0] == "probe: 0 of 201 decks done"
    assert lines[-1] == "probe: 201 of 201 decks done, 0 failed, 3 min in all"
    assert printed == [0, 20, 40, 60, 80, 100, 120, 140, 160, 180, 200, 201]


def test_long_estimates_read_in_minutes():
    lines = Lines()
    reporter = progress.Reporter("paths", 3, lines, clock=Clock([0.0, 119.0, 240.0]))
    reporter.start()
    reporter.count()
    assert lines[-1] == "paths: 1 of 3 decks done, 0 failed, about 4 min left"
    reporter.count()
    assert lines[-1] == "paths: 2 of 3 decks done, 0 failed, about 2 min left"


def test_short_estimates_read_in_seconds():
    lines = Lines()
    reporter = progress.Reporter("paths", 2, lines, clock=Clock([0.0, 119.0]))
    reporter.start()
    reporter.count()
    assert lines[-1] == "paths: 1 of 2 decks done, 0 failed, about 119 s left"


def test_counting_past_the_total_fails():
    reporter = progress.Reporter("probe", 1, Lines(), clock=Clock([0.0, 1.0, 2.0]))
    reporter.start()
    reporter.count()
    with pytest.raises(ValueError, match="more than 1 deck counted"):
        reporter.count()


# Edge counts

def test_no_job_prints_one_clear_line():
    lines = Lines()
    assert progress.outcomes(square, [], "probe", lines, workers=4) == []
    assert progress.results(square, [], "probe", lines, workers=4) == []
    assert lines == ["probe: no decks to run"] * 2


def test_one_job():
    lines = Lines()
    assert progress.results(square, [2], "probe", lines, workers=4, clock=Clock([0.0, 0.4])) == [4]
    assert lines == ["probe: 0 of 1 deck done", "probe: 1 of 1 deck done, 0 failed, 0 s in all"]


def test_one_failing_job():
    lines = Lines()
    with pytest.raises(spice.SpiceError, match=r"^1 of 1 deck failed: deck_3\.cir: ngspice failed"):
        progress.results(square, [3], "probe", lines)
    assert lines[-1].startswith("probe: 1 of 1 deck done, 1 failed, ")


# The device step

def test_device_step_reports_corners_and_raises_the_first_failed_one(monkeypatch, capsys):
    monkeypatch.setattr(cli, "_corner_job", fake_corner)
    monkeypatch.setattr(cli.kits, "find", lambda name: SimpleNamespace(name=name, typical_liberty="typical.lib"))
    monkeypatch.setattr(cli.kits, "nominal_voltage", lambda path: 1.2)
    settings = config.parse({})
    print(f"corners {settings.kit['corners']}")
    with pytest.raises(spice.SpiceError) as caught:
        cli.run_devices(settings, "out")
    printed = capsys.readouterr().err
    print(printed)
    assert str(caught.value) == "2 of 5 corners failed; first: runs/ss/idvg.cir: ngspice failed"
    assert "device array: 0 of 5 corners done" in printed
    assert "device array: 5 of 5 corners done, 2 failed, " in printed
