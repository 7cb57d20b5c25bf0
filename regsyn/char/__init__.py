"""Characterization engine."""


class EngineError(Exception):
    """A bench could not be rendered, run or turned into figures."""
