import importlib

# Submodules load on first use because scipy.signal alone takes about two seconds.
_CORE = ("amplitude", "edges", "phase", "plots", "power", "spectrum", "waves")


def __getattr__(name):
    if name in _CORE:
        return importlib.import_module(f"{__name__}.{name}")
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
