"""Every node or device inside a subcircuit that a deck names must exist in the netlist it runs.

ngspice makes a new, unconnected node for a hierarchical name that does not exist, so a probe
or a bench path into the core can silently measure nothing. By default the netlist is the
schematic hierarchy with th_core as `make extract` writes it from the drawn core, or the netlists
named by INNER_NODES_NETLIST (joined by the path separator): each subcircuit defined there replaces its
schematic, and a name that starts at a top-level instance of such a cell is renamed as signoff
renames it (xcore.x1.n becomes xcore.x1_n), while any other path is left as written.
"""

import importlib
import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = "build/extracted/th_core.merged.spice"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_FILES = [
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/resistors_mod.lib",
    "libs.tech/ngspice/models/capacitors_mod.lib",
    "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
]

# nodes of each element letter; x and n (OSDI) list theirs before the cell or model name
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2,
              "s": 4, "w": 2, "d": 2, "q": 3, "m": 4, "j": 3, "t": 4}


class NetlistError(Exception):
    pass


class Cell:
    def __init__(self, ports=()):
        self.ports = list(ports)
        self.nodes = set(ports)
        self.instances = {}
        self.devices = set()


def logical_lines(path, deck=False, parents=()):
    """Lines of a SPICE file with comments dropped, continuations joined and includes read in."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    raw = text.splitlines()[1:] if deck else text.splitlines()
    lines = []
    for line in raw:
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} starts with a continuation")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    result = []
    for line in lines:
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not include:
            result.append(line)
            continue
        name = os.path.expandvars(include.group(1))
        beside = os.path.join(os.path.dirname(path), name)
        other = beside if os.path.exists(beside) else os.path.join(ROOT, name)
        if other not in parents:
            result += logical_lines(other, parents=(*parents, path))
    return result


def element(words):
    """Nodes, and the cell for an instance, of one element line."""
    words = re.sub(r"\{[^{}]*\}|'[^']*'", "{}", " ".join(words)).split()
    letter = words[0][0].lower()
    if letter in "xn":
        plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        if len(plain) < 2:
            raise NetlistError(f"an instance without nodes: {' '.join(words)}")
        return plain[:-1], plain[-1].lower()
    return words[1:1 + NODE_COUNT.get(letter, 0)], None


def parse(lines, cells=None):
    """Subcircuits of the lines into cells (first definition kept), and the top level."""
    cells = {} if cells is None else cells
    top, stack, control = Cell(), [], False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        if control or first == ".endc":
            continue
        if first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            stack.append((words[1].lower(), Cell(ports)))
            continue
        if first == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, cell = stack.pop()
            cells.setdefault(name, cell)
            continue
        if first.startswith(".") or first[0] in "+*":
            continue
        scope = stack[-1][1] if stack else top
        nodes, cell = element(words)
        scope.devices.add(first)
        scope.nodes.update(node.lower() for node in nodes)
        if cell is not None and first[0] == "x":
            scope.instances[first] = cell
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return cells, top


def named_nodes(lines):
    """Nodes and devices that the top level and the control section name, as (kind, name)."""
    found, control, depth, loops = [], False, 0, []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if control and first in ("foreach", "while", "repeat", "if", "dowhile"):
            loops.append((words[1].lower(), [word.lower() for word in words[2:]]) if first == "foreach" else None)
        elif control and first == "end" and loops:
            loops.pop()
        start = len(found)
        depth += (first == ".subckt") - (first == ".ends")
        if depth or first == ".ends":
            continue
        if first == ".control":
            control = True
            continue
        if first == ".endc":
            control = False
            continue
        lower = line.lower()
        for match in re.finditer(r"(?<![\w@])v\(([^()]*)\)", lower):
            found += [("node", name.strip()) for name in match.group(1).split(",")]
        for match in re.finditer(r"(?<![\w@])i\(([^()]*)\)", lower):
            found.append(("device", match.group(1).strip()))
        for match in re.finditer(r"@([^\s\[\]]+)\[", lower):
            found.append(("device", match.group(1)))
        if control and first == "alter" and len(words) > 1 and not words[1].startswith("@"):
            found.append(("device", words[1].lower()))
        if first in (".save", "save"):
            found += [("node", word) for word in lower.split()[1:] if "(" not in word and "@" not in word]
        if not control and not first.startswith("."):
            nodes, _ = element(words)
            found += [("node", node.lower()) for node in nodes]
        found[start:] = expanded(found[start:], [loop for loop in loops if loop])
    return [(kind, name, built) for kind, name, built in found if "." in name and not name[0].isdigit()]


def expanded(names, loops):
    """Each name once for every value of each foreach variable it holds ({$side} or $side), with
    whether it was built from a variable, which signoff cannot rename."""
    names = [(kind, name, False) for kind, name in names]
    for variable, values in loops:
        result = []
        for kind, name, built in names:
            pattern = rf"\{{\${variable}\}}|\${variable}\b"
            if re.search(pattern, name):
                result += [(kind, re.sub(pattern, value, name), True) for value in values]
            else:
                result.append((kind, name, built))
        names = result
    return names


def renamed(name, flat_instances):
    """The name as signoff writes it for a drawn cell: x-segments after its instance joined."""
    for instance in flat_instances:
        match = re.match(rf"({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)", name)
        if match:
            return match.group(1) + match.group(2).replace(".", "_") + name[match.end():]
    return name


def exists(kind, name, cells, top):
    """Whether a hierarchical node, or a device given as type.path.name, is in the netlist."""
    if "{" in name or "$" in name:
        return False
    parts = name.split(".")
    if kind == "device":
        if len(parts) < 3 or len(parts[0]) != 1:
            return False
        path, last = parts[1:-1], parts[-1]
    else:
        path, last = parts[:-1], parts[-1]
    scope = top
    for instance in path:
        cell = scope.instances.get(instance)
        if cell is None or cell not in cells:
            return False
        scope = cells[cell]
    return last in (scope.devices if kind == "device" else scope.nodes)


def missing_names(deck_lines, cell_lines, drawn=None):
    """Names in the deck that the netlist does not hold, each with its renamed form.

    drawn maps each drawn cell to its flat netlist, which replaces the schematic.
    """
    cells = dict(drawn or {})
    parse(cell_lines, cells)
    for path in KIT_FILES:
        parse(logical_lines(os.path.join(KIT, path)), cells)
    cells, top = parse(deck_lines, cells)
    flat = [instance for instance, cell in top.instances.items() if cell in (drawn or {})]
    missing = []
    for kind, name, built in dict.fromkeys(named_nodes(deck_lines)):
        final = name if built else renamed(name, flat)
        if not exists(kind, final, cells, top):
            missing.append(name if final == name else f"{name} (as {final})")
    return missing


def configuration_benches():
    benches = []
    for path in sorted(os.listdir(os.path.join(ROOT, "signoff"))):
        if path.endswith(".toml") and not path.endswith(".limits.toml"):
            with open(os.path.join(ROOT, "signoff", path), "rb") as handle:
                config = tomllib.load(handle)
            for bench in config.get("bench", []):
                benches.append((path, bench, config.get("library", {})))
    return benches


def library_lines(library):
    lines = []
    for cell in library.get("cells", []):
        lines += logical_lines(os.path.join(ROOT, library["schematic"].format(cell=cell)))
    return lines


def drawn_cells():
    given = os.environ.get("INNER_NODES_NETLIST", os.path.join(ROOT, EXTRACTED))
    lines = []
    for path in given.split(os.pathsep):
        lines += logical_lines(os.path.abspath(path))
    cells, _ = parse(lines)
    if not cells:
        raise NetlistError(f"{given} defines no subcircuit")
    return cells


def flattened(cells, name, project):
    """One cell with the nodes of every project cell below it, named along the path with _."""
    flat = Cell(cells[name].ports)

    def add(cell, prefix):
        flat.nodes.update(prefix + node for node in cell.nodes if not prefix or node not in cell.ports)
        for instance, child in cell.instances.items():
            if child in project:
                add(cells[child], prefix + instance + "_")
            else:
                flat.devices.add(prefix + instance)

    add(cells[name], "")
    return flat


def deck_cases():
    cases = {}
    for config, bench, library in configuration_benches():
        if "deck" in bench:
            cases.setdefault(bench["deck"], ("deck", bench["deck"], library))
        else:
            script = re.match(r"python3\s+benches/(\w+)\.py", bench.get("command", ""))
            if script:
                cases.setdefault(bench["command"], ("command", script.group(1), library))
    return [pytest.param(*case, id=key) for key, case in cases.items()]


def drawn_text():
    """The extracted netlists as text, for a bench script to build its deck around."""
    given = os.environ.get("INNER_NODES_NETLIST", os.path.join(ROOT, EXTRACTED))
    texts = []
    for path in given.split(os.pathsep):
        try:
            texts.append(open(os.path.abspath(path)).read())
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error}") from error
    return "\n".join(texts) + "\n"


def deck_and_cells(kind, source, library, tmp_path):
    """The deck's lines, the cells it runs with, and whether a bench script built it. signoff
    renames no path in a script's deck, so such a deck holds the drawn core itself and its
    names are checked as the script wrote them."""
    cells = library_lines(library)
    if kind == "deck":
        deck = logical_lines(os.path.join(ROOT, source), deck=True)
        return deck, cells, False
    module = importlib.import_module(source)
    if not hasattr(module, "build_deck"):
        pytest.skip(f"benches/{source}.py runs decks that are checked on their own")
    netlist = "\n".join(cells) + "\n" + drawn_text()
    path = tmp_path / "deck.sp"
    path.write_text("title\n" + module.build_deck("", netlist, ROOT))
    return logical_lines(str(path), deck=True), [], True


@pytest.mark.parametrize("kind, source, library", deck_cases())
def test_every_inner_name_exists(kind, source, library, tmp_path):
    deck, cells, built = deck_and_cells(kind, source, library, tmp_path)
    assert missing_names(deck, cells, None if built else drawn_cells()) == []


@pytest.mark.parametrize("kind, source, library", deck_cases())
def test_every_inner_name_exists_in_a_flat_core(kind, source, library, tmp_path):
    """The schematic of th_core flattened as an extraction names it, until the drawn one exists."""
    deck, cells, built = deck_and_cells(kind, source, library, tmp_path)
    if built:
        assert missing_names(deck, cells) == []
        return
    project = library_lines(library) + logical_lines(os.path.join(ROOT, "src", "th_core.spice"))
    schematic, _ = parse(project)
    flat = {"th_core": flattened(schematic, "th_core", set(schematic))}
    assert missing_names(deck, cells, flat) == []


# the check itself, on small netlists
CORE = """
.subckt sw a b
r1 a mid 1k
r2 mid b 1k
.ends
.subckt core in out
xleft in inner sw
xright inner out sw
.ends
"""

FLAT_CORE = """
.subckt core in out
r1 in xleft_mid 1k
r2 xleft_mid inner 1k
r3 inner xright_mid 1k
r4 xright_mid out 1k
.ends
"""


def lines_of(tmp_path, name, text, deck=False):
    path = tmp_path / name
    path.write_text(text)
    return logical_lines(str(path), deck=deck)


def test_finds_names_in_every_kind_of_line(tmp_path):
    deck = lines_of(tmp_path, "deck.sp", """title
