"""Joins the extracted core's parallel device fingers into one instance each and puts
the ports in the schematic's order, so the benches simulate about a fifth of the
instances. A transistor whose nets all carry the schematic's names takes the
schematic's instance name. Wiring capacitors are kept as extracted."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tobrin_meas import netlist  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SUPPLIES = ("vdd", "vss")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}

# Couplings between two signal nets below this are put to ground at both ends. They are three
# quarters of the extracted couplings, and dropping them from the matrix takes about a fifth off
# the core's simulation time.
GROUND_BELOW = 1e-15


def parse_params(tokens):
    params = OrderedDict()
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"unparsed parameter {token!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = float(value)
    return params


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text)
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def capacitors(lines):
    """Extracted capacitors as (net, net, farads), the small couplings put to ground."""
    kept = OrderedDict()
    parsed = []
    for line in lines:
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unparsed capacitor {line!r}")
        parsed.append((*sorted(fields[1:3]), farads(fields[3])))
    for a, b, value in sorted(parsed):
        if a != b and a not in SUPPLIES and b not in SUPPLIES and value < GROUND_BELOW:
            pairs = [(a, "vss"), (b, "vss")]
        else:
            pairs = [(a, b)]
        for pair in pairs:
            pair = tuple(sorted(pair))
            kept[pair] = kept.get(pair, 0.0) + value
    return sorted((a, b, value) for (a, b), value in kept.items() if a != b)


def schematic(path, cell):
    """Ports of the schematic and its transistor names, keyed by model, gate, body and the
    drain-source pair. A key that two transistors share names neither."""
    ports, body = netlist.subcircuit(Path(path), cell)
    names = {}
    for words in body:
        if words[0].startswith("x") and len(words) > 5 and MOS.match(words[5]):
            drain, gate, source, bulk = words[1:5]
            key = (words[5], gate, bulk, frozenset((drain, source)))
            names[key] = None if key in names else words[0]
    return ports, {key: name for key, name in names.items() if name}


def merge(lines, ports, names=None):
    header = None
    mos = OrderedDict()
    other = OrderedDict()
    rest = []
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            header = fields
        elif word == ".ends" or word == ".end":
            continue
        elif word.startswith("x"):
            model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"no device model in {line.strip()!r}")
            at = fields.index(model)
            nets, params = fields[1:at], parse_params(fields[at + 1:])
            if MOS.match(model):
                drain, gate, source, body = nets
                key = (model, params["l"], gate, body, frozenset((drain, source)), params["w"])
                entry = mos.setdefault(key, {"nets": (drain, source), "fingers": 0, "area": {}})
                entry["fingers"] += 1
                for net, prefix in ((drain, "d"), (source, "s")):
                    area = entry["area"].setdefault(net, [0.0, 0.0])
                    area[0] += params.get("a" + prefix, 0.0)
                    area[1] += params.get("p" + prefix, 0.0)
            else:
                key = (model, tuple(nets), tuple(sorted(params.items())))
                other[key] = other.get(key, 0) + 1
        elif word.startswith("c"):
            rest.append(" ".join(fields))
        else:
            raise ValueError(f"unexpected line {line.strip()!r}")
    if header is None:
        raise ValueError("no .subckt line")
    if sorted(header[2:]) != sorted(ports):
        raise ValueError(f"ports {header[2:]} differ from the schematic's {ports}")

    # Magic writes devices and capacitors in an order that changes from run to run, and
    # ngspice's operating point can depend on it, so everything is sorted.
    out = [f".subckt {header[1]} " + " ".join(ports)]
    ordered = sorted(mos.items(), key=lambda item: (item[0][0], item[0][2], item[0][3],
                                                      sorted(item[0][4]), item[0][1], item[0][5]))
    for index, (key, entry) in enumerate(ordered):
        model, length, gate, body, _, width = key
        drain, source = sorted(entry["nets"])
        nf = entry["fingers"]
        ad, pd = entry["area"][drain]
        as_, ps = entry["area"].get(source, (0.0, 0.0)) if source != drain else (ad, pd)
        name = (names or {}).get((model, gate, body, frozenset((drain, source))), f"XM{index}")
        out.append(f"{name} {drain} {gate} {source} {body} {model} w={width * nf:.6g} l={length:g} nf={nf} "
                   f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    for index, ((model, nets, params), count) in enumerate(sorted(other.items())):
        values = " ".join(f"{k}={v:g}" for k, v in params)
        multiple = f" m={count}" if count > 1 else ""
        out.append(f"XD{index} {' '.join(nets)} {model} {values}{multiple}")
    out += [f"C{index} {a} {b} {value:.5g}" for index, (a, b, value) in enumerate(capacitors(rest))]
    out.append(f".ends {header[1]}")
    return out


def main(extracted, schematic_path, cell, output):
    ports, names = schematic(schematic_path, cell)
    lines = merge(open(extracted).read().replace("\n+", " ").splitlines(), ports, names)
    open(output, "w").write("* " + cell + ", extracted by Magic, parallel fingers joined (layout/merge.py)\n"
                            + "\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: merge.py EXTRACTED SCHEMATIC CELL OUTPUT")
    main(*sys.argv[1:])
