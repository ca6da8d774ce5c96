# ======================================================================
# jobserver.py
# Run slots shared with make's jobserver
# ======================================================================
import contextlib
import os
import re
import select
import threading

POLL = 0.1  # seconds between looks at the own slot and the fifo


def jobserver_fifo(flags):
    """The fifo of make's jobserver named in MAKEFLAGS, or None."""
    found = re.findall(r"--jobserver-auth=(\S+)", flags)
    if not found or not found[-1].startswith("fifo:"):
        return None
    return found[-1][len("fifo:"):]


class Slots:
    """At most `limit` runs at once. Under make -j the first run takes the
    slot that make gave this process and every further run a token of the
    jobserver, so that the recipes that make runs side by side share its
    cores."""

    def __init__(self, limit, flags=None):
        if limit < 1:
            raise ValueError("a run needs at least one slot")
        self.local = threading.BoundedSemaphore(limit)
        self.own = threading.Lock()
        self.server = None
        path = jobserver_fifo(os.environ.get("MAKEFLAGS", "") if flags is None else flags)
        if path:
            try:
                self.server = os.open(path, os.O_RDWR | os.O_NONBLOCK)
            except OSError as error:
                raise RuntimeError(f"make's jobserver {path} cannot be opened: {error.strerror}") from error

    def __del__(self):
        if getattr(self, "server", None) is not None:
            os.close(self.server)

    def take(self):
        # A run that waits for a token must also see this process's own
        # slot come free, or processes that each hold one slot and wait for
        # a second would wait for each other for ever. So it looks at both
        # in turn rather than blocking on the fifo.
        while True:
            if self.server is None or self.own.acquire(blocking=False):
                return None
            readable, _, _ = select.select([self.server], [], [], POLL)
            if not readable:
                continue
            try:
                token = os.read(self.server, 1)
            except BlockingIOError:
                continue
            if not token:
                raise RuntimeError("make's jobserver closed while runs were waiting")
            return token

    def give(self, token):
        if token is not None:
            os.write(self.server, token)
        elif self.server is not None:
            self.own.release()

    @contextlib.contextmanager
    def slot(self):
        with self.local:
            token = self.take()
            try:
                yield
            finally:
                self.give(token)
