# ------------------------------------------------------------------------
# logic.py  Liberty expressions, truth tables and minimisation
# ------------------------------------------------------------------------

from __future__ import annotations

import functools
import itertools
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

from lark import Lark, Transformer, UnexpectedInput

from .model import FanloadError

GRAMMAR = Path(__file__).resolve().parent / "liberty_expr.lark"

MAX_EXACT_INPUTS = 6     # Quine-McCluskey with exact cover stays exact and quick up to here


@functools.cache
def parser() -> Lark:
    return Lark(GRAMMAR.read_text(), parser="lalr")


class _Tree(Transformer):
    def name(self, children):
        return ("name", str(children[0]))

    def constant(self, children):
        return ("constant", int(children[0]))

    def not_(self, children):
        return ("not", children[0])

    def and_(self, children):
        return ("and", children[0], children[1])

    def or_(self, children):
        return ("or", children[0], children[1])

    def xor_(self, children):
        return ("xor", children[0], children[1])


# ------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple

    def names(self) -> set[str]:
        found: set[str] = set()
        stack = [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "name":
                found.add(node[1])
            elif node[0] != "constant":
                stack.extend(node[1:])
        return found

    def evaluate(self, vector: dict[str, int]) -> int:
        return _evaluate(self.tree, vector, self.text)


def _evaluate(node: tuple, vector: dict[str, int], text: str) -> int:
    kind = node[0]
    if kind == "constant":
        return node[1]
    if kind == "name":
        if node[1] not in vector:
            raise FanloadError(f"expression {text!r} needs a value for {node[1]}")
        return 1 if vector[node[1]] else 0
    if kind == "not":
        return 1 - _evaluate(node[1], vector, text)
    left = _evaluate(node[1], vector, text)
    right = _evaluate(node[2], vector, text)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def parse(text: str) -> Expression:
    source = text.strip()
    if len(source) >= 2 and source[0] == source[-1] == '"':
        source = source[1:-1]
    try:
        tree = _Tree().transform(parser().parse(source))
    except UnexpectedInput as error:
        raise FanloadError(f"cannot read Liberty expression {text!r} at column {error.column}") from None
    return Expression(text, tree)


def _expression(value: str | Expression) -> Expression:
    return value if isinstance(value, Expression) else parse(value)


def vectors(names: list[str]) -> Iterable[dict[str, int]]:
    """Every vector over names, the first name most significant."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def truth_table(expression: str | Expression, names: list[str]) -> list[int]:
    expression = _expression(expression)
    return [expression.evaluate(vector) for vector in vectors(names)]


def equivalent(first: str | Expression, second: str | Expression) -> bool:
    """Truth-table equality over the names of both expressions."""
    first, second = _expression(first), _expression(second)
    names = sorted(first.names() | second.names())
    return truth_table(first, names) == truth_table(second, names)


# ------------------------------------------------------------------------
# Minimisation
# ------------------------------------------------------------------------

def _primes(ones: set[int], width: int) -> set[tuple[int, int]]:
    """Prime implicants as (value, care mask)."""
    full = (1 << width) - 1
    current = {(term, full) for term in ones}
    primes: set[tuple[int, int]] = set()
    while current:
        merged: set[tuple[int, int]] = set()
        used: set[tuple[int, int]] = set()
        for (value, mask), (other, other_mask) in itertools.combinations(sorted(current), 2):
            if mask != other_mask:
                continue
            difference = value ^ other
            if difference and difference & (difference - 1) == 0:
                merged.add((value & ~difference, mask & ~difference))
                used.update({(value, mask), (other, other_mask)})
        primes |= current - used
        current = merged
    return primes


def _covers(implicant: tuple[int, int], term: int) -> bool:
    value, mask = implicant
    return term & mask == value


def _literals(implicant: tuple[int, int]) -> int:
    return bin(implicant[1]).count("1")


def _cheapest_cover(ones: set[int], primes: list[tuple[int, int]]) -> list[tuple[int, int]]:
    best: list[list[tuple[int, int]]] = []

    def cost(chosen: list[tuple[int, int]]) -> tuple[int, int]:
        return len(chosen), sum(_literals(item) for item in chosen)

    def search(left: set[int], chosen: list[tuple[int, int]]) -> None:
        if best and len(chosen) > len(best[0]):
            return
        if not left:
            if not best or cost(chosen) < cost(best[0]):
                best[:] = [list(chosen)]
            return
        term = min(left, key=lambda item: (sum(_covers(prime, item) for prime in primes), item))
        for prime in primes:
            if _covers(prime, term):
                search({item for item in left if not _covers(prime, item)}, chosen + [prime])

    search(set(ones), [])
    return best[0]


def _terms(names: list[str], vectors: Iterable[tuple[int, ...]]) -> set[int]:
    width = len(names)
    terms: set[int] = set()
    for bits in vectors:
        if len(bits) != width or any(bit not in (0, 1) for bit in bits):
            raise FanloadError(f"vector {bits} does not fit inputs {', '.join(names)}")
        terms.add(int("".join(str(bit) for bit in bits) or "0", 2))
    return terms


def minimise(names: list[str], ones: Iterable[tuple[int, ...]],
             dont_care: Iterable[tuple[int, ...]] = ()) -> str:
    """Smallest sum of products over names that is 1 on ones and 0 off ones and dont_care."""
    width = len(names)
    if width > MAX_EXACT_INPUTS:
        raise FanloadError(f"cannot minimise over {width} inputs ({', '.join(names)}); "
                           f"the limit is {MAX_EXACT_INPUTS}")
    terms = _terms(names, ones)
    free = _terms(names, dont_care)
    if terms & free:
        raise FanloadError(f"vectors {sorted(terms & free)} over {', '.join(names)} are both ones and don't-cares")

    if not terms:
        return "0"
    if len(terms | free) == 1 << width:
        return "1"

    cover = _cheapest_cover(terms, sorted(_primes(terms | free, width)))
    products = []
    for value, mask in cover:
        literals = []
        for position, name in enumerate(names):
            bit = 1 << (width - 1 - position)
            if mask & bit:
                literals.append(((position, 0 if value & bit else 1), name if value & bit else f"!{name}"))
        products.append(literals)
    products.sort(key=lambda literals: [key for key, _ in literals])
    return " | ".join("(" + "&".join(text for _, text in literals) + ")" for literals in products)


def minimise_vectors(names: list[str], chosen: Iterable[dict[str, int]],
                     dont_care: Iterable[dict[str, int]] = ()) -> str:
    return minimise(names, [tuple(vector[name] for name in names) for vector in chosen],
                    [tuple(vector[name] for name in names) for vector in dont_care])
