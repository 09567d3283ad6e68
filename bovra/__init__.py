"""Drivers of the Bovra pad-ring library."""
