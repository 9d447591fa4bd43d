"""Shared comparisons of the tests."""

import re

import pytest


def check(label, value, expected, rel=None, abs=None):
    """Print a value beside the one it should equal and compare them."""
    print(f"{label}: got {value:.10g}, expected {expected:.10g}")
    assert value == pytest.approx(expected, rel=rel, abs=abs)


def refuse(call, *args, **kwargs):
    """Expect a ValueError from call and print its message."""
    with pytest.raises(ValueError) as caught:
        call(*args, **kwargs)
    print(f"{getattr(call, '__name__', call)}{args!r} refused: {caught.value}")


def deck_parameters(text):
    """Every name=value of a deck's .param lines, as text."""
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    return found
