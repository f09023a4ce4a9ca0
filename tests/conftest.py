import shutil
from pathlib import Path

import pytest

from stagm import build

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The cells of the project's own description, built once into a scratch folder."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    out = tmp_path_factory.mktemp("build")
    build.build(str(ROOT / "design" / "ina_cells.toml"), out)
    return out
