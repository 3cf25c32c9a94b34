import os
from pathlib import Path

import pytest

os.environ["ULV_JOBS"] = "2"

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session", autouse=True)
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ULV_BUILD", str(folder))
        patch.setenv("ULV_CELL_NETLISTS", str(CASES / "cells"))
        yield folder
