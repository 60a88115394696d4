"""make's job server and the ngspice runner (obtrace.jobserver; GNU Make manual, "Sharing Job
Slots with GNU make"): under `make -jN` no more than N ngspice processes at once over every
recipe; OBTRACE_JOBS keeps its meaning for a process run alone; a token is given back however a
run ends. The tool-run record (obtrace.tools.runs_record) and its overlap count
(obtrace.tools.peak_overlap) are what the make runs are judged from.

The make runs use tests/cases/jobserver/: a Makefile whose every target is one process of decks.py,
which runs a few RC transients (some 50 000 time points each) through
obtrace.char.runner.run_decks with OBTRACE_JOBS=8 and writes its record to a JSON file.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from obtrace import jobserver, spec, tools
from obtrace.jobserver import Auth, JobServer, from_makeflags, parse_makeflags

CASES = spec.REPO / "tests" / "cases" / "jobserver"
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "GNUMAKEFLAGS", "MAKELEVEL", "MAKEFILES",
                  "MAKEOVERRIDES")
LOST = "jobserver tokens"           # make's own message when tokens did not come back
FALLBACK = "obtrace: make's job server"
HANG = 300                          # seconds after which a make run counts as hung (a failure)


# ---- MAKEFLAGS ----------------------------------------------------------------------------------

def test_fifo_form():
    assert parse_makeflags("s -j4 --jobserver-auth=fifo:jobs/GMfifo4711") == \
        Auth("fifo", "fifo:jobs/GMfifo4711", path="jobs/GMfifo4711")


def test_descriptor_forms():
    assert parse_makeflags(" -j4 --jobserver-auth=3,4") == Auth("fds", "3,4", read=3, write=4)
    # make 4.1 and older
    assert parse_makeflags("ks -j8 --jobserver-fds=5,6") == Auth("fds", "5,6", read=5, write=6)


def test_the_last_of_several_counts():
    # what make 4.4 gives a recipe not marked `+` under --jobserver-style=pipe
    auth = parse_makeflags("s -j4 --jobserver-auth=3,4 --jobserver-auth=-2,-2")
    assert auth == Auth("fds", "-2,-2", read=-2, write=-2)
    assert parse_makeflags("--jobserver-auth=fifo:a --jobserver-auth=fifo:b").path == "b"
    assert parse_makeflags("--jobserver-auth=fifo:a --jobserver-fds=7,8").read == 7


@pytest.mark.parametrize("flags", [None, "", "s", "ks -j1", "s -j", "-j", "k -j -- X=1",
                                   "-j4 -- X=--jobserver-auth=fifo:x"])
def test_no_job_server(flags):
    """No make, no -j, -j1, -j with no number (make starts no job server then); a definition
    after `--` is a variable, not an option."""
    assert parse_makeflags(flags) is None
    assert from_makeflags(flags).kind == "none"


def test_a_form_not_known():
    assert parse_makeflags("-j2 --jobserver-auth=sem:gmake_semaphore_1") == \
        Auth("other", "sem:gmake_semaphore_1")


# ---- the client ---------------------------------------------------------------------------------

def _opened(flags: str) -> tuple[JobServer, list[str]]:
    said: list[str] = []
    return from_makeflags(flags, say=said.append), said


def test_descriptors_not_open_fall_back_to_one_at_a_time():
    r, w = os.pipe()
    os.close(r)
    os.close(w)
    for flags in (f"-j4 --jobserver-auth={r},{w}",
                  "-j4 --jobserver-auth=3,4 --jobserver-auth=-2,-2"):
        js, said = _opened(flags)
        assert js.kind == "implicit"
        assert len(said) == 1 and "\n" not in said[0] and "one at a time" in said[0], said
    f = os.open(os.devnull, os.O_RDONLY)           # open, but no pipe
    try:
        js, said = _opened(f"-j4 --jobserver-auth={f},{f}")
        assert js.kind == "implicit" and len(said) == 1
    finally:
        os.close(f)


def test_a_fifo_that_cannot_be_opened_falls_back(tmp_path):
    js, said = _opened(f"-j4 --jobserver-auth=fifo:{tmp_path / 'no_such_fifo'}")
    assert js.kind == "implicit" and len(said) == 1 and "can't be opened" in said[0]


def test_open_job_servers_give_tokens(tmp_path):
    fifo = tmp_path / "fifo"
    os.mkfifo(fifo)
    js, said = _opened(f"-j4 --jobserver-auth=fifo:{fifo}")
    assert js.kind == "tokens" and said == []
    js.close()
    r, w = os.pipe()
    try:
        js, said = _opened(f"-j4 --jobserver-auth={r},{w}")
        assert js.kind == "tokens" and said == []
        assert os.get_blocking(r), "the shared read end must stay blocking"
        js.close()
        assert os.fstat(w), "make's write end stays open"
    finally:
        os.close(r)
        os.close(w)


def test_the_fallback_is_said_once_a_process(monkeypatch, capsys):
    monkeypatch.setattr(jobserver, "_CLIENTS", {})
    monkeypatch.setenv("MAKEFLAGS", "s -j4 --jobserver-auth=3,4 --jobserver-auth=-2,-2")
    for _ in range(3):
        assert jobserver.client().kind == "implicit"
    err = capsys.readouterr().err
    assert err.count(FALLBACK) == 1 and len(err.splitlines()) == 1, err


def _server(tokens: bytes) -> tuple[JobServer, int, int]:
    """A job server of this test's own: a pipe holding the given tokens."""
    r, w = os.pipe()
    os.write(w, tokens)
    os.set_blocking(r, False)
    return JobServer("tokens", r, w, how="test pipe"), r, w


