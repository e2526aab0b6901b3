"""The command benches' netlist and data readers, shared by the benches and the model.

read_subckts parses $SIGNOFF_NETLIST into {cell: (ports, [(instance, nodes, model)])} (lower case, comments
dropped, continuations joined); subckt_ports gives one cell's ports in their order; port_nets wires a cell's ports
by name and raises BenchError on a port it does not know (never a guess); read_columns reads an ngspice wrdata file
written with wr_singlescale and wr_vecnames. CELL_LOAD_CK is the divider's clock load, which the RF benches put on
the divider's converter in place of tspc_div16. Every reader raises BenchError on a file it cannot read.
"""

import re


class BenchError(Exception):
    pass


# tspc_div16's clock load on ck, and its dummy's on ckb: 27.75 um of clocked gate a side (the toggle flop 14, the
# release synchroniser 4.25, the retiming flop 9.5 um) and 5 fF of wire. Counted as the charge the divider draws
# from an ideal 3.2 GHz clock pair over one edge, divided by vdd (a development run of the divider alone): 42 / 49 fF
# on clk's rise / fall and 48 fF on clkb at tt, 46 / 50 fF on clkb at ss_hot / ff_cold (clk 40 / 45 and 44 / 54 fF).
CELL_LOAD_CK = "48f"


def clean_lines(text):
    """Netlist lines with comments dropped and continuations joined, lower case."""
    out = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def read_subckts(netlist_text):
    """{name: (ports, [(inst, nodes, model)])} for every .subckt of the netlist."""
    subckts, current = {}, None
    for line in clean_lines(netlist_text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0][0] == "x":
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                subckts[current][1].append((words[0], plain[:-1], plain[-1]))
    return subckts


def subckt_ports(netlist_text, cell):
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?mi)^\s*\.subckt\s+{cell}\s+([^\n]*)$", text)
    if not match:
        raise BenchError(f"no .subckt {cell} in the netlist")
    return [w for w in match[1].split() if "=" not in w]


def port_nets(cell, ports, fixed, inj_bits):
    """Nets for a cell's ports by name; an unknown port is an error, never a guess."""
    nets = []
    for port in ports:
        if port in fixed:
            nets.append(fixed[port])
            continue
        match = re.fullmatch(r"(?:inj_?bias|inj|ibs)_?(\d)", port)
        if match and cell == "ilfd":
            nets.append(f"inj{match[1]}")
            inj_bits.add(int(match[1]))
            continue
        raise BenchError(f"stress.py does not know how to wire port '{port}' of cell {cell}")
    return nets


def read_columns(path, names):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then time and one column a vector."""
    lines = path.read_text().split("\n")
    if len(lines) < 3:
        raise BenchError(f"{path.name}: no data")
    head = lines[0].split()
    if len(head) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(head)} columns for {len(names) + 1} expected")
    cols = [[] for _ in head]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != len(head):
            raise BenchError(f"{path.name}: a short line")
        for i, w in enumerate(words):
            cols[i].append(float(w))
    if not cols[0]:
        raise BenchError(f"{path.name}: no samples")
    return cols[0], dict(zip(names, cols[1:]))
