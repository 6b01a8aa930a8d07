"""Bench scripts loaded as modules for tests.

benches/ holds decks and their Python helpers; a test loads a helper from its file, without bytecode, since
a cache folder under benches/ would be read as a deck."""
import importlib.util
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name):
    """The module of benches/<name>.py."""
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    writes = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = writes
    return module