def _left(r: int) -> bytes:
    """The tokens in the pipe now."""
    try:
        return os.read(r, 64)
    except BlockingIOError:
        return b""


def _wait_for(condition, what: str) -> None:
    for _ in range(6000):
        if condition():
            return
        time.sleep(0.01)
    raise AssertionError(f"never happened: {what}")


def test_implicit_slot_then_one_token_each_and_the_same_bytes_back():
    js, r, w = _server(b"ab")
    held = [js.acquire() for _ in range(3)]
    assert held[0] is None and sorted(held[1:]) == [b"a", b"b"]
    assert js.tokens_held == 2 and _left(r) == b""     # nothing more for a fourth
    got = []
    fourth = threading.Thread(target=lambda: got.append(js.acquire()))
    fourth.start()
    _wait_for(lambda: js._reading, "the fourth waits on the job server")
    js.release(held[2])
    fourth.join(HANG)
    assert not fourth.is_alive() and got == [held[2]]
    for token in (held[0], held[1], got[0]):
        js.release(token)
    assert js.tokens_held == 0 and sorted(_left(r)) == sorted(b"ab")


def test_a_waiter_takes_the_implicit_slot_when_it_comes_free():
    """The job server is empty (other recipes hold every token); the run waiting on it must take
    its own process's implicit slot when that comes free, or both recipes would wait forever."""
    js, r, w = _server(b"")
    first = js.acquire()
    assert first is None
    got = []
    waiter = threading.Thread(target=lambda: got.append(js.acquire()))
    waiter.start()
    _wait_for(lambda: js._reading, "the second waits on the job server")
    js.release(first)
    waiter.join(HANG)
    assert not waiter.is_alive() and got == [None]
    js.release(None)
    assert _left(r) == b""


def test_a_token_comes_back_when_the_run_raises():
    js, r, w = _server(b"x")
    with pytest.raises(ValueError):
        with js.held():                      # the implicit slot
            with js.held():                  # the token
                assert _left(r) == b""
                raise ValueError("a run that failed")
    assert _left(r) == b"x" and js.tokens_held == 0 and js._implicit_free


