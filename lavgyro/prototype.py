import numbers
from dataclasses import dataclass

import sympy

S = sympy.Symbol("s")


class PrototypeError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str  # C1, L2, C3, ...
    kind: str  # 'C' shunt, 'L' series
    g: sympy.Expr
    position: int  # 1..N from the source end


def _checked(order):
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 1:
        raise PrototypeError(f"filter order must be an integer of 1 or more, not {order!r}")
    return int(order)


# ELEMENT VALUES

def g_values(order):
    """g1..gN of the Butterworth ladder between equal terminations Rs = RL = 1."""
    n = _checked(order)
    return [2 * sympy.sin(sympy.Rational(2 * k - 1, 2 * n) * sympy.pi) for k in range(1, n + 1)]


def denominator(order):
    """Coefficients of the normalised Butterworth denominator, from s^N down to s^0."""
    n = _checked(order)
    g = g_values(n)

    # Each conjugate pole pair on the unit circle gives s^2 + 2 sin((2k-1)pi/2N) s + 1, whose middle
    # term is g_k again, so the product stays in the same radicals as the element values.
    product = sympy.Integer(1)
    for k in range(n // 2):
        product *= S**2 + g[k] * S + 1
    if n % 2:
        product *= S + 1

    coefficients = sympy.Poly(sympy.expand(product), S).all_coeffs()
    return [sympy.radsimp(sympy.expand(value)) for value in coefficients]


# LADDER

def ladder(order):
    """Shunt capacitors at odd positions, series inductors at even ones, C1 next to the source."""
    elements = []
    for position, g in enumerate(g_values(order), start=1):
        kind = "C" if position % 2 else "L"
        elements.append(Element(name=f"{kind}{position}", kind=kind, g=g, position=position))
    return elements
