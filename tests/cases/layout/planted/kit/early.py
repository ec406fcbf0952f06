"""A first-stage module that reaches into a later stage."""

from ..timing import late

DELAY = late.DELAY
