"""Neuron datasheet."""


class DatasheetError(Exception):
    pass
