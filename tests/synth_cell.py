"""The synthetic a21oi_1 cell of tests/cases/liberty/a21oi_synth.py (values written by that file,
not characterised), loaded once for the tests that build Liberty or judge gates on it."""
from __future__ import annotations

import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


def load():
    s = importlib.util.spec_from_file_location("a21oi_synth", CASES / "a21oi_synth.py")
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


SYN = load()
