import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import pytest  # noqa: E402


@pytest.fixture(scope="session")
def device_library(tmp_path_factory):
    from layoutrun import build_device_library
    return build_device_library(tmp_path_factory.mktemp("devices") / "devices.gds")
