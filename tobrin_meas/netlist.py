"""Ports and internal nodes of a subcircuit, read from the netlist that a bench simulates."""

from pathlib import Path


def _lines(text):
    """Logical lines, with continuations joined, comments and inline $ comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(source, name):
    """(ports, instances) of subcircuit name, instances as (instance, nodes and parameters) word lists.

    source is a path or the netlist text.
    """
    text = Path(source).read_text() if isinstance(source, Path) else source
    ports, body, inside = None, [], False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            body.append([word.lower() for word in words])
    if ports is None:
        raise ValueError(f"the netlist has no subcircuit {name}")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return ports, body


def _nodes(words, count):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < count:
        raise ValueError(f"instance {words[0]} has too few nodes")
    return nodes


def varactor_bias(source, cell="vco_core", model="cap_var_lvt"):
    """Gate nodes of the cell's varactors and the node their bias resistors lead to.

    Every varactor gate must reach exactly one other node through a resistor, and it must be the
    same node for all of them.
    """
    _, body = subcircuit(source, cell)
    gates = [nodes[0] for _, nodes, _ in devices(source, model, cell)]
    bias = set()
    for gate in gates:
        ends = set()
        for words in body:
            if words[0].startswith("x") and any("res_" in word for word in words):
                nodes = _nodes(words, 2)[:2]
                if gate in nodes:
                    ends.add(nodes[1] if nodes[0] == gate else nodes[0])
        if len(ends) != 1:
            raise ValueError(f"varactor gate {gate} reaches {len(ends)} nodes through resistors, not one")
        bias |= ends
    if len(bias) != 1:
        raise ValueError(f"the varactor gates are biased from {len(bias)} nodes: {', '.join(sorted(bias))}")
    return gates, bias.pop()


def devices(source, model, cell="vco_core", count=3):
    """(instance, first count nodes, the rest of the line) of the cell's instances of model."""
    _, body = subcircuit(source, cell)
    found = []
    for words in body:
        if words[0].startswith("x") and any(model in word for word in words):
            nodes = _nodes(words, count)[:count]
            found.append((words[0], nodes, words[1 + count:]))
    if not found:
        raise ValueError(f"{cell} has no {model}")
    return found


def gate_node(source, prefix, cell="vco_core"):
    """The one gate node of the cell's transistors whose instance names begin with prefix."""
    _, body = subcircuit(source, cell)
    gates = {_nodes(words, 4)[1] for words in body if words[0].startswith(prefix.lower())}
    if len(gates) != 1:
        raise ValueError(f"{cell} instances {prefix}* drive {len(gates)} gate nodes, not one")
    return gates.pop()


def hierarchical(node, ports, instance):
    """The node's name in a deck that instantiates the cell as instance: a port keeps the deck's
    own net (given in ports, port name to net), an internal node gets the instance prefix."""
    return ports[node] if node in ports else f"{instance}.{node}"


def instance_line(source, cell, instance, nets):
    """An instance line of the cell with its ports joined to nets (port name to net), failing on a
    port that the bench does not drive."""
    ports, _ = subcircuit(source, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"{cell} has ports that this bench does not drive: {', '.join(missing)}")
    return " ".join([instance] + [nets[port] for port in ports] + [cell])
