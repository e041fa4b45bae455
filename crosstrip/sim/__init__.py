"""Simulation helpers: ngspice runs and the two-comparator set-up"""
