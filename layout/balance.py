"""Wiring capacitance at each coil port of the extracted core."""
import re
import sys

PORTS = ("p1", "p2", "p3", "p4")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.lower())
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def port_totals(path, ports=PORTS):
    """Sum of the capacitors at each port in fF. A coupling between two ports counts at both."""
    totals = {port: 0.0 for port in ports}
    found = False
    for line in open(path).read().replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed capacitor {line!r}")
        found = True
        value = farads(fields[3]) * 1e15
        for net in set(fields[1:3]):
            if net in totals:
                totals[net] += value
    if not found:
        raise ValueError(f"{path}: no capacitors")
    missing = [port for port, total in totals.items() if total <= 0.0]
    if missing:
        raise ValueError(f"{path}: no wiring at {', '.join(missing)}")
    return totals


def spread(totals):
    """(highest - lowest) / lowest over the ports."""
    values = list(totals.values())
    return (max(values) - min(values)) / min(values)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: balance.py EXTRACTED_SPICE")
    totals = port_totals(sys.argv[1])
    print(" ".join(f"{port} {value:.1f} fF" for port, value in totals.items()), f"spread {100 * spread(totals):.2f}%")
