"""Measurement, extraction and bench code for redtankvco."""
