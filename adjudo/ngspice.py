"""Batch ngspice 45 runner.

A deck is plain ngspice text (netlist plus a `.control` block). The runner puts the kit's model
library for the asked corner and the temperature in front of it, runs it in its own directory under
`build/runs/` with a `.spiceinit` (`ngbehavior=hsa`, see shared/KIT-NOTES.md), and collects the
figures the deck prints as lines of the form

    @@ name value

(`echo "@@ delay $&tdel"` in the control block). The deck's last act must be `echo "@@ done 1"`:
a run that does not reach it, exits non-zero, prints an ngspice error, fails a `meas`, prints a
non-finite figure or passes its count limits raises `SimError` naming the deck and corner. A figure
is never returned from a run that failed.

Limits are counts, never seconds. ngspice's own iteration limits stop a point that does not
converge (itl1 = 100 Newton iterations at the operating point, itl4 = 10 per time point, then the
time step is cut until "timestep too small"). On top of them the runner puts `stop after N` at the
head of every `.control` block: no single analysis may take more than `max_points` (default
MAX_POINTS) accepted points; ngspice then interrupts it and the run is an error. The wall-clock
`timeout` is only a last-resort guard against a hung process, far above any real run; no test
relies on it.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import env, results

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MM_CORNERS = tuple(c + "_mm" for c in CORNERS)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Lines of ngspice output that mean the run cannot be trusted.
_FATAL = [
    re.compile(p, re.I) for p in (
        r"^\s*error\b", r"\berror:", r"simulation\(s\) aborted", r"timestep too small",
        r"singular matrix", r"no convergence", r"unknown subckt", r"could not find",
        r"measure .*failed", r"meas.*failed", r"\bfatal\b", r"cannot open", r"no such vector",
        r"unable to find definition of model", r"gmin stepping failed", r"source stepping failed",
        r"unknown model", r"too few nodes", r"is not a valid", r"can't find model",
    )
]
# Lines that look alarming but are harmless (kit noise).
_BENIGN = [re.compile(p, re.I) for p in (r"warning", r"^note:", r"unrecognized parameter \(nf\)")]
_FIG = re.compile(r"^@@\s+(\S+)\s+(\S+)\s*$")


class SimError(RuntimeError):
    """A simulation failed, did not converge, timed out or printed no figure."""


@dataclass
class SimResult:
    name: str
    corner: str
    temp: float
    figures: dict = field(default_factory=dict)   # name -> float or list of floats
    workdir: Path | None = None
    seconds: float = 0.0
    stdout: str = ""

    def __getitem__(self, k):
        return self.figures[k]


def fast_lib() -> Path:
    """A copy of the combined library without the legacy `corners/<c>.spice` includes (RF, SONOS, ESD,
    varactor and special-cell models none of our circuits uses).

    It loads seconds faster per deck. For every device our circuits use (nfet/pfet_01v8 and _lvt,
    pnp_05v5 both sizes, res_xhigh_po, cap_mim_m3_1) it gives the kit library's figures bit for bit at
    tt, ss, ff, sf, fs and the _mm mismatch sections (issue 24, measured on this kit: operating points at
    -40 / 27 / 125 C; ../shared/KIT-NOTES.md's caution about the pnp at non-tt corners did not hold here,
    tests/test_runner.py holds the equality at ss, ff and ss_mm). Decks at the process Monte Carlo
    section `mc`, which this was not checked at, keep the kit's library.
    Its FET models are a copy of the kit's continuous/models_fet.spice holding only the subcircuits of
    FET_MODELS (the four our circuits and tables use; each subcircuit is self-contained): a deck loads in
    2.4 s of CPU instead of 3.6 s (8 s with the kit's whole library), and a device of another model is an
    `unknown subckt` error naming it.
    Generated into build/ at run time from the kit, regenerated when the kit's files change.
    """
    src = env.combined_lib()
    out = env.BUILD / "pdk" / "sky130_fast.lib.spice"
    fets = src.parent / "continuous" / "models_fet.spice"
    stamp = (f"* from {src} mtime {src.stat().st_mtime_ns}, {fets.name} mtime {fets.stat().st_mtime_ns}, "
             f"FETs {' '.join(FET_MODELS)}\n")
    with _FAST_LIB_LOCK:   # run_many's threads all ask for it at once on a fresh tree
        if out.is_file() and out.read_text().startswith(stamp):
            return out
        return _write_fast_lib(src, out, stamp)


_FAST_LIB_LOCK = threading.Lock()
FET_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


def _fet_subset(src: Path, out: Path, stamp: str) -> Path:
    """The kit's models_fet.spice with only the subcircuits of FET_MODELS (and everything outside any
    subcircuit); an error naming the file when one of them is not in it."""
    keep = {f"sky130_fd_pr__{m}" for m in FET_MODELS}
    lines, inside, seen = [stamp.rstrip("\n")], None, set()
    for ln in src.read_text().splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
        if m:
            inside = m.group(1).lower()
            seen.add(inside)
        if inside is None or inside in keep:
            lines.append(ln)
        if re.match(r"\s*\.ends\b", ln, re.I):
            inside = None
    missing = sorted(keep - seen)
    if missing:
        raise env.KitError(f"{src}: no subcircuit {', '.join(missing)}")
    return env.write_if_changed(out, "\n".join(lines) + "\n")


def _write_fast_lib(src: Path, out: Path, stamp: str) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    base = src.parent
    lines = [stamp]
    for ln in src.read_text().splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", ln, re.I)
        if m:
            inc = m.group(1)
            if inc.startswith("corners/"):
                continue
            path = (base / inc).resolve()
            if inc == "continuous/models_fet.spice":
                path = _fet_subset(path, out.parent / "models_fet_used.spice", stamp)
            ln = f'.include "{path}"'
        lines.append(ln)
    return env.write_if_changed(out, "\n".join(lines) + "\n")


def lib_line(corner: str, deck: str = "") -> str:
    base = corner.replace("_mm", "")
    if base not in CORNERS and base not in ("ll", "hh", "hl", "lh") and corner != "mc":
        raise ValueError(f"unknown corner {corner!r}")
    lib = env.combined_lib() if corner == "mc" else fast_lib()
    return f'.lib "{lib}" {corner}'


_STEP_FAILED = re.compile(r"(dynamic gmin|gmin|source) stepping failed", re.I)
_STEP_DONE = re.compile(r"(true gmin|gmin|source) stepping completed", re.I)
# Newton's first try at an operating point that ngspice abandons and then recovers by a continuation step:
# a singular matrix, or a kit model's behavioural source evaluated out of range at a wild first iterate
# (res_xhigh_po's body term, `x ^ 2` of a huge negative voltage, in one Monte Carlo sample of the bias)
_NEWTON = re.compile(r"singular matrix|out of range for \^", re.I)
_STEP_START = re.compile(r"starting (dynamic gmin|true gmin|gmin|source) stepping", re.I)


def _recovered(lines: list[str], i: int) -> bool:
    """A failed Newton try at line i is recovered when, within the next few lines (the error's own
    `in line ...` and blank lines), ngspice starts a continuation step, and one completes later."""
    for j in range(i + 1, min(i + 5, len(lines))):
        if _STEP_START.search(lines[j]):
            return any(_STEP_DONE.search(x) for x in lines[j + 1:])
    return False


def _check_output(text: str, name: str, corner: str, temp: float) -> None:
    """Raise on the first fatal line. A failed continuation step (gmin or source stepping) is fatal
    only when no later continuation step completed: ngspice tries dynamic gmin stepping, then true
    gmin stepping, then source stepping, and the operating point is valid once one of them completes
    (the extracted R+C arrays need true gmin stepping at ss/-40 C). A failed Newton try (_NEWTON: a
    singular matrix, a kit model's source out of range) is the same when ngspice starts a continuation
    step right after it and one completes (a few Monte Carlo samples of the bias block's resistor chain
    need dynamic gmin stepping); otherwise it is fatal."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("@@"):
            continue
        if _STEP_FAILED.search(ln) and any(_STEP_DONE.search(x) for x in lines[i + 1:]):
            continue
        if _NEWTON.search(ln) and _recovered(lines, i):
            continue
        if any(p.search(ln) for p in _FATAL) and not any(p.search(ln) for p in _BENIGN[1:]):
            raise SimError(f"{name} [{corner}, {temp} C]: ngspice reports: {ln.strip()}")


def parse_figures(text: str) -> dict:
    figs: dict = {}
    for ln in text.splitlines():
        m = _FIG.match(ln.strip())
        if not m:
            continue
        k, v = m.group(1), m.group(2)
        try:
            x = float(v)
        except ValueError:
            figs.setdefault("_bad", []).append(f"{k}={v}")
            continue
        if k in figs:
            if not isinstance(figs[k], list):
                figs[k] = [figs[k]]
            figs[k].append(x)
        else:
            figs[k] = x
    return figs


MAX_POINTS = 1_000_000      # accepted points of one analysis (the longest bench deck needs ~1e4)
_STOPPED = re.compile(r"condition met: stop|simulation interrupted", re.I)


def limit_points(deck: str, max_points: int) -> str:
    """Put `stop after max_points` at the head of every `.control` block of the deck."""
    return re.sub(r"^(\s*\.control\s*)$", lambda m: f"{m.group(1)}\nstop after {int(max_points)}",
                  deck, flags=re.M | re.I)


def _log_time(name: str, corner: str, temp: float, seconds: float, rc: int) -> None:
    """One line per ngspice run in build/runs/times.jsonl (a benchmark record for reports/ci-time.md and
    the README's stage times; nothing judges it): the deck's name, corner, wall seconds, the test that ran
    it under pytest."""
    try:
        line = json.dumps({"name": name, "corner": corner, "temp": temp, "s": round(seconds, 3), "end": round(time.time(), 1), "rc": rc,
                           "pid": os.getpid(), "test": os.environ.get("PYTEST_CURRENT_TEST", "")})
        (env.BUILD / "runs").mkdir(parents=True, exist_ok=True)
        with open(env.BUILD / "runs" / "times.jsonl", "a") as f:
            f.write(line + "\n")
    except OSError:
        pass


def run_deck(deck: str, *, name: str, corner: str = "tt", temp: float = 27.0,
             timeout: float = 4 * 3600, workdir: Path | None = None, keep: bool = True,
             extra_header: str = "", max_points: int = MAX_POINTS) -> SimResult:
    """Run one deck at one corner and temperature; return its figures or raise SimError.
    `max_points`: the count limit of accepted points per analysis (module docstring)."""
    results.track_deck(deck)
    header = f"* {name} corner={corner} temp={temp}\n{lib_line(corner, deck)}\n.temp {temp}\n{extra_header}"
    full = header + limit_points(deck, max_points)
    if workdir is None:
        h = hashlib.sha1(full.encode()).hexdigest()[:10]
        workdir = env.BUILD / "runs" / name / f"{corner}_{temp:g}_{h}"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deckfile = workdir / "deck.sp"
    deckfile.write_text(full if full.rstrip().endswith(".end") else full + "\n.end\n")
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", deckfile.name], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{name} [{corner}, {temp} C]: killed by the last-resort guard after {timeout} s "
                       f"(deck {deckfile})") from e
    except FileNotFoundError as e:
        raise SimError("ngspice is not on PATH") from e
    dt = time.time() - t0
    out = p.stdout + "\n" + p.stderr
    (workdir / "ngspice.log").write_text(out)
    _log_time(name, corner, temp, dt, p.returncode)
    if _STOPPED.search(out):
        raise SimError(f"{name} [{corner}, {temp} C]: an analysis passed its count limit of {int(max_points)} "
                       f"points and was stopped (deck {deckfile})")
    if p.returncode != 0:
        tail = "\n".join(out.strip().splitlines()[-5:])
        raise SimError(f"{name} [{corner}, {temp} C]: ngspice exited {p.returncode} (deck {deckfile}):\n{tail}")
    _check_output(out, name, corner, temp)
    figs = parse_figures(p.stdout)
    if "_bad" in figs:
        raise SimError(f"{name} [{corner}, {temp} C]: non-numeric figures {figs['_bad'][:5]} (deck {deckfile})")
    if "done" not in figs:
        raise SimError(f"{name} [{corner}, {temp} C]: the deck did not reach its end (no '@@ done 1'); "
                       f"see {workdir / 'ngspice.log'}")
    figs.pop("done")
    for k, v in figs.items():
        vals = v if isinstance(v, list) else [v]
        if any(not math.isfinite(x) for x in vals):
            raise SimError(f"{name} [{corner}, {temp} C]: figure {k} is not finite (deck {deckfile})")
    res = SimResult(name=name, corner=corner, temp=temp, figures=figs, workdir=workdir,
                    seconds=dt, stdout=p.stdout)
    if not keep:
        shutil.rmtree(workdir, ignore_errors=True)
    return res


