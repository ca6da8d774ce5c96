#!/usr/bin/env python3
# ======================================================================
# run_tests.py
# Script tests in parallel, the longest first
# ======================================================================
import argparse
import concurrent.futures
import dataclasses
import glob
import importlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

import jobserver

HERE      = os.path.dirname(os.path.abspath(__file__))
DURATIONS = os.path.join(HERE, "durations.txt")
HEADER    = ["# " + "=" * 70,
             "# durations.txt",
             "# Processor seconds of each script test, from run_tests.py --record",
             "# " + "=" * 70]


class RunnerError(Exception):
    pass

# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------
# A job is one test method, or a whole class when the class shares a
# fixture through setUpClass, or a whole module with setUpModule, so
# that no fixture is built twice. A cache at module level is not seen
# here, and tests that share one repeat its work in each job.


def own_fixture(test_class):
    return any(getattr(test_class, name).__func__ is not getattr(unittest.TestCase, name).__func__
               for name in ("setUpClass", "tearDownClass"))


def flatten(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from flatten(item)
        else:
            yield item


def module_jobs(name):
    """The job ids of one module, in the order of its tests."""
    # a module that cannot be imported runs as one job, which reports why
    try:
        module = importlib.import_module(name)
    except Exception:
        return [name]
    if hasattr(module, "setUpModule") or hasattr(module, "tearDownModule"):
        return [name]
    jobs = []
    for test in flatten(unittest.defaultTestLoader.loadTestsFromModule(module)):
        test_class = type(test)
        if test_class.__module__ != name:
            return [name]
        job = f"{name}.{test_class.__qualname__}" if own_fixture(test_class) else test.id()
        if job not in jobs:
            jobs.append(job)
    return jobs or [name]


def read_durations(path):
    if not os.path.isfile(path):
        raise RunnerError(f"durations file {path} does not exist (write it with --record)")
    seconds = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line.strip() or line.startswith("#"):
                continue
            found = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s+([\w.]+)\s*", line)
            if not found:
                raise RunnerError(f"{path}:{number}: unparsed line {line.strip()[:80]!r}")
            if found.group(2) in seconds:
                raise RunnerError(f"{path}:{number}: {found.group(2)} listed twice")
            seconds[found.group(2)] = float(found.group(1))
    return seconds


def plan(jobs, seconds):
    """Longest first; a job without a recorded time counts as the longest."""
    return sorted(jobs, key=lambda job: -seconds.get(job, float("inf")))

# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------


@dataclasses.dataclass
class Result:
    job: str
    status: str
    tests: int
    misses: int
    wall: float
    seconds: float
    output: str


def verdict(returncode, output):
    """The job's status from unittest's exit status and its closing lines."""
    ran = re.findall(r"^Ran (\d+) tests? in ", output, re.M)
    closing = re.findall(r"^(OK|FAILED)(?: \((.*)\))?\s*$", output, re.M)
    counts = {key.strip(): int(value) for key, value in re.findall(r"([a-z ]+)=(\d+)", closing[-1][1])} if closing else {}
    tests = int(ran[-1]) if ran else 0
    misses = counts.get("expected failures", 0)
    if returncode == 0 and closing and closing[-1][0] == "OK" and tests > 0:
        return ("SKIP" if counts.get("skipped") else "ok"), tests, misses
    if returncode != 0 and counts.get("failures") and not counts.get("errors"):
        return "FAIL", tests, misses
    return "ERROR", tests, misses


def run_job(job, start, folder, slots):
    environment = dict(os.environ, TMPDIR=folder,
                       PYTHONPATH=os.pathsep.join(filter(None, [start, os.environ.get("PYTHONPATH")])))
    with slots.slot():
        began = time.monotonic()
        process = subprocess.Popen([sys.executable, "-m", "unittest", "-v", job], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        output = process.stdout.read().decode(errors="replace")
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - began
    state, tests, misses = verdict(process.returncode, output)
    return Result(job, state, tests, misses, wall, usage.ru_utime + usage.ru_stime, output)


def show(result):
    count = f"{result.tests} test{'s' if result.tests != 1 else ''}"
    if result.misses:
        count += f", {result.misses} listed miss{'es' if result.misses != 1 else ''}"
    print(f"{result.status:<5} {result.wall:7.1f} s {result.seconds:7.1f} s cpu  {result.job} ({count})", flush=True)
    if result.status != "ok":
        for line in result.output.rstrip().splitlines():
            print(f"      | {line}")


def write_durations(path, results):
    """The jobs of this run with their new times, the others as recorded."""
    seconds = read_durations(path) if os.path.exists(path) else {}
    seconds.update({result.job: result.seconds for result in results})
    lines = [*HEADER, *(f"{seconds[job]:9.2f} {job}" for job in sorted(seconds))]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")

def write_times(path, results):
    """One line a job: its name, wall and processor seconds, the longest first."""
    ordered = sorted(results, key=lambda result: -result.seconds)
    try:
        with open(path, "w") as file:
            file.writelines(f"{result.job}\t{result.wall:.2f}\t{result.seconds:.2f}\n" for result in ordered)
    except OSError as error:
        raise RunnerError(f"cannot write {path}: {error.strerror}") from None

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


def default_jobs():
    text = os.environ.get("JOBS")
    if not text:
        return len(os.sched_getaffinity(0))
    if not text.isdigit():
        raise RunnerError(f"JOBS={text} is not a count")
    return int(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the script tests side by side, one unittest process a job.")
    parser.add_argument("modules", nargs="*", help="test modules (default: every test_*.py in --start)")
    parser.add_argument("--start", default=HERE, help="folder of the test modules (default: this script's)")
    parser.add_argument("--jobs", type=int, default=None, help="jobs at once (default: JOBS, else the cores)")
    parser.add_argument("--durations", default=DURATIONS, help="recorded processor seconds of each job")
    parser.add_argument("--record", action="store_true", help="write this run's processor seconds into --durations")
    parser.add_argument("--list", action="store_true", help="print the jobs in the order they would start, and stop")
    parser.add_argument("--times", help="write each job's wall and processor seconds here, the longest first")
    options = parser.parse_args(arguments)

    try:
        jobs_at_once = default_jobs() if options.jobs is None else options.jobs
        if jobs_at_once < 1:
            raise RunnerError("--jobs must be at least 1")
        start = os.path.abspath(options.start)
        modules = options.modules or sorted(os.path.basename(path)[:-3] for path in glob.glob(os.path.join(start, "test_*.py")))
        if not modules:
            raise RunnerError(f"no test modules in {start}")
        seconds = {} if options.record else read_durations(options.durations)
        sys.path.insert(0, start)
        jobs = plan([job for module in modules for job in module_jobs(module)], seconds)
    except RunnerError as error:
        print(f"run_tests: {error}", file=sys.stderr)
        return 2

    if options.list:
        for job in jobs:
            print(f"{seconds[job]:9.2f} {job}" if job in seconds else f"{'-':>9} {job}")
        return 0

    print(f"{len(jobs)} jobs from {len(modules)} modules, {jobs_at_once} at once", flush=True)
    began = time.monotonic()
    base = tempfile.mkdtemp(prefix="run_tests.")
    results = []
    try:
        slots = jobserver.Slots(jobs_at_once)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
            # each job in a folder of its own, which is also its TMPDIR and
            # working folder, so that no two tests share a file name
            futures = [pool.submit(run_job, job, start, tempfile.mkdtemp(prefix=f"{number:03d}.", dir=base), slots)
                       for number, job in enumerate(jobs)]
            for future in concurrent.futures.as_completed(futures):
                results.append(future.result())
                show(results[-1])
    finally:
        shutil.rmtree(base, ignore_errors=True)

    try:
        if options.record:
            write_durations(options.durations, results)
        if options.times:
            write_times(options.times, results)
    except RunnerError as error:
        print(f"run_tests: {error}", file=sys.stderr)
        return 2

    # summary
    bad = [result for result in results if result.status != "ok"]
    tests = sum(result.tests for result in results)
    misses = sum(result.misses for result in results)
    print()
    print(f"{len(results)} jobs, {tests} tests, {len(bad)} jobs not ok, {misses} listed misses (expected failures)")
    print(f"wall {time.monotonic() - began:.1f} s, processor time {sum(result.seconds for result in results):.1f} s")
    for result in sorted(bad, key=lambda result: result.job):
        print(f"  {result.status:<5} {result.job}")
    print("script tests: " + ("PASS" if not bad else "FAIL"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
