# Finger merge of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")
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


def transistor(words, line_number):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5:
        raise MergeError(f"line {line_number}: a transistor needs 4 nodes and a model")
    if any("=" not in word for word in words[len(positional) + 1:]):
        raise MergeError(f"line {line_number}: a node follows the parameters")
    sizes = {"nf": 1.0}
    for word in words[len(positional) + 1:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if name not in (*SIZES, "nf") or not value:
            raise MergeError(f"line {line_number}: cannot merge a transistor with '{word}'")
        sizes[name] = number(value, line_number)
    if missing := [name for name in SIZES if name not in sizes]:
        raise MergeError(f"line {line_number}: transistor without {', '.join(missing)}")
    if sizes["nf"] < 1 or sizes["nf"] != int(sizes["nf"]) or sizes["w"] <= 0 or sizes["l"] <= 0:
        raise MergeError(f"line {line_number}: transistor with an impossible w, l or nf")
    return Transistor(words[0], positional[:4], positional[4], sizes)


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
    output, groups, elements, read, open_circuit = [], {}, 0, 0, False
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

        # Merge transistors into the first finger of their group
        elements += 1
        letter = words[0][0].upper()
        positional = [word for word in words[1:] if "=" not in word]
        if letter in "XM" and positional and MOS.fullmatch(positional[-1]):
            device = transistor(words, line_number)
            read += 1
            if (first := groups.get(device.key())) is not None:
                first.absorb(device)
            else:
                groups[device.key()] = device
                output.append(device)
            continue

        # Pass every other element as it stands
        check_element(words, line_number)
        output.append(line)

    if not elements:
        raise MergeError("the netlist holds no element")
    if open_circuit:
        raise MergeError("the netlist ends inside a .subckt")
    kept = sum(isinstance(entry, Transistor) for entry in output)
    return [entry.text() if isinstance(entry, Transistor) else entry for entry in output], read, kept


def main():
    parser = argparse.ArgumentParser(description="Merge parallel transistor fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path, help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("--out", type=Path, required=True, help="merged netlist")
    args = parser.parse_args()

    # Read and merge
    print(f"merge_fingers: reading {args.netlist}", flush=True)
    try:
        lines, read, kept = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")

    # Write with a generated-file banner
    banner = f"* Generated by layout/merge_fingers.py from {args.netlist}; do not edit"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([banner, *lines, ""]))

    print(f"merge_fingers: {read} transistors merged into {kept}, written to {args.out}")


if __name__ == "__main__":
    main()
