"""Measurements and model of the cupchop chopper instrumentation amplifier."""
