"""Measurements on Schimix simulation results."""
