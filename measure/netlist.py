"""Devices of a signoff run and the nets on their terminals, named at the level of one instance."""

import re
from pathlib import Path
from typing import NamedTuple

from measure.waveform import MeasureError


class Device(NamedTuple):
    model: str
    nets: tuple


# terminals of each element letter that the reader takes; X lines are subcircuit calls
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
             "e": 4, "g": 4, "s": 4, "m": 4}
GLOBAL_NETS = {"0"}


def devices(run_folder, top_instance=""):
    """{device as ngspice names it: Device(model, nets)} for every element at or under top_instance.

    Nets are the ports and nets of top_instance's subcircuit (the whole deck when it is empty), and
    a net n inside its sub-instance x1 is x1_n. A device inside a library cell (a subcircuit from a
    file outside the run folder, such as the kit's sky130_fd_pr__nfet_01v8) has that cell as its
    model. A primitive's nets are in its own terminal order, so a MOSFET's are (drain, gate,
    source, body).
    """
    return _expand(Netlist(run_folder), top_instance)[0]


def nodes(run_folder, top_instance=""):
    """{net as devices() names it: the node as ngspice names it}."""
    return _expand(Netlist(run_folder), top_instance)[1]


# reading the deck

class Subcircuit(NamedTuple):
    name: str
    ports: tuple
    lines: list
    library: bool


class Netlist:
    def __init__(self, run_folder):
        self.folder = Path(run_folder).resolve()
        deck = self.folder / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"{deck}: no such file")
        self.subcircuits = {}
        self.main = []
        self._read(deck, title=True, seen=set())

    def _read(self, path, title, seen):
        if path in seen:
            return
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"{path}: cannot be read ({error})") from None

        library = self.folder not in path.parents
        current = None
        control = False
        for number, line in _logical_lines(text, title):
            lowered = line.lower()
            word = lowered.split()[0]
            if control:
                control = word != ".endc"
                continue
            if word == ".end":
                break
            if word == ".control":
                control = True
            elif word in (".include", ".inc"):
                self._read(_included(path, line, number), False, seen)
            elif word == ".lib":
                raise MeasureError(f"{path}:{number}: .lib sections are not read; include the files")
            elif word == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}:{number}: .subckt inside .subckt {current.name}")
                current = _subcircuit(lowered, library, path, number)
            elif word == ".ends":
                if current is None:
                    raise MeasureError(f"{path}:{number}: .ends without .subckt")
                self._define(current, path, number)
                current = None
            elif word.startswith("."):
                continue
            elif current is not None:
                current.lines.append((path, number, lowered))
            else:
                self.main.append((path, number, lowered))
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current.name} has no .ends")

    def _define(self, subcircuit, path, number):
        known = self.subcircuits.get(subcircuit.name)
        if known is not None and not subcircuit.library and not known.library:
            raise MeasureError(f"{path}:{number}: subcircuit {subcircuit.name} is defined twice")
        if known is None or known.library:
            self.subcircuits[subcircuit.name] = subcircuit


def _logical_lines(text, title):
    """(line number, text) with continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = raw.split(";", 1)[0].rstrip()
        line = re.sub(r"\s\$.*", "", line)
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: a continuation with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return [(number, line) for number, line in lines]


def _included(path, line, number):
    match = re.match(r"\S+\s+[\"']?([^\"'\s]+)", line)
    if not match:
        raise MeasureError(f"{path}:{number}: an include with no file")
    target = Path(match[1])
    if not target.is_absolute():
        target = path.parent / target
    if not target.is_file():
        raise MeasureError(f"{path}:{number}: included file {target} does not exist")
    return target.resolve()


def _subcircuit(line, library, path, number):
    tokens = _tokens(line)
    if len(tokens) < 2:
        raise MeasureError(f"{path}:{number}: .subckt with no name")
    ports = []
    for token in tokens[2:]:
        if "=" in token or token == "params:":
            break
        ports.append(token)
    return Subcircuit(tokens[1], tuple(ports), [], library)


def _tokens(line):
    """Whitespace-separated words, with 'a = b' as one word and brackets kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, word, depth = [], "", 0
    for character in line:
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        if character.isspace() and depth <= 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if word:
        words.append(word)
    return words


