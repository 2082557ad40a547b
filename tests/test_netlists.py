# ----------------------------------------------------------------------------
# test_netlists.py : structure of the circuits and benches
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["bias_core", "bias_startup", "bias_cascode", "bias_range", "bias_tail"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def cards(path):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """{name: (ports, body cards)} of every .subckt in a file."""
    found, name = {}, None
    for line in cards(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def instances(body):
    """(instance, nodes, model, parameters) of each X card."""
    for line in body:
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        yield words[0], plain[:-1], plain[-1], [word for word in words if "=" in word]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_is_one_subcircuit_of_kit_devices(cell):
    found = subcircuits(ROOT / "circuits" / f"{cell}.spice")
    assert list(found) == [cell]
    _, body = found[cell]
    assert body, f"{cell} is empty"
    for line in body:
        assert line[0].lower() == "x", f"{cell}: '{line}' is not a kit device"
    for name, _, model, _ in instances(body):
        assert model in KIT_DEVICES, f"{cell}.{name} is a {model}"


def test_top_level_instantiates_each_leaf_once_with_its_ports():
    top = subcircuits(ROOT / "circuits" / "gondola_bias.spice")
    assert list(top) == ["gondola_bias"]
    ports, body = top["gondola_bias"]
    assert ports == ["vdd", "vss", "en", "range", "quarter", "tail", "vtail", "vcascn"]
    used = {}
    for name, nodes, model, parameters in instances(body):
        assert model in LEAVES, f"{name} is a {model}"
        assert not parameters, f"{name} carries {parameters}"
        used[model] = nodes
    assert sorted(used) == sorted(LEAVES)
    for cell, nodes in used.items():
        leaf_ports, _ = subcircuits(ROOT / "circuits" / f"{cell}.spice")[cell]
        assert len(nodes) == len(leaf_ports), cell
    others = [line for line in body if not line.lower().startswith("x")]
    assert all(re.match(r"(?i)cw_\w+\s+\w+\s+vss\s+\d+f$", line) for line in others), others


def test_no_multiplier_on_own_subcircuits():
    own = set(LEAVES) | {"gondola_bias", "cml_load", "cml_pair"}
    for path in [*ROOT.glob("circuits/*.spice"), *ROOT.glob("benches/*.sp*")]:
        for line in cards(path):
            if line.lower().startswith("x"):
                words = line.split()
                model = [word for word in words if "=" not in word][-1]
                if model in own:
                    assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: {line}"


def test_every_mirror_keeps_its_finger_width():
    """This kit's current density depends on finger width, so every device of the
    copy chain fed from one gate node uses the same width a finger at one length.
    The start-up's sense copies are ratioed by far and are left out."""
    widths = {}
    for cell in ["bias_core", "bias_cascode", "bias_tail"]:
        _, body = subcircuits(ROOT / "circuits" / f"{cell}.spice")[cell]
        for name, nodes, model, parameters in instances(body):
            values = dict(word.split("=") for word in parameters)
            if model.startswith("sg13_lv") and nodes[1] in ("pg", "ng", "vtail", "vref"):
                finger = float(values["w"].rstrip("u")) / int(values.get("ng", "1"))
                widths.setdefault((nodes[1], values["l"]), set()).add(round(finger, 3))
    mixed = {key: value for key, value in widths.items() if len(value) > 1}
    assert not mixed, mixed


def configuration(path):
    """A sign-off configuration with the files it includes merged in, lists added up."""
    config = tomllib.loads(path.read_text())
    included = config.pop("include", None)
    if included:
        base = configuration(ROOT / included)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            elif isinstance(value, dict) and isinstance(base.get(key), dict):
                base[key] = {**base[key], **value}
            else:
                base[key] = value
        config = base
    return config


SIMULATING = sorted(path for folder in ("signoff", "crossings") for path in (ROOT / folder).glob("*.toml")
                    if not path.name.endswith(".limits.toml"))


@pytest.mark.parametrize("path", SIMULATING, ids=lambda path: path.name)
def test_every_drawn_cell_is_simulated_from_its_layout(path):
    """A cell with a layout script is drawn, so every configuration that lists
    it must simulate its extracted netlist, not its schematic."""
    drawn = {script.stem for script in (ROOT / "layout").glob("bias_*.py")}
    config = configuration(path)
    library = config.get("library", {})
    listed = set(library.get("cells", []))
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    for name in sorted(listed & drawn):
        layout = own.get(name, {}).get("layout", library.get("layout", ""))
        assert layout == f"build/gds/{name}.gds" or layout == "build/gds/{cell}.gds", \
            f"{path.name} simulates the drawn {name} from its schematic"


def test_corners_reach_both_ends_of_the_ranges():
    limits = tomllib.loads((ROOT / "signoff" / "gondola_bias.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert corners["tt"]["process"] == "tt" and corners["tt"]["vdd"] == 1.2
    temperatures = {corner["temp"] for corner in corners.values()}
    supplies = {corner["vdd"] for corner in corners.values()}
    assert {-40, 105} <= temperatures and {1.08, 1.32} <= supplies
    assert {"ss", "ff"} <= {corner["process"] for corner in corners.values()}


def test_every_bench_is_a_deck_that_feeds_the_circuit_from_vdd():
    config = tomllib.loads((ROOT / "signoff" / "gondola_bias.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "gondola_bias.limits.toml").read_text())
    varied = {}
    for row in limits["spec"] + config.get("spec", []):
        varied.setdefault(row["figure"].split(".")[0], set()).update(row.get("at", {}))
    for bench in config["bench"]:
        if "command" in bench:
            continue
        deck = ROOT / bench["deck"]
        text = deck.read_text()
        # a bench that includes a block deck of its own folder feeds the circuit there
        lines = cards(deck)
        for line in list(lines):
            words = line.split()
            if words[0].lower() == ".include" and not words[1].startswith(".."):
                lines += cards(deck.parent / words[1])
        circuit = "\n".join(line for line in lines if not line.startswith(".") and "=" not in line.split()[0])
        assert not text.splitlines()[0].startswith(("*", ".")), f"{deck.name} has no title line"
        assert "{vdd}" in circuit or "{vdd*" in circuit.replace(" ", ""), deck.name
        for name in varied.get(bench["name"], set()) - {"temp", "vdd"}:
            assert "{" + name in text.replace(" ", ""), f"{deck.name} never uses {name}"


def test_model_block_decks_feed_their_blocks_from_vdd():
    """The model bench wraps each block deck with its own title line, so the
    decks themselves start with their banner."""
    decks = sorted((ROOT / "benches" / "model").glob("*.sp"))
    assert decks
    for deck in decks:
        circuit = "\n".join(line for line in cards(deck) if not line.startswith("."))
        assert "{vdd}" in circuit, deck.name


def test_startup_branch_bench_repeats_the_top_level():
    """The start-up branch bench builds the top level again and reads the start-up
    through 0 V ammeters on its pins, so apart from those ammeters it must not drift
    from circuits/gondola_bias.spice."""
    _, body = subcircuits(ROOT / "circuits" / "gondola_bias.spice")["gondola_bias"]
    lines = cards(ROOT / "benches" / "startup_branch.sp")

    # ammeters: a 0 V source from a top-level net to the start-up's own pin node
    ammeters = {}
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("v") and words[2].endswith("_startup"):
            assert words[3] == "0", f"'{line}' is no 0 V ammeter"
            assert words[2] == words[1] + "_startup", f"'{line}' joins two nets"
            ammeters[words[2]] = words[1]
    assert {"vdd_startup", "pg_startup", "ng_startup", "vcascp_startup"} <= set(ammeters)
    for node in ammeters:
        users = [line for line in lines if node in line.split()]
        assert len(users) == 2, f"{node} reaches more than its ammeter and the start-up: {users}"

    deck = [line for line in lines
            if re.match(r"(?i)(x(core|startup|cascode|range|tail)|cw_)\w*\s", line)]
    built = []
    for line in deck:
        words = line.split()
        if words[0].lower() == "xstartup":
            words = [ammeters.get(word, word) for word in words]
        built.append(" ".join(words))
    expected = [" ".join(line.split()) for line in body]
    assert built == expected


def sizes(parameters):
    """{key: value} of a device's parameters, numbers in SI units and
    expressions in braces kept as text."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    values = {}
    for word in parameters:
        key, value = word.lower().split("=", 1)
        if value.startswith("{"):
            values[key] = value
        else:
            values[key] = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return values


# benches whose further stage tails are bench devices on vtail and vcascn, and
# the parameter each may add to the copy (startup.sp counts its tails with m)
NEXT_TAILS = [("bandwidth.sp", {}, True), ("startup.sp", {"m": "{further}"}, False)]


@pytest.mark.parametrize("bench, added, next_stage", NEXT_TAILS)
def test_bench_next_tail_copies_the_output_sink(bench, added, next_stage):
    """A further tail is a copy of bias_tail's output sink on vtail and vcascn,
    so it must keep xnt's and xntc's model, w, l and ng (and no more) while
    the circuit is resized."""
    _, body = subcircuits(ROOT / "circuits" / "bias_tail.spice")["bias_tail"]
    sink = {name: (nodes, model, sizes(parameters)) for name, nodes, model, parameters in instances(body)}
    lines = cards(ROOT / "benches" / bench)
    devices = list(instances(lines))
    copies = {}
    for gate, original in [("vtail", "xnt"), ("vcascn", "xntc")]:
        found = [device for device in devices if device[2].startswith("sg13_") and device[1][1] == gate]
        assert len(found) == 1, f"{bench} has {len(found)} bench devices with the gate on {gate}"
        name, nodes, model, parameters = found[0]
        assert model == sink[original][1], f"{name} is a {model}, {original} a {sink[original][1]}"
        copied, given = sizes(parameters), dict(sink[original][2], **added)
        assert copied.keys() == given.keys(), f"{name} {parameters} against {original} {given}"
        for key, value in given.items():
            if isinstance(value, str):
                assert copied[key] == value, f"{name} {key}={copied[key]} against {value}"
            else:
                assert copied[key] == pytest.approx(value, rel=1e-9), f"{name} {parameters} against {original} {given}"
        copies[original] = nodes

    # the same wiring: the cascode on the sink's drain, the sink's source and bulk at ground
    assert copies["xnt"][2] == copies["xnt"][3] == "0"
    assert copies["xntc"][2] == copies["xnt"][0] and copies["xntc"][3] == "0"
    # and the cascode's drain is the next stage's tail, directly or through a 0 V ammeter
    if not next_stage:
        return
    pairs = [nodes for _, nodes, model, _ in devices if model == "cml_pair"]
    assert len(pairs) == 1, "bandwidth.sp needs one cml_pair as its next stage"
    joined = {copies["xntc"][0]}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("v") and len(words) == 4 and words[3] == "0" and joined & set(words[1:3]):
            joined |= set(words[1:3])
    assert pairs[0][2] in joined, f"the next stage's tail {pairs[0][2]} is not the second sink's drain"
