import shutil

import pytest


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """One build folder for the whole session, so unit devices are generated once."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session", autouse=True)
def tools():
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
