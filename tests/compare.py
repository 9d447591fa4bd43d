"""Shared comparisons of the tests."""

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
