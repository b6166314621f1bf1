"""Two-pass run of the stability bench: an operating point that starts the IP, then .op and .ac from it.

  pass 1: the deck's netlist and the part of its .control above the line PASS2_MARKER: an .op started in
          the working state by the nodesets of benches/lib/seeds.inc (the bench copies' nodes unseeded);
          at its end ngspice's wrnodev writes every node's voltage to state.ic;
  pass 2: the same netlist with those voltages as .nodeset lines as well, and the part of .control below
          the marker, so that each .ac's operating point starts from every node, the copies' too.

Run by signoff as a command bench, from the project's root, once per corner:
    python3 benches/twopass.py BENCH
with $SIGNOFF_HEADER (the corner's model lines), $SIGNOFF_NETLIST (the cells) and $SIGNOFF_DIR (the run
folder) set; the stability bench's netlist is first opened in place (benches/inplace.py). It prints the
figures of benches/post/figures.py BENCH and exits non-zero when either pass fails (an ngspice error, an
aborted analysis, a transient-op fallback, a missing state) or the figures can't be made.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "post"))

import figures  # noqa: E402
import inplace  # noqa: E402

PASS2_MARKER = "* ==== pass 2: from pass 1's end state ===="
STATE_FILE = "state.ic"
# Benches that open loops inside the array: they simulate a copy of the run's netlist with those loops
# split (benches/inplace.py), written to the run folder.
OPENED = {"stability"}
OPENED_NETLIST = "cells_open.spice"
TIMEOUT_S = 1800
# Lines of an ngspice log that void a run.
FAILURE = re.compile(r"^\s*(Error\b|.*simulation\(s\) aborted|.*[Tt]imestep too small|.*DC solution failed"
                     r"|.*Transient op started)")


class TwoPassError(Exception):
    """A deck that can't be split, or a pass that failed."""


def split_deck(text):
    """Returns (title, netlist lines, pass-1 control lines, pass-2 control lines)."""
    lines = text.splitlines()
    if not lines:
        raise TwoPassError("empty deck")
    title, body = lines[0], lines[1:]
    starts = [i for i, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TwoPassError("the deck needs exactly one .control ... .endc block")
    control = body[starts[0] + 1:ends[0]]
    marks = [i for i, line in enumerate(control) if line.strip() == PASS2_MARKER]
    if len(marks) != 1:
        raise TwoPassError(f"the .control block needs exactly one line '{PASS2_MARKER}'")
    netlist = body[:starts[0]] + [line for line in body[ends[0] + 1:] if line.strip().lower() != ".end"]
    return title, netlist, control[:marks[0]], control[marks[0] + 1:]


def rewrite_includes(lines, root):
    """Makes each .include absolute: project paths from root, $VARIABLES from the environment."""
    out = []
    for line in lines:
        fields = line.split(None, 1)
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise TwoPassError(f"an .include without a file: {line!r}")
            path = os.path.expandvars(fields[1].strip().strip('"'))
            if "$" in path:
                raise TwoPassError(f"an unset variable in {line!r}")
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            if not os.path.isfile(path):
                raise TwoPassError(f"no such file: {path}")
            line = f".include {path}"
        out.append(line)
    return out


def nodesets(state_text):
    """Turns wrnodev's '.ic v(node) = value' lines into '.nodeset v(node)=value' lines."""
    out = []
    pattern = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.I)
    for line in state_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = pattern.match(line)
        if not match:
            raise TwoPassError(f"unreadable state line {line!r}")
        value = float(match.group(2))
        out.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not out:
        raise TwoPassError("the transient left no state")
    return out


def failures(log_text):
    return [line.strip() for line in log_text.splitlines() if FAILURE.match(line)]


def netlist_for(bench, netlist, folder):
    """The netlist that the bench's passes include: the run's own, or its copy with loops opened."""
    if bench not in OPENED:
        return netlist
    with open(netlist) as handle:
        text = inplace.open_loops(handle.read())
    path = os.path.join(folder, OPENED_NETLIST)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_pass(folder, name, lines):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(folder, f"{name}.log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TwoPassError(f"{name}: ngspice ran over {TIMEOUT_S} s") from None
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    bad = failures(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise TwoPassError(f"{name}: ngspice exit {done.returncode}; {'; '.join(bad[:3])}; see {log}")


def main(argv):
    if len(argv) != 2:
        print("usage: twopass.py BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        env = {key: os.environ.get(key, "") for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        missing = [key for key, value in env.items() if not value]
        if missing:
            raise TwoPassError(f"not set: {', '.join(missing)}")
        root = os.getcwd()
        with open(os.path.join(root, "benches", f"{bench}.sp")) as handle:
            text = handle.read()
        folder = env["SIGNOFF_DIR"]
        title, netlist, control1, control2 = split_deck(text)
        cells = netlist_for(bench, env["SIGNOFF_NETLIST"], folder)
        head = [title, f".include {env['SIGNOFF_HEADER']}", f".include {cells}"]
        netlist = rewrite_includes(netlist, root)
        state = os.path.join(folder, STATE_FILE)
        for stale in (state, os.path.join(folder, "meas.txt")):
            if os.path.exists(stale):
                os.remove(stale)
        run_pass(folder, "pass1", head + netlist + [".control"] + control1 +
                 [f"wrnodev {STATE_FILE}", ".endc", ".end"])
        if not os.path.isfile(state):
            raise TwoPassError("pass 1 wrote no state")
        with open(state) as handle:
            guesses = nodesets(handle.read())
        run_pass(folder, "pass2", head + netlist + guesses + [".control"] + control2 + [".endc", ".end"])
    except (OSError, ValueError, TwoPassError, inplace.BreakError) as error:
        print(f"twopass.py {bench}: {error}", file=sys.stderr)
        return 1
    return figures.main(["figures.py", bench, os.path.join(folder, "meas.txt")])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