def test_many_threads_never_hold_more_than_the_slots():
    js, r, w = _server(b"++")
    lock, now, peak = threading.Lock(), [0], [0]

    def one(_):
        with js.held():
            with lock:
                now[0] += 1
                peak[0] = max(peak[0], now[0])
            time.sleep(0.002)
            with lock:
                now[0] -= 1

    threads = [threading.Thread(target=one, args=(k,)) for k in range(16)]
    for t in threads:
        t.start()
    for t in threads:
        t.join(HANG)
    assert not any(t.is_alive() for t in threads)
    assert 1 <= peak[0] <= 3 and _left(r) == b"++"


# ---- the record ---------------------------------------------------------------------------------

def _runs(tool: str, spans) -> list[dict]:
    return [{"tool": tool, "step": f"s{k}", "started": a, "ended": b, "seconds": b - a,
             "cpu_seconds": 0.0, "returncode": 0, "pid": 100 + k} for k, (a, b) in enumerate(spans)]


@pytest.mark.parametrize("first_is_long", [True, False])
def test_overlap_counts_runs_at_once_in_either_order(first_is_long):
    long_one = _runs("ngspice", [(0.0, 10.0)])
    short_ones = _runs("ngspice", [(1.0, 2.0), (3.0, 4.0), (3.5, 6.0), (9.0, 12.0)])
    other_tool = _runs("magic", [(0.0, 12.0), (0.5, 11.0)])
    records = (long_one + short_ones if first_is_long else short_ones + long_one) + other_tool
    assert tools.peak_overlap(records, "ngspice") == 3          # (0,10), (3,4), (3.5,6)
    assert tools.peak_overlap(list(reversed(records)), "ngspice") == 3
    assert tools.peak_overlap(records, "magic") == 2
    assert tools.peak_overlap(records, "sta") == 0


def test_runs_that_only_touch_are_not_at_once():
    in_a_row = _runs("ngspice", [(0.0, 1.0), (1.0, 2.0), (2.0, 3.0)])
    assert tools.peak_overlap(in_a_row, "ngspice") == 1
    one_overlap = _runs("ngspice", [(2.0, 3.0), (1.0, 2.0), (0.0, 1.5)])
    assert tools.peak_overlap(one_overlap, "ngspice") == 2


@pytest.mark.tools
def test_a_run_is_recorded_with_its_times_and_process(tmp_path):
    first = len(tools.RUNS)
    tools.run(["ngspice", "-v"], cwd=tmp_path, step="version for the record")
    (got,) = tools.runs_record(first)
    assert set(got) == {"tool", "step", "started", "ended", "seconds", "cpu_seconds",
                        "returncode", "pid"}
    assert got["tool"] == "ngspice" and got["step"] == "version for the record"
    assert got["returncode"] == 0 and got["pid"] == os.getpid()
    assert 0 < got["started"] <= got["ended"]
    assert json.loads(json.dumps(got)) == got
    assert tools.runs_summary(first)["ngspice"]["runs"] == 1


# ---- real runs under make -----------------------------------------------------------------------

def _env(**extra) -> dict[str, str]:
    """This environment without any outer make's variables, obtrace importable from this
    checkout."""
    env = {k: v for k, v in os.environ.items() if k not in MAKE_VARIABLES}
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(spec.REPO), env.get("PYTHONPATH")) if p)
    env.update(extra)
    return env


def _make(folder: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "-C", str(folder), "-f", str(CASES / "Makefile"),
                           f"PYTHON={sys.executable}", *args],
                          env=_env(OBTRACE_JOBS="8"), capture_output=True, text=True,
                          timeout=HANG)


def _records(folder: Path, names) -> dict[str, list[dict]]:
    got = {}
    for name in names:
        path = folder / f"{name}.json"
        assert path.is_file(), f"{name} wrote no record"
        got[name] = [r for r in json.loads(path.read_text()) if r["tool"] == "ngspice"]
    return got


def _all(records: dict[str, list[dict]]) -> list[dict]:
    return [r for runs in records.values() for r in runs]


TARGETS = [f"t{k}" for k in range(1, 7)]


