import os
import shutil

import pytest

from sikra.tile import Tile


@pytest.fixture(scope="session")
def kit():
    # a drawing test that cannot run is a failure, never a skip
    if shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("needs magic on PATH and PDK_ROOT set")


@pytest.fixture(scope="session")
def magic_cache(kit, tmp_path_factory):
    return tmp_path_factory.mktemp("magic")


@pytest.fixture(scope="session")
def draw(magic_cache, tmp_path_factory):
    """Builds a tile once per session and gives its GDS path."""
    drawn = {}

    def build(dev, ratio, joined=False):
        if (dev, ratio, joined) not in drawn:
            out = tmp_path_factory.mktemp("tile")
            drawn[dev, ratio, joined], _ = Tile.from_args("scct", dev, ratio, joined=joined).build(out, magic_cache)
        return drawn[dev, ratio, joined]

    return build