def run_many(jobs: list[dict], *, label: str = "", workers: int | None = None,
             progress: bool = True, return_errors: bool = False) -> list[SimResult]:
    """Run many `run_deck(**job)` in parallel on nproc workers, in order; show progress.

    The first failure is raised (as SimError naming the deck and corner) after the other running
    jobs finish; no partial list is returned. With `return_errors=True` (a search that must judge
    each candidate on its own) a failed job's slot holds its SimError instead and nothing is raised.
    """
    workers = workers or env.nworkers()
    n = len(jobs)
    results: list = [None] * n
    errors: list[str] = []
    done = 0
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(run_deck, **j): i for i, j in enumerate(jobs)}
        for f in cf.as_completed(futs):
            i = futs[f]
            done += 1
            j = jobs[i]
            try:
                results[i] = f.result()
                tag = "ok"
            except SimError as e:
                errors.append(str(e))
                if return_errors:
                    results[i] = e
                tag = "FAILED"
            if progress:
                print(f"  [{done}/{n}] {label or j['name']} {j.get('corner', 'tt')} "
                      f"{j.get('temp', 27)} C {tag} ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
    if errors and not return_errors:
        raise SimError(f"{len(errors)} of {n} simulations failed; first: {errors[0]}")
    return results


if __name__ == "__main__":  # tiny smoke run
    r = run_deck("V1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"@@ i $&v1#branch\"\necho \"@@ done 1\"\n.endc\n",
                 name="smoke")
    print(r.figures, f"{r.seconds:.2f} s")
