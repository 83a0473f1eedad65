# Finger merge of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")
VARACTOR = re.compile(r"sky130_fd_pr__cap_var_(lvt|hvt)")
KIT = "sky130_fd_pr__"
SIZES = ("w", "l", "ad", "as", "pd", "ps")
DIRECTIVES = (".subckt", ".ends", ".end")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MergeError(Exception):
    pass


class Transistor:
    def __init__(self, name, nodes, model, sizes):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.sizes = sizes

    def key(self):
        # Keep the finger width in the key, because the model takes every finger as w/nf wide.
        finger = self.sizes["w"] / self.sizes["nf"]
        return (self.model, self.gate, self.bulk, round(self.sizes["l"], 9), round(finger, 9),
                frozenset((self.drain, self.source)))

    def absorb(self, other):
        if other.drain == self.drain:
            pairs = ("ad", "ad"), ("as", "as"), ("pd", "pd"), ("ps", "ps")
        else:
            pairs = ("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")
        for mine, theirs in pairs:
            self.sizes[mine] += other.sizes[theirs]
        self.sizes["w"] += other.sizes["w"]
        self.sizes["nf"] += other.sizes["nf"]

    def text(self):
        sizes = " ".join(f"{name}={self.sizes[name]:.10g}" for name in ("ad", "pd", "as", "ps", "w", "l"))
        nf = int(self.sizes["nf"])
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {sizes} nf={nf}"


class Varactor:
    """Varactor fingers in parallel, merged into one instance with the multiplier m

    The kit's varactor charge is a behavioural source with log(cosh) terms, evaluated for each
    instance at every Newton step; the 32 fingers of the core took 38 to 47% of an osc run's
    time. ngspice's m on the instance gives the charge of m separate fingers (the
    merge's tests drive 16 fingers and one instance with m=16 to the same charge within 1e-6),
    and signoff reads it as m fingers. The model's own vm does not: with vm=16 the same drive
    moved 1.2% less charge, since vm leaves some of the model's terms at one finger's. The
    fingers of a merged instance share one mismatch draw, so the varactors' share of a side's
    mismatch is four times that of 16 fingers, a pessimistic draw. It moves the two tank lines'
    capacitance apart, and the osc bench's mismatch rows judge its effect on the amplitude and
    the duty cycle.
    """

    def __init__(self, name, nodes, model, sizes, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.sizes = sizes
        self.line = line
        self.merged = False

    def key(self):
        # The gate c0 and the well c1 are not interchangeable, so the node order is kept.
        return (self.model, *self.nodes, round(self.sizes["w"], 9), round(self.sizes["l"], 9))

    def absorb(self, other):
        self.sizes["m"] += other.sizes["m"]
        self.merged = True

    def text(self):
        if not self.merged:
            return self.line
        w, l, m = self.sizes["w"], self.sizes["l"], int(self.sizes["m"])
        return f"{self.name} {' '.join(self.nodes)} {self.model} w={w:.10g} l={l:.10g} m={m}"


def number(text, line_number):
    if not NUMBER.fullmatch(text):
        raise MergeError(f"line {line_number}: '{text}' is not a plain number")
    return float(text)


def logical_lines(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line.rstrip()))
    return lines


