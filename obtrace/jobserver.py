"""Sharing make's job slots: a client of GNU Make's job server (GNU Make manual, "Sharing Job
Slots with GNU make" and "POSIX Jobserver Interaction").

Under `make -jN` make tells each recipe how to reach its job server in MAKEFLAGS, as the word
`--jobserver-auth=fifo:PATH` (a named pipe; GNU Make 4.4) or `--jobserver-auth=R,W` (the read and
write ends of a pipe, open only in recipes make counts as recursive, those marked `+`; make 4.1
and older spell it `--jobserver-fds=R,W`). Where the word comes more than once, the last one
counts. Each recipe holds one slot without asking (the implicit slot); for each further job at
once it reads one byte (a token) from the job server and writes the same byte back when that job
ends, on an error too.

slot(limit) is what a pool of tool runs takes around each run: at most `limit` at once in this
process, and under make's job server the first run at once in the process uses the implicit
slot while each further one holds a token. So `make -jN` never has more than N such runs at once
over all its recipes, and a process run alone (no make, or `make -j` with no number, which starts
no job server) keeps its own limit only.
"""
from __future__ import annotations

import os
import select
import stat
import sys
import threading
from contextlib import contextmanager
from typing import Iterator, NamedTuple


class JobServerError(RuntimeError):
    """make's job server could not be read or written."""


class Auth(NamedTuple):
    """The job server a MAKEFLAGS value names: kind "fifo" (path), "fds" (read, write) or
    "other" (a form this client does not know; text holds it)."""
    kind: str
    text: str
    path: str = ""
    read: int = -1
    write: int = -1


def parse_makeflags(flags: str | None) -> Auth | None:
    """The job server named by a MAKEFLAGS value: the last --jobserver-auth (or the older
    --jobserver-fds) word before any `--` (after which come variable definitions), or None
    where there is none (no make, no -j, -j1, or -j with no number)."""
    found = None
    for word in (flags or "").split():
        if word == "--":
            break
        for option in ("--jobserver-auth=", "--jobserver-fds="):
            if word.startswith(option):
                found = word[len(option):]
    if found is None:
        return None
    if found.startswith("fifo:"):
        return Auth("fifo", found, path=found[len("fifo:"):])
    parts = found.split(",")
    if len(parts) == 2:
        try:
            return Auth("fds", found, read=int(parts[0]), write=int(parts[1]))
        except ValueError:
            pass
    return Auth("other", found)


class JobServer:
    """Slots of this process under make's job server, shared by any number of threads.

    kind "none": no job server; acquire() never waits. kind "implicit": under make, but with no
    job server this process can reach: only the implicit slot, so one holder at a time. kind
    "tokens": the implicit slot, then one token a further holder, read from read_fd (made
    non-blocking, this object's own) and written back to write_fd.

    One thread at a time waits on the job server (the reader); it also wakes when the implicit
    slot comes free, and takes that instead. A token is never waited for while the implicit slot
    is free: a recipe's own slot can't sit idle while its last run waits on other recipes."""

    def __init__(self, kind: str = "none", read_fd: int | None = None,
                 write_fd: int | None = None, how: str = ""):
        if kind not in ("none", "implicit", "tokens"):
            raise ValueError(f"job server kind {kind!r} is none, implicit or tokens")
        if (kind == "tokens") != (read_fd is not None and write_fd is not None):
            raise ValueError("a job server of tokens needs its read and write ends, no other kind")
        self.kind, self.how = kind, how
        self._read, self._write = read_fd, write_fd
        self._cond = threading.Condition()
        self._implicit_free = True
        self._reading = False
        self.tokens_held = 0
        self._wake_read = self._wake_write = None
        if kind == "tokens":
            self._wake_read, self._wake_write = os.pipe()
            os.set_blocking(self._wake_read, False)
            os.set_blocking(self._wake_write, False)

    def acquire(self) -> bytes | None:
        """Wait for a slot; returns the token to give back to release() (None: the implicit slot,
        or no job server)."""
        if self.kind == "none":
            return None
        if self.kind == "closed":
            raise JobServerError(f"make's job server ({self.how}) was closed by this process")
        with self._cond:
            while True:
                if self._implicit_free:
                    self._implicit_free = False
                    return None
                if self.kind == "tokens" and not self._reading:
                    self._reading = True
                    break
                self._cond.wait()
        try:
            return self._read_token()
        finally:
            with self._cond:
                self._reading = False
                self._cond.notify_all()

    def _read_token(self) -> bytes | None:
        poller = select.poll()
        poller.register(self._read, select.POLLIN)
        poller.register(self._wake_read, select.POLLIN)
        while True:
            with self._cond:
                if self._implicit_free:
                    self._implicit_free = False
                    return None
            try:
                token = os.read(self._read, 1)
            except BlockingIOError:
                token = None
            if token == b"":
                raise JobServerError(f"make's job server ({self.how}) was closed")
            if token:
                with self._cond:
                    self.tokens_held += 1
                return token
            for fd, _ in poller.poll():
                if fd == self._wake_read:
                    try:
                        while os.read(self._wake_read, 64):
                            pass
                    except BlockingIOError:
                        pass

    def release(self, token: bytes | None) -> None:
        """Give back a slot acquire() returned: the implicit slot, or the same byte to make."""
        if self.kind == "none":
            return
        if token is None:
            with self._cond:
                self._implicit_free = True
                self._cond.notify_all()
            if self._wake_write is not None:
                try:
                    os.write(self._wake_write, b"!")
                except BlockingIOError:
                    pass            # the reader has wake-ups waiting already
            return
        while True:
            try:
                if os.write(self._write, token) == 1:
                    break
            except BlockingIOError:
                poller = select.poll()
                poller.register(self._write, select.POLLOUT)
                poller.poll()
        with self._cond:
            self.tokens_held -= 1

    def close(self) -> None:
        """Close the descriptors this object opened (not those make passed)."""
        for fd in {self._read, self._wake_read, self._wake_write} - {None}:
            os.close(fd)
        self._read = self._wake_read = self._wake_write = None
        self.kind = "closed"

    @contextmanager
    def held(self) -> Iterator[None]:
        """One slot for the body of a with statement; given back however the body ends."""
        token = self.acquire()
        try:
            yield
        finally:
            self.release(token)