# expanding the hierarchy

def _expand(netlist, top_instance):
    instances = [name for name in top_instance.lower().split(".") if name]
    subcircuit = Subcircuit("", (), netlist.main, False)
    ports = {}
    for depth, name in enumerate(instances):
        child, nets = _find_call(netlist, subcircuit.lines, name, instances[:depth])
        ports = {port: ports.get(net) or _node_name(instances[:depth], net)
                 for port, net in zip(child.ports, nets)}
        subcircuit = child

    found, names = {}, {}
    _walk(netlist, subcircuit, instances, {port: port for port in subcircuit.ports}, [], ports,
          found, names, subcircuit.name if subcircuit.library else None)
    return found, names


def _find_call(netlist, lines, name, above):
    for path, number, line in lines:
        tokens = _tokens(line)
        if tokens[0] == name:
            if not name.startswith("x"):
                raise MeasureError(f"{path}:{number}: {name} is not a subcircuit instance")
            return _call(netlist, tokens, path, number)
    where = ".".join(above) or "the top level"
    raise MeasureError(f"no instance {name} in {where}")


def _call(netlist, tokens, path, number):
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    if not words:
        raise MeasureError(f"{path}:{number}: {tokens[0]} names no subcircuit")
    name, nets = words[-1], words[:-1]
    subcircuit = netlist.subcircuits.get(name)
    if subcircuit is None:
        raise MeasureError(f"{path}:{number}: {tokens[0]} calls {name}, which is not defined")
    if len(nets) != len(subcircuit.ports):
        raise MeasureError(f"{path}:{number}: {tokens[0]} has {len(nets)} nets, {name} has "
                           f"{len(subcircuit.ports)} ports")
    return subcircuit, nets


def _node_name(instances, net):
    if net in GLOBAL_NETS or not instances:
        return net
    return ".".join(instances) + "." + net


def _walk(netlist, subcircuit, instances, local, relative, ngspice, found, names, cell):
    """Add the elements of subcircuit, reached through instances, to found.

    local maps the subcircuit's nets to the names that devices() gives them, relative is the
    instance path below top_instance, and ngspice maps ports to ngspice's node names.
    """
    def net_name(net):
        if net in local:
            return local[net]
        if net in GLOBAL_NETS:
            return net
        return "_".join(relative + [net])

    def node_name(net):
        if net in ngspice:
            return ngspice[net]
        return _node_name(instances, net)

    for path, number, line in subcircuit.lines:
        tokens = _tokens(line)
        element = tokens[0]
        letter = element[0]
        if letter == "x":
            child, nets = _call(netlist, tokens, path, number)
            _walk(netlist, child, instances + [element],
                  {port: net_name(net) for port, net in zip(child.ports, nets)},
                  relative + [element],
                  {port: node_name(net) for port, net in zip(child.ports, nets)},
                  found, names, cell or (child.name if child.library else None))
            continue
        if letter == "k":
            continue
        count = TERMINALS.get(letter)
        if count is None:
            raise MeasureError(f"{path}:{number}: element {element} is of a kind the reader does not take")
        if len(tokens) < count + 1:
            raise MeasureError(f"{path}:{number}: {element} needs {count} nets")
        if letter in "eg" and tokens[3].startswith("poly"):
            raise MeasureError(f"{path}:{number}: {element} is a polynomial source, not read")

        terminals = tokens[1:count + 1]
        model = cell or (tokens[count + 1] if letter in "md" and len(tokens) > count + 1 else letter)
        key = f"{letter}.{'.'.join(instances)}.{element}" if instances else element
        if key in found:
            raise MeasureError(f"{path}:{number}: {element} appears twice in one subcircuit")
        found[key] = Device(model, tuple(net_name(net) for net in terminals))
        for net in terminals:
            names.setdefault(net_name(net), node_name(net))
