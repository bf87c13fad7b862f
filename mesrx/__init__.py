"""Measurements on the simulation results of the mesrx receive channel."""
