# ==============================================================================
# conftest.py     figures that tests measure, printed after the run
# ==============================================================================

import pytest

FIGURES = {}


@pytest.fixture(scope="session")
def figures():
    """A test's measured figures by name, printed in the run's summary."""
    return FIGURES


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("measured figures")
        for name, value in FIGURES.items():
            terminalreporter.write_line(f"{name} = {value}")
