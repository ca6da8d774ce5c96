# ======================================================================
# test_jobserver.py
# Run slots against a local limit and a jobserver fifo
# ======================================================================
import os
import tempfile
import threading
import time
import unittest

import jobserver

GUARD = 60  # seconds before a run that never gets in counts as a failure


class Crowd:
    """Threads that each hold a slot until the gate opens."""

    def __init__(self, slots, count):
        self.slots = slots
        self.entered = threading.Semaphore(0)
        self.gate = threading.Event()
        self.lock = threading.Lock()
        self.inside = 0
        self.most = 0
        self.threads = [threading.Thread(target=self.hold) for _ in range(count)]
        for thread in self.threads:
            thread.start()

    def hold(self):
        with self.slots.slot():
            with self.lock:
                self.inside += 1
                self.most = max(self.most, self.inside)
            self.entered.release()
            self.gate.wait()
            with self.lock:
                self.inside -= 1

    def wait_for(self, count):
        return all(self.entered.acquire(timeout=GUARD) for _ in range(count))

    def finish(self):
        self.gate.set()
        for thread in self.threads:
            thread.join()


class LocalLimit(unittest.TestCase):
    def test_no_more_runs_than_the_limit(self):
        slots = jobserver.Slots(3, flags="")
        crowd = Crowd(slots, 6)
        self.assertTrue(crowd.wait_for(3))
        self.assertFalse(slots.local.acquire(blocking=False))
        crowd.finish()
        self.assertEqual(crowd.most, 3)

    def test_a_limit_below_one_is_refused(self):
        with self.assertRaises(ValueError):
            jobserver.Slots(0, flags="")

    def test_pipe_jobservers_are_left_alone(self):
        self.assertIsNone(jobserver.jobserver_fifo(" -j4 --jobserver-auth=3,4"))
        self.assertIsNone(jobserver.Slots(2, flags=" -j4 --jobserver-auth=3,4").server)


class MakeJobserver(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "fifo")
        os.mkfifo(self.path)
        self.make = os.open(self.path, os.O_RDWR | os.O_NONBLOCK)

    def tearDown(self):
        os.close(self.make)
        self.folder.cleanup()

    def test_own_slot_and_tokens(self):
        os.write(self.make, b"++")
        slots = jobserver.Slots(8, flags=f" -j3 --jobserver-auth=fifo:{self.path}")
        crowd = Crowd(slots, 5)
        self.assertTrue(crowd.wait_for(3))
        with self.assertRaises(BlockingIOError):
            os.read(self.make, 1)
        crowd.finish()
        self.assertEqual(crowd.most, 3)
        self.assertEqual(os.read(self.make, 8), b"++")

    def test_a_waiting_run_takes_the_own_slot_when_it_comes_free(self):
        waiting = threading.Event()

        class Watched(jobserver.Slots):
            def take(self):
                if self.own.locked():
                    waiting.set()
                return super().take()

        slots = Watched(2, flags=f" -j2 --jobserver-auth=fifo:{self.path}")
        crowd = Crowd(slots, 1)
        self.assertTrue(crowd.wait_for(1))
        ran = []

        def run():
            with slots.slot():
                ran.append(True)

        second = threading.Thread(target=run)
        second.start()
        self.assertTrue(waiting.wait(GUARD))

        # the second run is inside take() before the first gives its slot back
        time.sleep(3 * jobserver.POLL)
        crowd.finish()
        second.join(GUARD)
        self.assertFalse(second.is_alive(), "the second run never took the freed slot")
        self.assertEqual(ran, [True])
        with self.assertRaises(BlockingIOError):
            os.read(self.make, 1)

    def test_the_last_fifo_named_counts(self):
        flags = f" -j2 --jobserver-auth=fifo:/nonexistent --jobserver-auth=fifo:{self.path}"
        self.assertEqual(jobserver.jobserver_fifo(flags), self.path)

    def test_a_missing_fifo_fails(self):
        with self.assertRaisesRegex(RuntimeError, "cannot be opened"):
            jobserver.Slots(2, flags=f" -j2 --jobserver-auth=fifo:{self.path}.absent")


if __name__ == "__main__":
    unittest.main()