def device(words, line_number, kind, nodes, required, count):
    """Nodes, model and sizes of a device line; count is its finger count's name"""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != nodes + 1:
        raise MergeError(f"line {line_number}: a {kind} needs {nodes} nodes and a model")
    if any("=" not in word for word in words[len(positional) + 1:]):
        raise MergeError(f"line {line_number}: a node follows the parameters")
    sizes = {count: 1.0}
    for word in words[len(positional) + 1:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if name not in (*required, count) or not value:
            raise MergeError(f"line {line_number}: cannot merge a {kind} with '{word}'")
        sizes[name] = number(value, line_number)
    if missing := [name for name in required if name not in sizes]:
        raise MergeError(f"line {line_number}: {kind} without {', '.join(missing)}")
    if sizes[count] < 1 or sizes[count] != int(sizes[count]) or sizes["w"] <= 0 or sizes["l"] <= 0:
        raise MergeError(f"line {line_number}: {kind} with an impossible w, l or {count}")
    return positional[:nodes], positional[nodes], sizes


def transistor(words, line_number):
    nodes, model, sizes = device(words, line_number, "transistor", 4, SIZES, "nf")
    return Transistor(words[0], nodes, model, sizes)


def varactor(words, line, line_number):
    nodes, model, sizes = device(words, line_number, "varactor", 3, ("w", "l"), "m")
    return Varactor(words[0], nodes, model, sizes, line)


def check_element(words, line_number):
    letter = words[0][0].upper()
    positional = [word for word in words[1:] if "=" not in word]
    if letter in "CR":
        if len(positional) < 3:
            raise MergeError(f"line {line_number}: {words[0]} needs two nodes and a value")
        number(positional[2], line_number)
    elif letter == "D":
        if len(positional) < 3:
            raise MergeError(f"line {line_number}: {words[0]} needs two nodes and a model")
    elif letter == "X":
        if len(positional) < 2 or not positional[-1].startswith(KIT):
            raise MergeError(f"line {line_number}: {words[0]} is no kit device")
    else:
        raise MergeError(f"line {line_number}: unknown element '{words[0]}'")


def merge(text):
    """Merge parallel fingers; returns the lines and the transistor and varactor counts"""
    output, groups, elements, read, open_circuit = [], {}, 0, 0, False
    varactors = 0
    for line_number, line in logical_lines(text):
        words = line.split()

        # Pass comments and blank lines
        if not words or words[0].startswith("*"):
            output.append(line)
            continue

        # Keep each subcircuit's fingers to itself
        if words[0].startswith("."):
            directive = words[0].lower()
            if directive not in DIRECTIVES:
                raise MergeError(f"line {line_number}: unexpected directive '{words[0]}'")
            if directive == ".subckt":
                if open_circuit or len(words) < 2:
                    raise MergeError(f"line {line_number}: misplaced .subckt")
                open_circuit, groups = True, {}
            elif directive == ".ends":
                if not open_circuit:
                    raise MergeError(f"line {line_number}: .ends without .subckt")
                open_circuit = False
            output.append(line)
            continue

        # Merge transistors and varactors into the first finger of their group
        elements += 1
        letter = words[0][0].upper()
        positional = [word for word in words[1:] if "=" not in word]
        if letter in "XM" and positional and MOS.fullmatch(positional[-1]):
            found = transistor(words, line_number)
            read += 1
        elif letter == "X" and positional and VARACTOR.fullmatch(positional[-1]):
            found = varactor(words, line, line_number)
            varactors += 1
        else:
            # Pass every other element as it stands
            check_element(words, line_number)
            output.append(line)
            continue
        if (first := groups.get(found.key())) is not None:
            first.absorb(found)
        else:
            groups[found.key()] = found
            output.append(found)

    if not elements:
        raise MergeError("the netlist holds no element")
    if open_circuit:
        raise MergeError("the netlist ends inside a .subckt")
    kept = sum(isinstance(entry, Transistor) for entry in output)
    kept_varactors = sum(isinstance(entry, Varactor) for entry in output)
    lines = [entry if isinstance(entry, str) else entry.text() for entry in output]
    return lines, (read, kept), (varactors, kept_varactors)


def main():
    parser = argparse.ArgumentParser(description="Merge parallel transistor and varactor fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path, help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("--out", type=Path, required=True, help="merged netlist")
    args = parser.parse_args()

    # Read and merge
    print(f"merge_fingers: reading {args.netlist}", flush=True)
    try:
        lines, (read, kept), (varactors, kept_varactors) = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")

    # Write with a generated-file banner
    banner = f"* Generated by layout/merge_fingers.py from {args.netlist}; do not edit"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([banner, *lines, ""]))

    print(f"merge_fingers: {read} transistors merged into {kept} and {varactors} varactors into "
          f"{kept_varactors}, written to {args.out}")


if __name__ == "__main__":
    main()
