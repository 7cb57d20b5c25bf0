"""Neuron blocks."""
