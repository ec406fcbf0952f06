"""A later-stage module that imports an earlier stage, as it may."""

from ..kit import plain

DELAY = plain.VALUE
