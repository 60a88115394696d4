"""SDF round trip (obtrace specification, §13): OpenSTA writes the SDF of a design timed with
the project's Liberty, SPEF and SDC, and a fresh OpenSTA reads it back on the same design with no
warning, every arc annotated, and the same path arrivals within the SDF's rounding."""
from __future__ import annotations

import os
from pathlib import Path

from . import path as sta_path
from .runner import StaError


def roundtrip(liberty: Path, verilog: Path, spef: Path, sdc: Path, workdir: Path, *,
              top: str = sta_path.TOP, from_port: str = sta_path.FROM, to_port: str = sta_path.TO,
              digits: int = 6) -> dict:
    """Write workdir/<top>.sdf from a timed run, read it back in a fresh run, and compare.

    Returns {'sdf': path, 'written': timing of the SPEF run, 'read': timing of the SDF run,
    'max_diff_ns': largest arrival difference over both edges and all points}. Raises StaError
    on any warning, an unannotated arc, or an arrival that differs by more than the rounding of
    `digits` decimals allows."""
    workdir = Path(workdir)
    sdf = workdir / f"{top}.sdf"
    tmp = workdir / f"{top}.sdf.{os.getpid()}.tmp"
    try:
        written = sta_path.run_timing(liberty, verilog, sdc, workdir, "sdf_write", top=top,
                                   from_port=from_port, to_port=to_port, spef=spef,
                                   sdf_out=tmp, sdf_digits=digits)
        if not tmp.is_file():
            raise StaError(f"OpenSTA wrote no SDF ({tmp})")
        tmp.replace(sdf)
    finally:
        if tmp.exists():
            tmp.unlink()
    read = sta_path.run_timing(liberty, verilog, sdc, workdir, "sdf_read", top=top,
                            from_port=from_port, to_port=to_port, sdf=sdf)
    not_annotated = read["sdf_annotation"]["total"][2]
    if not_annotated:
        raise StaError(f"SDF {sdf} left {not_annotated} arcs unannotated")
    worst = compare_arrivals(written, read, digits)
    return {"sdf": sdf, "written": written, "read": read, "max_diff_ns": worst}


def tolerance(k: int, digits: int) -> float:
    """The agreement allowed at the k-th pin of a path (0 first): k SDF entries of half a unit in
    the last digit each, plus the two reports' own unit and 1e-6 ns."""
    return (k * 0.5 + 1.0) * 10.0 ** (-digits) + 1e-6


def compare_arrivals(written: dict, read: dict, digits: int) -> float:
    """The largest |arrival| difference (ns) between the path timed from the Liberty (written) and
    from the SDF read back (read), per edge and pin; a different path, or a difference past
    tolerance(k, digits) at any pin, raises StaError."""
    worst = 0.0
    for edge in ("rise", "fall"):
        a, b = written[edge]["points"], read[edge]["points"]
        if [p["pin"] for p in a] != [p["pin"] for p in b] or \
                [p["edge"] for p in a] != [p["edge"] for p in b]:
            raise StaError(f"SDF read back gives a different {edge} path: "
                           f"{[p['pin'] for p in a]} vs {[p['pin'] for p in b]}")
        for k, (pa, pb) in enumerate(zip(a, b)):
            diff = abs(pa["arrival_ns"] - pb["arrival_ns"])
            worst = max(worst, diff)
            if diff > tolerance(k, digits):
                raise StaError(f"SDF read back: {edge} arrival at {pa['pin']} is "
                               f"{pb['arrival_ns']} ns, timed {pa['arrival_ns']} ns")
    return worst
