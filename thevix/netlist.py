"""Reading the project's SPICE subcircuits and flattening them into kit devices."""

import ast
import dataclasses
import math
import operator
import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$")
KIT_CELL = re.compile(r"sky130_(fd|ef)_sc_\w+$")

TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("c0", "c1"), "res": ("r0", "r1", "b")}

# kit resistors without a body terminal
TWO_TERMINAL_RESISTORS = ("sky130_fd_pr__res_generic_po",)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    kind: str
    nodes: list
    model: str
    params: dict
    value: str
    where: str

    def terminals(self):
        names = terminal_names(self.kind, self.model)
        if names and len(self.nodes) != len(names):
            raise NetlistError(f"{self.where}: {self.name} has {len(self.nodes)} nodes, expected {len(names)}")
        return dict(zip(names or range(len(self.nodes)), self.nodes))


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    params: list
    elements: list
    where: str

    def text(self):
        head = " ".join([".subckt", self.name, *self.ports, *(f"{key}={value}" for key, value in self.defaults.items())])
        lines = [head, *(f".param {key}={value}" for key, value in self.params)]
        for element in self.elements:
            words = [element.name, *element.nodes, *([element.model] if element.model else []),
                     *([element.value] if element.value else []), *(f"{key}={value}" for key, value in element.params.items())]
            lines.append(" ".join(words))
        return "\n".join([*lines, f".ends {self.name}", ""])


@dataclasses.dataclass
class Device:
    """One element of the flattened circuit; path names its instance chain, nodes are flat nets."""

    path: str
    kind: str
    nodes: list
    model: str
    params: dict
    value: str
    letter: str

    @property
    def spice_name(self):
        # no dots: ngspice itself joins hierarchy levels with dots
        flat = self.path.replace(".", "__")
        return flat if flat[0] == self.letter else f"{self.letter}__{flat}"

    def terminals(self):
        names = terminal_names(self.kind, self.model)
        return dict(zip(names, self.nodes)) if names else dict(enumerate(self.nodes))

    def line(self, nodes=None):
        # parameters go in braces: ngspice's HSPICE-compatible mode finds no model bin for a kit device
        # given a literal w=88.2 nf=210, and bins the same device correctly from an expression
        words = [self.spice_name, *(nodes or self.nodes), *([self.model] if self.model else []),
                 *([self.value] if self.value else []),
                 *(f"{key}={value}" if str(value).startswith("{") else f"{key}={{{value}}}"
                   for key, value in self.params.items())]
        return " ".join(words)


def terminal_names(kind, model):
    names = TERMINALS.get(kind)
    if kind == "res" and model.lower() in TWO_TERMINAL_RESISTORS:
        return names[:2]
    return names


class Library:
    def __init__(self):
        self.subckts = {}
        self.params = []

    def __contains__(self, name):
        return name.lower() in self.subckts

    def __getitem__(self, name):
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise NetlistError(f"no subcircuit {name} in the netlist") from None

    def add(self, subckt):
        if subckt.name.lower() in self.subckts:
            raise NetlistError(f"{subckt.where}: {subckt.name} is already defined at {self.subckts[subckt.name.lower()].where}")
        self.subckts[subckt.name.lower()] = subckt

    def read(self, path, skip_defined=False):
        """Add every subcircuit of a file; with skip_defined, one already known is left as it was."""
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"no netlist file {path}")
        parse(path.read_text(errors="replace"), str(path), self, skip_defined, path.parent)
        return self


def read(*paths):
    library = Library()
    for path in paths:
        library.read(path)
    return library


