import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calrtl  # noqa: E402


@pytest.fixture(scope="session")
def calrtl_binary(tmp_path_factory):
    """The step testbench, built once for the session from the repository's sources."""
    return calrtl.build(tmp_path_factory.mktemp("calrtl"))


def pytest_terminal_summary(terminalreporter):
    """Listed results of the logic's guard patches, whether they caught or not."""
    lines = []
    for reports in terminalreporter.stats.values():
        for report in reports:
            for name, value in getattr(report, "user_properties", []):
                if name == "guard" and getattr(report, "when", "call") == "call":
                    lines.append(value)
    if lines:
        terminalreporter.section("logic guards")
        for line in sorted(lines):
            terminalreporter.write_line("guard %s" % line)
