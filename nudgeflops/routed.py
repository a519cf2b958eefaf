"""The routed netlist of a block as OpenROAD writes it (6_final.v, or `write_verilog
-include_pwr_gnd` of 6_final.odb): one flat module, its declarations, and a statement per instance
`master name (.PIN(net), ...);`. Read here for what a block's sign-off counts: the instances of
each master (every cell a block must hold, spec.yaml `require_cells`) and each instance's
connected pins (a driver pin with no net has no parasitics to annotate: sta.py).

Anything of the module this reader cannot take apart raises NetlistError: an error, never a count.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field

KEYWORDS = {"input", "output", "inout", "wire", "assign", "supply0", "supply1", "tri"}
# an escaped identifier (a backslash, then anything up to white space), a plain one, a number
# (with a width and base), one punctuation character
_TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+)|([()\[\]{},.;:=~&|^!?+\-*])", re.S)


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    master: str
    name: str
    pins: dict[str, str] = field(default_factory=dict)   # pin -> net text ("" when written as .P())


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"a character this reader does not take: {text[pos:pos + 20]!r}")
        pos = m.end()
        tok = next((g for g in m.groups() if g is not None), None)
        if tok is not None:
            out.append(tok.rstrip() if tok.startswith("\\") else tok)
    return out


def read(text: str, top: str | None = None) -> list[Instance]:
    """Every instance of the one module of ``text`` (``top``'s, if given)."""
    toks = _tokens(text)
    if toks.count("module") != 1:
        raise NetlistError(f"{toks.count('module')} modules: a routed netlist is flat")
    i = toks.index("module")
    name = toks[i + 1]
    if top and name != top:
        raise NetlistError(f"module {name}, not {top}")
    if "endmodule" not in toks:
        raise NetlistError(f"module {name} is not closed")
    # the header: module name ( ports ) ;
    j = toks.index(";", i)
    body = toks[j + 1:toks.index("endmodule")]
    statements, cur = [], []
    for t in body:
        cur.append(t)
        if t == ";":
            statements.append(cur)
            cur = []
    if cur:
        raise NetlistError(f"module {name} ends inside a statement: {' '.join(cur[:8])}")
    found = []
    for st in statements:
        if st[0] in KEYWORDS:
            continue
        found.append(_instance(st))
    names = Counter(x.name for x in found)
    twice = [n for n, c in names.items() if c > 1]
    if twice:
        raise NetlistError(f"instance names twice: {twice[:5]}")
    return found


def _instance(st: list[str]) -> Instance:
    """`master name ( .PIN ( net ) , ... ) ;` (OpenROAD writes connections by name only)."""
    if len(st) < 5 or st[2] != "(" or st[-2] != ")" or st[-1] != ";":
        raise NetlistError(f"not a declaration nor an instance: {' '.join(st[:12])}")
    inst = Instance(st[0], st[1])
    inner, k = st[3:-2], 0
    while k < len(inner):
        if inner[k] != "." or k + 2 >= len(inner) or inner[k + 2] != "(":
            raise NetlistError(f"{inst.name}: a connection not by name: {' '.join(inner[k:k + 6])}")
        pin, depth, net, k = inner[k + 1], 1, [], k + 3
        while k < len(inner) and depth:
            if inner[k] == "(":
                depth += 1
            elif inner[k] == ")":
                depth -= 1
                if depth == 0:
                    break
            net.append(inner[k])
            k += 1
        if depth:
            raise NetlistError(f"{inst.name}: pin {pin} not closed")
        if pin in inst.pins:
            raise NetlistError(f"{inst.name}: pin {pin} twice")
        inst.pins[pin] = "".join(net)
        k += 1
        if k < len(inner):
            if inner[k] != ",":
                raise NetlistError(f"{inst.name}: {inner[k]!r} after pin {pin}")
            k += 1
    return inst


def masters(instances: list[Instance]) -> Counter:
    return Counter(x.master for x in instances)


def connected(instances: list[Instance], pin_path: str) -> bool | None:
    """Whether `instance/PIN` has a net in the netlist: None when no such instance (a name this
    reader cannot place, which the caller must treat as unknown, never as open)."""
    inst_name, _, pin = pin_path.rpartition("/")
    by_name = {x.name: x for x in instances}
    x = by_name.get(inst_name) or by_name.get("\\" + inst_name)
    if x is None:
        return None
    return bool(x.pins.get(pin))
