"""Simulation and timing: ngspice runs, characterisation, Liberty, benches and the shared stimulus."""
