"""Post script of the modulator bench: the model's ones density at the bench's corner and input.

The model's own block runs are made here from the header of the bench's deck, and the loop
runs on all that they measure, as for the SNDR, without noise. It is compared with the bench's
density held by the first integrator's charge balance (ones_density_fine); the count alone
moves in steps of 1/64.
"""
import fcntl
import hashlib
import math
import os
import pickle
import re
import resource
import sys
from pathlib import Path

from . import blocks, loop


def header_of(deck):
    """Lines of run.sp ahead of the cells' include, and the parameters and temperature set
    there."""
    lines = []
    for line in deck.read_text().splitlines():
        if line.strip().lower().startswith(".include") and "cells.spice" in line:
            break
        lines.append(line)
    else:
        raise blocks.BlockError(f"{deck}: no include of cells.spice after the header")
    values = {}
    for line in lines:
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if m:
            values[m.group(1).lower()] = m.group(2)
        m = re.match(r"\s*\.temp\s+(\S+)", line, re.I)
        if m:
            values["temp"] = m.group(1)
    return "\n".join(lines) + "\n", values


def measured(log, name):
    try:
        text = log.read_text()
    except OSError as e:
        raise blocks.BlockError(f"cannot read {log}: {e.strerror}")
    m = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(m) != 1:
        raise blocks.BlockError(f"{log}: {len(m)} {name} lines, one expected")
    try:
        value = float(m[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise blocks.BlockError(f"{log}: {name} is not a number: {m[0]!r}")
    return value


def shared_measure(corner, header, netlist, store):
    """Block runs of the corner, made once for every input of the bench at that corner.

    The runs do not depend on the input, so the runs at one corner share them: the first
    makes them under a lock and the others read its result. The key holds the header without
    its input_fs line and the whole netlist, so another corner, sample or netlist never shares.
    Returns the parameters and whether they were read from another run.
    """
    kept = [line for line in header.splitlines()
            if not re.match(r"\s*\.param\s+input_fs\s*=", line, re.I)]
    key = hashlib.sha256(("\n".join(kept) + "\n" + netlist).encode()).hexdigest()[:20]
    store.mkdir(parents=True, exist_ok=True)
    saved = store / f"{key}.pickle"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            try:
                params = pickle.loads(saved.read_bytes())
            except Exception as e:
                raise blocks.BlockError(f"{saved}: unreadable block results ({e})")
            if not isinstance(params, blocks.Parameters):
                raise blocks.BlockError(f"{saved}: holds no block results")
            return params, True
        params = blocks.measure(corner)
        saved.write_bytes(pickle.dumps(params))
        return params, False


def gap(params, input_fs, balance):
    """The model's ones density at a DC input, and its distance from the bench's."""
    model = loop.ones_density(params, input_fs)
    return model, abs(balance - model)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("density: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text, values = header_of(folder / "run.sp")
        try:
            vdd, temp, input_fs = (float(values[key]) for key in ("vdd", "temp", "input_fs"))
        except (KeyError, ValueError) as e:
            raise blocks.BlockError(f"run.sp: the header does not set {e}")
        count = measured(folder / "run.log", "ones_density")
        balance = measured(folder / "run.log", "ones_density_fine")
        work = folder / "model"
        work.mkdir(exist_ok=True)
        header = work / "header.spice"
        header.write_text(text)
        corner = blocks.Corner(name=os.environ.get("SIGNOFF_CORNER", "corner"), vdd=vdd,
                               temp=temp, header=header, netlist=folder / "cells.spice",
                               folder=work)
        start = cpu_seconds()
        params, shared = shared_measure(corner, text, (folder / "cells.spice").read_text(),
                                        folder.parents[2] / "model_blocks")
    except OSError as e:
        print(f"density: {e}", file=sys.stderr)
        return 1
    except blocks.BlockError as e:
        print(f"density: {e}", file=sys.stderr)
        print("density: a block run failed, no figure", file=sys.stderr)
        return 1

    model, difference = gap(params, input_fs, balance)
    print(f"model_ones_density = {model:.5f}")
    print(f"model_count_gap = {abs(count - model):.5f}")
    print(f"model_density_cpu_s = {cpu_seconds() - start:.1f}")
    print(f"model_blocks_shared = {int(shared)}")
    print(f"model_density_gap = {difference:.5f}")
    return 0


def cpu_seconds():
    return sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    sys.exit(main())
