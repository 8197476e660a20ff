import os

import pytest


def pytest_configure(config):
    # every deck and the package find the kit through PDK_ROOT, which make and .ci/run set
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set; run the tests through make test, or set it to the kit's install folder")
