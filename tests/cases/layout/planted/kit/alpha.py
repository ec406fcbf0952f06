"""Imports beta, which imports it back."""

from . import beta

VALUE = 1


def twice() -> int:
    return 2 * beta.VALUE
