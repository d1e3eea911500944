"""Shared pytest set-up for the project's tests."""


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "spice: runs ngspice with the kit's models (tens of seconds a deck)")
