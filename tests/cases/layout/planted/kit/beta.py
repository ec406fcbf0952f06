"""Imports alpha, which imports it back."""

VALUE = 2


def halved() -> float:
    from .alpha import VALUE as ALPHA

    return ALPHA / 2
