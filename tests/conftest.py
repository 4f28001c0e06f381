import pytest

from pumpgen.layout import technology as tech


@pytest.fixture
def fresh_kit():
    tech.layers.cache_clear()
    tech._rules.cache_clear()
    yield
    tech.layers.cache_clear()
    tech._rules.cache_clear()
