"""Layout generators."""

import importlib


def generate(cell, point, target):
    module = importlib.import_module(f"{__name__}.{cell}")
    return module.generate(point, target)