def _same_pipe(read: int, write: int) -> bool:
    """Both descriptors open, and ends of one pipe."""
    try:
        r, w = os.fstat(read), os.fstat(write)
    except OSError:
        return False
    return (stat.S_ISFIFO(r.st_mode) and stat.S_ISFIFO(w.st_mode)
            and (r.st_dev, r.st_ino) == (w.st_dev, w.st_ino))


def from_makeflags(flags: str | None, say=None) -> JobServer:
    """The job server a MAKEFLAGS value names, opened for this process. Where it names one this
    process can't reach (descriptors not open here: a recipe not marked `+`; negative ones; a
    named pipe that can't be opened; a form not known), only the implicit slot is used, and
    say() is called once with a one-line reason (default: printed on stderr)."""
    auth = parse_makeflags(flags)
    if auth is None:
        return JobServer("none", how="no job server")
    if say is None:
        def say(line: str) -> None:
            print(line, file=sys.stderr, flush=True)

    def implicit(why: str) -> JobServer:
        say(f"obtrace: make's job server (--jobserver-auth={auth.text}) {why}: ngspice runs "
            f"one at a time in this process")
        return JobServer("implicit", how=auth.text)

    if auth.kind == "fifo":
        try:
            fd = os.open(auth.path, os.O_RDWR | os.O_NONBLOCK)
        except OSError as exc:
            return implicit(f"can't be opened ({exc.strerror})")
        if not stat.S_ISFIFO(os.fstat(fd).st_mode):
            os.close(fd)
            return implicit("is not a named pipe")
        return JobServer("tokens", fd, fd, how=auth.text)
    if auth.kind == "fds":
        if auth.read < 0 or auth.write < 0:
            return implicit("is not passed to this recipe (mark the recipe `+` to pass it)")
        if not _same_pipe(auth.read, auth.write):
            return implicit("is not open in this process (mark the recipe `+` to pass it)")
        # The read end is shared with make and every other recipe and must stay blocking; a
        # descriptor of this process's own (a new open of the same pipe) is made non-blocking.
        try:
            fd = os.open(f"/proc/self/fd/{auth.read}", os.O_RDONLY | os.O_NONBLOCK)
        except OSError as exc:
            return implicit(f"can't be opened again without blocking ({exc.strerror})")
        return JobServer("tokens", fd, auth.write, how=auth.text)
    return implicit("has a form this client does not read")


_CLIENTS: dict[int, JobServer] = {}       # by process id: a forked child opens its own
_CLIENTS_LOCK = threading.Lock()
_LOCAL: dict[int, threading.BoundedSemaphore] = {}


def client() -> JobServer:
    """This process's job server, from MAKEFLAGS as it is at the first call."""
    with _CLIENTS_LOCK:
        pid = os.getpid()
        if pid not in _CLIENTS:
            _CLIENTS[pid] = from_makeflags(os.environ.get("MAKEFLAGS"))
        return _CLIENTS[pid]


@contextmanager
def slot(limit: int) -> Iterator[None]:
    """One slot for a tool run: at most `limit` holders at once in this process (one count a
    limit, however many pools ask), and under make's job server one of make's slots each."""
    with _CLIENTS_LOCK:
        if limit not in _LOCAL:
            _LOCAL[limit] = threading.BoundedSemaphore(limit)
        local = _LOCAL[limit]
    with local:
        with client().held():
            yield
