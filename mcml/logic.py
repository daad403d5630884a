"""The datasheet's logic function, evaluated: `Z_P = <expr>` over the inputs' P pins, in
Liberty's syntax (! & | ^ and parentheses; ! binds tightest, then ^, then &, then |).

The benches use it to find, for each input they toggle, values of the other inputs under
which the output follows it (a sensitising hold): an AND2's B at 1 while A toggles, a
MUX2's select at 1 while D1 toggles and at 0 while D0 does. A test checks the function
against the cell's Verilog model on every vector, so the two cannot drift apart."""
from __future__ import annotations

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(ValueError):
    """A datasheet function that does not parse or names an unknown pin."""


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read {expr[pos:]!r} in {expr!r}")
        out.append(m.group(1) or m.group(2))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise FunctionError(f"{expr!r} ends too early")
        pos += 1
        return toks[pos - 1]

    def binary(ops, sub, fn):
        def parse():
            v = sub()
            while peek() is not None and peek() in ops:
                take()
                v = fn(v, sub())
            return v
        return parse

    def atom():
        t = take() if peek() is not None else None
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = expr_or()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in {expr!r}")
            return v
        if t is None or t in ("&", "|", "^", ")"):
            raise FunctionError(f"operand expected in {expr!r}")
        if t not in values:
            raise FunctionError(f"unknown pin {t!r} in {expr!r}")
        return int(values[t])

    expr_xor = binary("^", atom, lambda a, b: a ^ b)
    expr_and = binary("&", expr_xor, lambda a, b: a & b)
    expr_or = binary("|", expr_and, lambda a, b: a | b)
    v = expr_or()
    if pos != len(toks):
        raise FunctionError(f"unexpected {toks[pos]!r} in {expr!r}")
    return v


def functions(ds: dict) -> dict[str, str]:
    """Output base name -> expression over input P pins, from `Z_P = <expr>` parts."""
    out = {}
    for part in re.split(r"[;\n]", ds.get("function", "")):
        if "=" in part:
            lhs, rhs = (x.strip() for x in part.split("=", 1))
            if not lhs.endswith("_P"):
                raise FunctionError(f"function {part!r}: the left side must be an output's P pin")
            out[lhs[:-2]] = rhs
    return out


def inputs_of(ds: dict) -> list[str]:
    names = []
    for p in ds["pins"]["inputs"]:
        if p.endswith(("_P", "_N")) and p[:-2] not in names:
            names.append(p[:-2])
    return names


def truth(ds: dict, vector: dict[str, int]) -> dict[str, int]:
    """Each output's bit for an input vector {base: bit}."""
    values = {f"{k}_P": b for k, b in vector.items()}
    return {o: evaluate(e, values) for o, e in functions(ds).items()}


def unate(ds: dict, toggled: str, output: str | None = None) -> str:
    """'positive', 'negative' or 'non' (an XOR's inputs): how `output` follows `toggled`'s
    P pin over every value of the other inputs."""
    funcs = functions(ds)
    out = output or next(iter(funcs))
    others = [n for n in inputs_of(ds) if n != toggled]
    senses = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        hold = dict(zip(others, bits))
        lo, hi = (truth(ds, {**hold, toggled: b})[out] for b in (0, 1))
        if lo != hi:
            senses.add("positive" if hi > lo else "negative")
    return senses.pop() if len(senses) == 1 else "non"


def sensitising_hold(ds: dict, toggled: str, output: str | None = None) -> dict[str, int]:
    """Values of the other inputs under which `output` (the first by default) changes when
    `toggled` does; all-ones first, so a buffer-like input keeps the old default of 1."""
    others = [n for n in inputs_of(ds) if n != toggled]
    if not others:
        return {}                     # one input: nothing to hold (study cells state no function)
    funcs = functions(ds)
    out = output or next(iter(funcs))
    for bits in itertools.product((1, 0), repeat=len(others)):
        hold = dict(zip(others, bits))
        if truth(ds, {**hold, toggled: 0})[out] != truth(ds, {**hold, toggled: 1})[out]:
            return hold
    raise FunctionError(f"{ds.get('cell')}: output {out} never follows input {toggled}")