xdut a b core
rpath xdut.xleft.mid 0 1meg
.ic v(xdut.inner)=0.3
.save v(xdut.xright.mid) i(v.xdut.xleft.vsense)
.control
alter r.xdut.xleft.r1 resistance = 2k
let gain = @r.xdut.xright.r2[resistance] * v(xdut.xright.mid, xdut.xleft.mid)
.endc
""", deck=True)
    names = {(kind, name) for kind, name, _ in named_nodes(deck)}
    assert names == {("node", "xdut.xleft.mid"), ("node", "xdut.inner"), ("node", "xdut.xright.mid"),
                     ("device", "v.xdut.xleft.vsense"), ("device", "r.xdut.xleft.r1"),
                     ("device", "r.xdut.xright.r2")}


def test_schematic_names_resolve_and_a_dangling_one_fails(tmp_path):
    cells = lines_of(tmp_path, "core.spice", CORE)
    good = lines_of(tmp_path, "good.sp", "title\nxdut a b core\nrpath xdut.xleft.mid 0 1meg\n"
                    ".control\nalter r.xdut.xright.r2 resistance = 2k\n.endc\n", deck=True)
    assert missing_names(good, cells) == []
    bad = lines_of(tmp_path, "bad.sp", "title\nxdut a b core\nrpath xdut.xleft.middle 0 1meg\n"
                   ".control\nalter r.xdut.xright.r3 resistance = 2k\n.endc\n", deck=True)
    assert missing_names(bad, cells) == ["xdut.xleft.middle", "r.xdut.xright.r3"]


def test_drawn_cell_renames_only_from_the_top(tmp_path):
    cells = lines_of(tmp_path, "core.spice", CORE)
    flat, _ = parse(lines_of(tmp_path, "flat.spice", FLAT_CORE))
    top = lines_of(tmp_path, "top.sp", "title\nxdut a b core\nrpath xdut.xleft.mid 0 1meg\n"
                   ".save v(xdut.inner)\n", deck=True)
    assert missing_names(top, cells, flat) == []
    deep = lines_of(tmp_path, "deep.sp", "title\n.subckt bed a b\nxdut a b core\n.ends\n"
                    "xbed a b bed\nrpath xbed.xdut.xleft.mid 0 1meg\n", deck=True)
    assert missing_names(deep, cells) == []
    assert missing_names(deep, cells, flat) == ["xbed.xdut.xleft.mid"]


def test_flattened_schematic_names_nodes_as_an_extraction(tmp_path):
    cells, _ = parse(lines_of(tmp_path, "core.spice", CORE))
    flat, _ = parse(lines_of(tmp_path, "flat.spice", FLAT_CORE))
    assert flattened(cells, "core", {"core", "sw"}).nodes == flat["core"].nodes


def test_device_probes_fail_on_a_drawn_cell(tmp_path):
    cells = lines_of(tmp_path, "core.spice", CORE)
    flat, _ = parse(lines_of(tmp_path, "flat.spice", FLAT_CORE))
    deck = lines_of(tmp_path, "deck.sp", "title\nxdut a b core\n.control\n"
                    "print @r.xdut.xleft.r1[resistance]\n.endc\n", deck=True)
    assert missing_names(deck, cells) == []
    assert missing_names(deck, cells, flat) == ["r.xdut.xleft.r1"]


def test_foreach_values_are_each_checked_and_an_unbound_variable_fails(tmp_path):
    cells = lines_of(tmp_path, "core.spice", CORE)
    deck = lines_of(tmp_path, "deck.sp", "title\nxdut a b core\n.control\n"
                    "foreach side xleft xright xmissing\n  print v(xdut.{$side}.mid)\nend\n"
                    "print v(xdut.{$other}.mid)\n.endc\n", deck=True)
    assert missing_names(deck, cells) == ["xdut.xmissing.mid", "xdut.{$other}.mid"]


def test_a_name_built_from_a_loop_variable_is_not_renamed_in_a_drawn_cell(tmp_path):
    cells = lines_of(tmp_path, "core.spice", CORE)
    flat, _ = parse(lines_of(tmp_path, "flat.spice", FLAT_CORE))
    deck = lines_of(tmp_path, "deck.sp", "title\nxdut a b core\n.control\n"
                    "foreach side xleft\n  print v(xdut.{$side}.mid)\nend\nprint v(xdut.xright.mid)\n.endc\n",
                    deck=True)
    assert missing_names(deck, cells) == []
    assert missing_names(deck, cells, flat) == ["xdut.xleft.mid"]


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        logical_lines(str(tmp_path / "absent.spice"))
    with pytest.raises(NetlistError):
        parse(lines_of(tmp_path, "open.spice", ".subckt core in out\nr1 in out 1k\n"))
