"""Bench scripts loaded as modules for tests.

benches/ holds decks and their Python helpers; a test loads a helper from its file, without bytecode, since
a cache folder under benches/ would be read as a deck. doc/ holds the OTA plots' script, loaded the same way."""
import importlib.util
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name, folder=BENCHES):
    """The module of <folder>/<name>.py, benches/ unless named."""
    spec = importlib.util.spec_from_file_location(name, pathlib.Path(folder) / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    writes = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = writes
    return module
