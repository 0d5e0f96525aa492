"""vufemtoamp: a SKY130 femtoampere current-measurement tile generated from Python."""
from .devices import Mim, Mos
from .params import TileParams

__all__ = ["Mos", "Mim", "TileParams"]
__version__ = "0.1.0"


def __getattr__(name: str):
    # Blocks are imported on use: each discovered block's class by its own name.
    if not name[:1].isupper():
        raise AttributeError(name)
    from importlib import import_module
    for e in import_module(".registry", __name__).entries():
        if e.cls.__name__ == name:
            return e.cls
    raise AttributeError(name)
