import pytest

from porvane import kit as kits


@pytest.fixture(scope="session")
def kit():
    return kits.load()
