import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())


def requirements():
    lines = (ROOT / "requirements.txt").read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def test_install_needs_what_the_build_needs():
    runtime = set(PROJECT["project"]["dependencies"])
    tests = set(PROJECT["project"]["optional-dependencies"]["test"])
    assert runtime | tests == requirements()
    assert not runtime & tests


def test_package_holds_the_library_and_its_templates():
    assert PROJECT["tool"]["setuptools"]["packages"] == ["bakeplate"]
    [pattern] = PROJECT["tool"]["setuptools"]["package-data"]["bakeplate"]
    assert sorted((ROOT / "bakeplate").glob(pattern))
