# ----------------------------------------------------------------------------
# groups.py  The mismatch of one device group at a time
# ----------------------------------------------------------------------------
"""The kit draws each device's mismatch inside its own subcircuit, unless the
instance sets mm_ok=0. only() gives the netlist that signoff supplies with
mm_ok=0 on every kit device outside one group, so a mismatch sample varies that
group alone. ngspice draws no number for a device with mm_ok=0, so a group's
sample n is not the same draw as sample n with every device varied: the groups
are compared as populations, by their variances.

The core is simulated from its extraction, whose devices are renumbered, so its
groups are told apart by the collector's net: the npn pair and the leakage
balance units sit on c1 and c2, the correction's diode stacks on d1 and d2 (the
dummies on vss belong to no group). Every rppd of the core is R1, R2 or a trim
segment; its one rhigh is the correction's Rfb. The other blocks are schematic,
so their devices are named."""

import re

from cairn_vref.measure import MeasurementError

KIT_DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos",
               "rppd", "rhigh", "rsil", "npn13g2", "cap_cmim")


def _in_core(kind, nodes, collectors):
    return kind == "npn13g2" and nodes[0] in collectors


GROUPS = {
    # Q1, Q2 and the balance units on Q2's collector
    "npn_pair":   lambda cell, name, kind, nodes: cell == "brokaw_core" and _in_core(kind, nodes, ("c1", "c2")),
    # R1, R2a, R2b and the five trim segments
    "resistors":  lambda cell, name, kind, nodes: cell == "brokaw_core" and kind == "rppd",
    # MP1 and MP2 with their source resistors
    "mirror":     lambda cell, name, kind, nodes: cell == "load_mirror"
                  and re.match(r"xmp[12]$|xrs[12]_\d+$", name) is not None,
    # MC1 and MC2 with the VCAS replica that biases them
    "cascodes":   lambda cell, name, kind, nodes: cell == "load_mirror"
                  and re.match(r"xmc[12]$|xmpc$|xrsc_\d+$|xmcr$", name) is not None,
    # MA1 and MA2 with their NMOS load
    "sense_pair": lambda cell, name, kind, nodes: cell == "error_amplifier"
                  and re.match(r"xma[12]_\d+$|xmn[12]$", name) is not None,
    # the diode stacks and Rfb
    "correction": lambda cell, name, kind, nodes: cell == "brokaw_core"
                  and (_in_core(kind, nodes, ("d1", "d2")) or kind == "rhigh"),
}


def _kind(words):
    """The kit device an instance card names, or None."""
    for word in words[1:]:
        if "=" in word:
            break
        if word.lower() in KIT_DEVICES:
            return word.lower()
    return None


def only(text, group):
    """The netlist with mm_ok=0 on every kit device outside group."""
    if group not in GROUPS:
        raise MeasurementError(f"no device group {group!r}; the groups are {', '.join(GROUPS)}")
    member = GROUPS[group]
    lines, cell, kept, cut = [], None, 0, 0
    source = text.split("\n")
    for index, line in enumerate(source):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "xX":
            if index + 1 < len(source) and source[index + 1].startswith("+"):
                raise MeasurementError(f"instance {words[0]} continues on the next line, which only() does not read")
            kind = _kind(words)
            if kind is not None:
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if member(cell, words[0].lower(), kind, nodes):
                    kept += 1
                else:
                    code, _, remark = line.partition("$")
                    line = f"{code.rstrip()} mm_ok=0" + (f" ${remark}" if remark else "")
                    cut += 1
        lines.append(line)
    if kept == 0:
        raise MeasurementError(f"the netlist holds no device of group {group!r}")
    return "\n".join(lines), kept, cut
