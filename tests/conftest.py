import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calrtl  # noqa: E402


@pytest.fixture(scope="session")
def calrtl_binary(tmp_path_factory):
    """The step testbench, built once for the session from the repository's sources."""
    return calrtl.build(tmp_path_factory.mktemp("calrtl"))