@pytest.mark.tools
def test_make_j4_runs_at_most_four_ngspice_in_all(tmp_path):
    """Six processes of four decks each, OBTRACE_JOBS=8 (alone they would run up to 24 at
    once): under make -j4 (a named pipe, make 4.4's job server) never more than four at once
    over all of them, and more than one."""
    done = _make(tmp_path, "-j4")
    assert done.returncode == 0, done.stderr
    assert LOST not in done.stderr and FALLBACK not in done.stderr, done.stderr
    records = _records(tmp_path, TARGETS)
    for name, runs in records.items():
        assert len(runs) == 4 and all(r["returncode"] == 0 for r in runs), (name, runs)
    assert len({r["pid"] for r in _all(records)}) == len(TARGETS)
    assert 2 <= tools.peak_overlap(_all(records), "ngspice") <= 4


@pytest.mark.tools
def test_make_j4_with_the_job_server_as_descriptors(tmp_path):
    """The older form (--jobserver-auth=R,W, recipes marked `+`): two processes of four decks
    under make -j4 leave two tokens free; a process takes them, and four at once at most."""
    names = ["t1", "t2"]
    done = _make(tmp_path, "-j4", "--jobserver-style=pipe", "RECURSIVE=yes",
                 f"TARGETS={' '.join(names)}")
    assert done.returncode == 0, done.stderr
    assert LOST not in done.stderr and FALLBACK not in done.stderr, done.stderr
    records = _records(tmp_path, names)
    assert all(len(runs) == 4 for runs in records.values())
    assert max(tools.peak_overlap(runs, "ngspice") for runs in records.values()) >= 2, \
        "no process took a token"
    assert tools.peak_overlap(_all(records), "ngspice") <= 4


@pytest.mark.tools
def test_a_recipe_without_the_pipe_runs_one_at_a_time_and_says_so(tmp_path):
    """Under --jobserver-style=pipe a recipe not marked `+` gets no job server: each process
    runs its decks one at a time and says so once."""
    names = ["t1", "t2"]
    done = _make(tmp_path, "-j4", "--jobserver-style=pipe", f"TARGETS={' '.join(names)}",
                 "DECKS=3")
    assert done.returncode == 0, done.stderr
    assert done.stderr.count(FALLBACK) == len(names), done.stderr
    records = _records(tmp_path, names)
    for name, runs in records.items():
        assert len(runs) == 3 and tools.peak_overlap(runs, "ngspice") == 1, (name, runs)


@pytest.mark.tools
def test_alone_obtrace_jobs_keeps_its_meaning(tmp_path):
    out = tmp_path / "alone.json"
    done = subprocess.run([sys.executable, str(CASES / "decks.py"), "--name", "alone",
                           "--decks", "6", "--out", str(out), "--root", str(tmp_path / "runs")],
                          env=_env(OBTRACE_JOBS="3"), capture_output=True, text=True,
                          timeout=HANG)
    assert done.returncode == 0, done.stderr
    assert FALLBACK not in done.stderr
    runs = [r for r in json.loads(out.read_text()) if r["tool"] == "ngspice"]
    assert len(runs) == 6
    assert 2 <= tools.peak_overlap(runs, "ngspice") <= 3


@pytest.mark.tools
def test_failed_decks_give_their_tokens_back(tmp_path):
    """The last process (run once another has ended, so make's tokens are free for it) has
    every deck fail. make -k still finishes, names the failure, and has every token back (make
    says so where it has not: "INTERNAL: Exiting with N jobserver tokens available")."""
    done = _make(tmp_path, "-j4", "-k", "TARGETS=t1", "LAST=f1", "FAIL=f1")
    assert done.returncode == 2, done.stderr
    assert LOST not in done.stderr, done.stderr
    assert "f1: ngspice run f1-" in done.stderr and "exited 3" in done.stderr
    records = _records(tmp_path, ["t1", "f1"])
    assert len(records["t1"]) == 4 and all(r["returncode"] == 0 for r in records["t1"])
    failed = records["f1"]
    assert failed and all(r["returncode"] == 3 for r in failed), failed
    assert tools.peak_overlap(failed, "ngspice") >= 2, "the failing process held no token"
    assert tools.peak_overlap(_all(records), "ngspice") <= 4
