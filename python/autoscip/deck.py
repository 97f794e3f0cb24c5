import os
import re
import shutil
import subprocess

from . import measure

# Cells that the command bench's netlist holds; their own SPICE is left out of the deck.
NETLIST_CELLS = ("loop.spice",)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def compose(deck_path, root, folder, header=None, netlist=None, lines=()):
    """A project deck made runnable outside signoff's deck runner, in a command bench's folder.

    The kit models, options and corner come from the header and the listed cells from the
    netlist, by default $SIGNOFF_HEADER and $SIGNOFF_NETLIST; lines follow their includes. The
    deck's own includes are inlined, except those of cells that the netlist holds, and the
    controller's co-simulation is copied into the folder.
    """
    if header is None or netlist is None:
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise measure.RecordError(f"{missing.args[0]} is not set; run this inside a command bench") from None
    text = read_lines(deck_path)
    if not text:
        raise measure.RecordError(f"{deck_path} is empty")
    out = [text[0], f".include {header}", f".include {netlist}", *lines]
    out += inline(text[1:], os.path.dirname(os.path.abspath(deck_path)), root, folder)
    return "\n".join(out) + "\n"


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError:
        raise measure.RecordError(f"{path} is missing") from None


def inline(lines, base, root, folder):
    """Lines with every include inlined, so that each file's own includes resolve from its own folder."""
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(control_line(line, root, folder))
            continue
        target = os.path.normpath(os.path.join(base, match.group(1)))
        if os.path.basename(target) not in NETLIST_CELLS:
            out += inline(read_lines(target), os.path.dirname(target), root, folder)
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
