"""Loop-gain bench: a copy of one cell with a gate net cut open, simulated under a deck that injects there."""
import os
import re
import sys

from corlex.figures import parse_figures
from corlex.model_bench import run_deck

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def open_gate(netlist, cell, net):
    """A copy of cell named cell_open, in which every MOS gate on net moves to a new port net_gate.

    The copy's ports are the cell's, then net itself when it is internal, then net_gate. Returns the
    copy's text and the number of gates moved. A missing cell or a net without a MOS gate fails.
    """
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {cell}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise ValueError(f"subcircuit {cell} has no .ends")
    end = ends[0]
    gate = f"{net}_gate"

    header = lines[start].split()
    if gate in header[2:]:
        raise ValueError(f"{cell} already has a port {gate}")
    body = []
    moved = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if (len(fields) > 5 and fields[0][0] in "xXmM" and MOS_MODEL.match(fields[5])
                and fields[2] == net):
            fields[2] = gate
            line = " ".join(fields)
            moved += 1
        body.append(line)
    if moved == 0:
        raise ValueError(f"no MOS gate on net {net} in {cell}")

    ports = header[2:] + ([] if net in header[2:] else [net]) + [gate]
    text = [" ".join([".subckt", f"{cell}_open"] + ports)] + body
    text.append(f".ends {cell}_open")
    return "\n".join(text) + "\n", moved


def compose(deck_text, header, netlist, opened, root):
    """A run deck: the bench's title line, the corner header, the cells and the open copy, then the bench."""
    lines = deck_text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {opened}\n{body}\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        raise SystemExit("usage: loop_bench DECK CELL NET")
    deck_path, cell, net = arguments
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with open(netlist) as handle:
        opened_text, moved = open_gate(handle.read(), cell, net)
    opened = os.path.join(work, f"{cell}_open.spice")
    with open(opened, "w") as handle:
        handle.write(opened_text)

    with open(os.path.join(root, deck_path)) as handle:
        deck = compose(handle.read(), header, netlist, opened, root)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    folder = os.path.join(work, name)
    figures = parse_figures(run_deck(name, deck, folder))
    with open(os.path.join(folder, "run.err")) as handle:
        if "Transient op" in handle.read():
            raise RuntimeError(f"{name}: the operating point fell back to a transient op, "
                               f"which leaves slow nodes unsettled")

    print(f"gates_opened = {moved}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
