import os
import re
import shutil
import subprocess

from . import measure

# Cells that the command bench's netlist holds; their own SPICE is left out of the deck.
NETLIST_CELLS = ("loop.spice",)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def compose(deck_path, root, folder):
    """A project deck made runnable outside signoff's deck runner, in a command bench's folder.

    The kit models, options and corner come from $SIGNOFF_HEADER and the listed cells from
    $SIGNOFF_NETLIST. The deck's own includes are given absolute paths, except those of cells
    that the netlist holds, and the controller's co-simulation is copied into the folder.
    """
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.RecordError(f"{missing.args[0]} is not set; run this inside a command bench") from None
    base = os.path.dirname(os.path.abspath(deck_path))
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise measure.RecordError(f"{deck_path} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = os.path.normpath(os.path.join(base, match.group(1)))
            if os.path.basename(target) in NETLIST_CELLS:
                continue
            out += expand(target, root, folder)
            continue
        out.append(control_line(line, root, folder))
    return "\n".join(out) + "\n"


def expand(path, root, folder):
    """An included file, inlined so that its own includes resolve from its own folder."""
    base = os.path.dirname(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise measure.RecordError(f"{path} is missing") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out += expand(os.path.normpath(os.path.join(base, match.group(1))), root, folder)
        else:
            out.append(control_line(line, root, folder))
    return out


def control_line(line, root, folder):
    # One thread for every run, and the co-simulation from a copy of its own.
    if line.strip().lower() == ".control":
        return ".control\nset num_threads=1"
    if "$ROOT/" in line:
        for source in re.findall(r"\$ROOT/(\S+?)[\"\]]", line):
            copy = os.path.join(folder, os.path.basename(source))
            shutil.copyfile(os.path.join(root, source), copy)
            line = line.replace(f"$ROOT/{source}", copy)
    return line


def run(text, folder, name):
    """Runs ngspice on a composed deck; a failed run, or one that stopped early, raises."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        # Line buffering lets the co-simulation's progress lines reach the log while it runs.
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    stopped = re.search(r"timestep too small|simulation\(s\) aborted|\berror\b", output, re.IGNORECASE)
    if result.returncode != 0 or stopped:
        raise measure.RecordError(f"ngspice failed on {name}.sp (see {log})")
    return output
