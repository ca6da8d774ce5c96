# ======================================================================
# test_run_tests.py
# Test runner verdicts, order and folders on planted modules
# ======================================================================
import os
import re
import resource
import subprocess
import sys
import tempfile
import unittest

import jobserver
import run_tests
from common import ROOT

RUNNER  = os.path.join(ROOT, "tests", "scripts", "run_tests.py")
PLANTED = os.path.join(ROOT, "tests", "cases", "runner")


class RunnerCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.durations = os.path.join(self.folder.name, "durations.txt")

    def tearDown(self):
        self.folder.cleanup()

    def run_planted(self, *arguments, environment=None):
        return subprocess.run([sys.executable, RUNNER, "--start", PLANTED, "--jobs", "2", *arguments],
                              capture_output=True, text=True, env=environment)

    def recorded(self, *modules):
        return self.run_planted("--record", "--durations", self.durations, *modules)

    def statuses(self, stdout):
        return {job: status for status, job in re.findall(r"^(ok|FAIL|ERROR|SKIP)\s+[\d.]+ s\s+[\d.]+ s cpu  (\S+)", stdout, re.M)}

    def write_durations(self, text):
        with open(self.durations, "w") as file:
            file.write(text)

# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------


class Verdicts(RunnerCase):
    def test_passing_modules_pass(self):
        result = self.recorded("planted_pass")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(self.statuses(result.stdout), {"planted_pass.Shared": "ok", "planted_pass.Apart.test_one": "ok",
                                                        "planted_pass.Apart.test_two": "ok"})
        self.assertIn("planted_pass.Shared (2 tests)", result.stdout)
        self.assertTrue(result.stdout.rstrip().endswith("script tests: PASS"))

    def test_a_failing_test_fails_the_run(self):
        result = self.recorded("planted_pass", "planted_fail")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        statuses = self.statuses(result.stdout)
        self.assertEqual(statuses["planted_fail.Failing.test_fails"], "FAIL")
        self.assertEqual(statuses["planted_fail.Failing.test_passes"], "ok")
        self.assertIn("AssertionError: 1 != 2", result.stdout)
        self.assertTrue(result.stdout.rstrip().endswith("script tests: FAIL"))

    def test_an_erring_test_fails_the_run(self):
        result = self.recorded("planted_error")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(self.statuses(result.stdout), {"planted_error.Erring.test_raises": "ERROR"})
        self.assertIn("RuntimeError: planted error", result.stdout)

    def test_a_module_that_cannot_be_imported_fails_the_run(self):
        result = self.recorded("planted_pass", "planted_import")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(self.statuses(result.stdout)["planted_import"], "ERROR")

    def test_a_skipped_test_fails_the_run(self):
        result = self.recorded("planted_skip")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(self.statuses(result.stdout), {"planted_skip.Skipping.test_skips": "SKIP"})

    def test_a_listed_miss_passes_and_is_counted(self):
        result = self.recorded("planted_miss")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("(1 test, 1 listed miss)", result.stdout)
        self.assertIn("1 listed misses", result.stdout)

    def test_no_modules_is_an_error(self):
        result = self.recorded()
        self.assertEqual(result.returncode, 2)
        self.assertIn("no test modules", result.stderr)

    def test_no_jobs_at_once_is_refused(self):
        result = subprocess.run([sys.executable, RUNNER, "--start", PLANTED, "--jobs", "0", "--record", "planted_pass"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("--jobs must be at least 1", result.stderr)

    def test_a_garbled_jobs_count_is_refused(self):
        result = subprocess.run([sys.executable, RUNNER, "--start", PLANTED, "--record", "planted_pass"],
                                capture_output=True, text=True, env=dict(os.environ, JOBS="many"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("JOBS=many is not a count", result.stderr)

    def test_each_job_has_a_folder_of_its_own(self):
        log = os.path.join(self.folder.name, "writers.txt")
        result = self.run_planted("--record", "--durations", self.durations, "planted_files",
                                  environment=dict(os.environ, PLANTED_LOG=log))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        with open(log) as file:
            writers = dict(line.split(" ", 1) for line in file.read().splitlines())
        self.assertEqual(sorted(writers), ["first", "second"])
        self.assertNotEqual(writers["first"], writers["second"])


class JobTime(unittest.TestCase):
    def test_a_job_reports_what_the_kernel_charged_its_process(self):
        with tempfile.TemporaryDirectory() as folder:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = run_tests.run_job("planted_pass.Shared", PLANTED, folder, jobserver.Slots(1, flags=""))
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.assertEqual((result.status, result.tests), ("ok", 2), result.output)
        charged = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.assertGreater(result.seconds, 0.0)
        self.assertAlmostEqual(result.seconds, charged, delta=0.005)


class VerdictLines(unittest.TestCase):
    def test_closing_lines(self):
        cases = [(0, "Ran 2 tests in 0.1s\n\nOK\n", "ok"),
                 (0, "Ran 1 test in 0.1s\n\nOK (skipped=1)\n", "SKIP"),
                 (1, "Ran 2 tests in 0.1s\n\nFAILED (failures=2)\n", "FAIL"),
                 (1, "Ran 2 tests in 0.1s\n\nFAILED (failures=1, errors=1)\n", "ERROR"),
                 (0, "Ran 0 tests in 0.0s\n\nOK\n", "ERROR"),
                 (0, "Segmentation fault\n", "ERROR"),
                 (1, "Ran 2 tests in 0.1s\n\nOK\n", "ERROR")]
        for code, output, status in cases:
            with self.subTest(output=output):
                self.assertEqual(run_tests.verdict(code, output)[0], status)

# ----------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------


class Order(RunnerCase):
    JOBS = ("planted_pass.Shared", "planted_pass.Apart.test_one", "planted_pass.Apart.test_two")

    def listed(self):
        result = self.run_planted("--list", "--durations", self.durations, "planted_pass")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return [line.split()[1] for line in result.stdout.splitlines()]

    def test_longest_first_in_both_orders(self):
        self.write_durations("5.0 planted_pass.Shared\n1.0 planted_pass.Apart.test_one\n3.0 planted_pass.Apart.test_two\n")
        self.assertEqual(self.listed(), ["planted_pass.Shared", "planted_pass.Apart.test_two", "planted_pass.Apart.test_one"])
        self.write_durations("1.0 planted_pass.Shared\n5.0 planted_pass.Apart.test_one\n3.0 planted_pass.Apart.test_two\n")
        self.assertEqual(self.listed(), ["planted_pass.Apart.test_one", "planted_pass.Apart.test_two", "planted_pass.Shared"])

    def test_a_job_without_a_time_starts_first(self):
        self.write_durations("5.0 planted_pass.Shared\n1.0 planted_pass.Apart.test_one\n")
        self.assertEqual(self.listed()[0], "planted_pass.Apart.test_two")

    def test_recorded_times_are_read_back(self):
        result = self.recorded("planted_pass")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(sorted(run_tests.read_durations(self.durations)), sorted(self.JOBS))

    def test_a_partial_record_keeps_the_other_times(self):
        self.write_durations("7.5 planted_fail.Failing.test_passes\n9.0 planted_pass.Shared\n")
        result = self.recorded("planted_pass")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        seconds = run_tests.read_durations(self.durations)
        self.assertEqual(sorted(seconds), sorted(self.JOBS + ("planted_fail.Failing.test_passes",)))
        self.assertEqual(seconds["planted_fail.Failing.test_passes"], 7.5)
        self.assertLess(seconds["planted_pass.Shared"], 9.0)

    def test_garbled_durations_fail(self):
        self.write_durations("5.0 planted_pass.Shared\nfast planted_pass.Apart.test_one\n")
        result = self.run_planted("--durations", self.durations, "planted_pass")
        self.assertEqual(result.returncode, 2)
        self.assertIn("durations.txt:2: unparsed line", result.stderr)

    def test_a_job_listed_twice_fails(self):
        self.write_durations("5.0 planted_pass.Shared\n1.0 planted_pass.Shared\n")
        result = self.run_planted("--durations", self.durations, "planted_pass")
        self.assertEqual(result.returncode, 2)
        self.assertIn("listed twice", result.stderr)

    def test_missing_durations_fail(self):
        result = self.run_planted("--durations", self.durations, "planted_pass")
        self.assertEqual(result.returncode, 2)
        self.assertIn("does not exist", result.stderr)

    def test_times_list_every_job_the_longest_first(self):
        times = os.path.join(self.folder.name, "times.tsv")
        result = self.recorded("planted_pass", "--times", times)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        with open(times) as file:
            rows = [line.rstrip("\n").split("\t") for line in file]
        self.assertEqual(sorted(row[0] for row in rows), sorted(self.JOBS))
        processor = [float(row[2]) for row in rows]
        self.assertEqual(processor, sorted(processor, reverse=True))

    def test_times_that_cannot_be_written_fail(self):
        times = os.path.join(self.folder.name, "no such folder", "times.tsv")
        result = self.recorded("planted_pass", "--times", times)
        self.assertEqual(result.returncode, 2)
        self.assertIn("cannot write", result.stderr)


if __name__ == "__main__":
    unittest.main()
