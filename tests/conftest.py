import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def tech():
    from piers.tech import technology
    return technology()