def logical_lines(text, source):
    """(where, line) with comments removed and continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$(\s.*)?$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([f"{source}:{number}", line])
    return [(where, line) for where, line in joined]


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return TOKEN.findall(line)


def split_words(words, where):
    positional, params = [], {}
    for word in words:
        if word.lower() == "params:":
            continue
        if "=" in word and not word.startswith(("{", "'", '"')):
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"{where}: cannot read '{word}'")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, params


def kind_of(model):
    if MOS.match(model):
        return "mos"
    if CAPACITOR.match(model):
        return "cap"
    if RESISTOR.match(model):
        return "res"
    if KIT_DEVICE.match(model):
        return "device"
    if KIT_CELL.match(model):
        return "cell"
    return "instance"


def is_value(word):
    return bool(NUMBER.match(word)) or word.startswith(("{", "'"))


def element(words, where):
    name = words[0]
    letter = name[0].lower()
    positional, params = split_words(words[1:], where)
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"{where}: instance {name} needs nodes and a subcircuit name")
        nodes, model = positional[:-1], positional[-1]
        kind = kind_of(model.lower())
        value = ""
    elif letter == "m":
        if len(positional) != 5:
            raise NetlistError(f"{where}: MOS {name} needs drain, gate, source, bulk and a model")
        nodes, model, kind, value = positional[:4], positional[4], "mos", ""
    elif letter in "rc":
        if len(positional) == 3 and is_value(positional[2]):
            nodes, model, value = positional[:2], "", positional[2]
        elif len(positional) == 3:
            nodes, model, value = positional[:2], positional[2], ""
        elif len(positional) == 2 and ("r" if letter == "r" else "c") in params:
            nodes, model, value = positional, "", ""
        else:
            raise NetlistError(f"{where}: cannot read {name}: {' '.join(words[1:])}")
        kind = {"r": "resistor", "c": "capacitor"}[letter]
        if model:
            kind = kind_of(model.lower())
            if kind not in ("res", "cap"):
                raise NetlistError(f"{where}: {name} names model {model}, which is no resistor or capacitor")
    else:
        raise NetlistError(f"{where}: cannot parse element '{' '.join(words)}'")
    return Element(name, kind, nodes, model, params, value, where)


def parse(text, source, library=None, skip_defined=False, folder=None):
    library = library if library is not None else Library()
    current = None
    for where, line in logical_lines(text, source):
        words = tokens(line)
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            positional, defaults = split_words(words[1:], where)
            if not positional:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(positional[0], positional[1:], defaults, [], [], where)
            # a subcircuit already known is passed over unread, so another tool's netlist of it needs no parsing
            skipping = skip_defined and current.name in library
        elif first == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise NetlistError(f"{where}: .ends {words[1]} closes {current.name}")
            if not skipping:
                library.add(current)
            current = None
        elif first == ".param":
            positional, values = split_words(words[1:], where)
            if positional or not values:
                raise NetlistError(f"{where}: cannot read '{line}'")
            (current.params if current is not None else library.params).extend(values.items())
        elif first in (".include", ".inc"):
            if current is not None or len(words) != 2:
                raise NetlistError(f"{where}: cannot read '{line}'")
            other = Path(words[1].strip("'\""))
            if not other.is_absolute() and folder is not None:
                other = Path(folder) / other
            library.read(other, skip_defined)
        elif first in (".option", ".options"):
            continue
        elif first == ".end":
            break
        elif current is None:
            raise NetlistError(f"{where}: '{line}' stands outside any subcircuit")
        elif not skipping:
            current.elements.append(element(words, where))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return library


def number(word):
    match = NUMBER.match(word.strip())
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log, "ln": math.log,
             "log10": math.log10, "pow": math.pow, "floor": math.floor, "ceil": math.ceil}


def evaluate(text, scope, where=""):
    """The value of a parameter expression ({...}, '...' or a plain number) in a scope of known values."""
    body = text.strip()
    if body[:1] in "{'\"" and body[-1:] in "}'\"":
        body = body[1:-1]
    plain = number(body)
    if plain is not None:
        return plain
    spelled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?![\w])",
                     lambda match: repr(number(match[0])), body, flags=re.IGNORECASE).replace("^", "**")
    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the expression '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise NetlistError(f"{where}: '{node.id}' in '{text}' is not a parameter here")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS and not node.keywords:
            return float(FUNCTIONS[node.func.id.lower()](*map(walk, node.args)))
        raise NetlistError(f"{where}: cannot evaluate '{text}'")

    return walk(tree)


def resolved(value, scope, where):
    """A parameter's value as the netlist will carry it; anything that does not read as a number raises."""
    if value[:1] in "{'\"":
        return f"{evaluate(value, scope, where):.9g}"
    if number(value) is None:
        if not re.fullmatch(r"[a-z_]\w*", value, re.IGNORECASE):
            raise NetlistError(f"{where}: cannot read the number '{value}'")
        return f"{evaluate(value, scope, where):.9g}"
    return value


def flatten(library, top, ports=None):
    """Every leaf element under top, with nets named by their instance path; kit cells stay instances."""
    cell = library[top]
    ports = {name.lower(): name.lower() for name in cell.ports} | {key.lower(): value.lower() for key, value in (ports or {}).items()}
    scope = {}
    for key, value in library.params:
        scope[key.lower()] = evaluate(value, scope, "global .param")
    devices = []
    _expand(library, cell, "", ports, scope, {}, devices, [top.lower()])
    return devices


def _expand(library, cell, prefix, nets, outer, overrides, devices, stack):
    scope = dict(outer)
    for key, value in cell.defaults.items():
        scope[key] = evaluate(value, outer, cell.where)
    for key, value in overrides.items():
        scope[key] = evaluate(value, outer, cell.where)
    for key, value in cell.params:
        scope[key] = evaluate(value, scope, cell.where)

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        if name in nets:
            return nets[name]
        return prefix + name

    for item in cell.elements:
        path = prefix + item.name.lower()
        nodes = [net(node) for node in item.nodes]
        if item.kind == "instance":
            child = library[item.model]
            if child.name.lower() in stack:
                raise NetlistError(f"{item.where}: {child.name} instantiates itself")
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{item.where}: {item.name} gives {len(nodes)} nodes to {child.name}, which has {len(child.ports)} ports")
            mapping = {port.lower(): node for port, node in zip(child.ports, nodes)}
            _expand(library, child, path + ".", mapping, scope, item.params, devices, [*stack, child.name.lower()])
            continue
        if item.kind == "cell":
            if item.model not in library:
                raise NetlistError(f"{item.where}: kit cell {item.model} is not in the netlist")
            if len(nodes) != len(library[item.model].ports):
                raise NetlistError(f"{item.where}: {item.name} gives {len(nodes)} nodes to {item.model}, "
                                   f"which has {len(library[item.model].ports)} ports")
        if item.kind in TERMINALS:
            item.terminals()
        params = {key: resolved(value, scope, item.where) for key, value in item.params.items()}
        value = resolved(item.value, scope, item.where) if item.value else ""
        devices.append(Device(path, item.kind, nodes, item.model.lower(), params, value, item.name[0].lower()))
    return devices


def instances_of(library, top, model):
    """Names of the instances of model directly inside top."""
    return [item.name.lower() for item in library[top].elements if item.kind == "instance" and item.model.lower() == model.lower()]


def port_net(library, top, instance, port):
    """The net of top that feeds the named port of one of its instances."""
    for item in library[top].elements:
        if item.name.lower() == instance.lower():
            child = library[item.model]
            names = [name.lower() for name in child.ports]
            if port.lower() not in names:
                raise NetlistError(f"{child.name} has no port {port}")
            return item.nodes[names.index(port.lower())].lower()
    raise NetlistError(f"{top} has no instance {instance}")
