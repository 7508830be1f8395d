"""Post script of the modulator bench: the model's ones density at the bench's corner and input.

The bench's run folder holds its deck (run.sp, whose lines up to the cells' include are the
corner's header and the bench's parameters), cells.spice and the log. The model takes both OTAs'
error curves from short DC sweeps made here, at the same corner, and the loop's coefficients
from the architecture, since a DC input's density depends only on the balance of charge at the
first integrator. Prints model_ones_density and model_density_gap.
"""
import os
import re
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


def measured_density(log):
    try:
        text = log.read_text()
    except OSError as e:
        raise blocks.BlockError(f"cannot read {log}: {e.strerror}")
    m = re.findall(r"^ones_density = (\S+)$", text, re.M)
    if len(m) != 1:
        raise blocks.BlockError(f"{log}: {len(m)} ones_density lines, one expected")
    return float(m[0])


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
        work = folder / "model"
        work.mkdir(exist_ok=True)
        header = work / "header.spice"
        header.write_text(text)
        corner = blocks.Corner(name=os.environ.get("SIGNOFF_CORNER", "corner"), vdd=vdd,
                               temp=temp, header=header, netlist=folder / "cells.spice",
                               folder=work)
        measured = measured_density(folder / "run.log")

        params = loop.ideal_parameters(vdd, temp)
        params.error1 = blocks.run_ota1_sweep(corner)["error1"]
        params.error2 = blocks.run_ota2(corner)["error2"]
    except blocks.BlockError as e:
        print(f"density: {e}", file=sys.stderr)
        print("density: a block run failed, no figure", file=sys.stderr)
        return 1

    model = loop.ones_density(params, input_fs)
    print(f"model_ones_density = {model:.5f}")
    print(f"model_density_gap = {abs(measured - model):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
