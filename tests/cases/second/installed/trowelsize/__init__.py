"""Stand-in for an installed trowelsize."""

raise ImportError("this is the stand-in for an installed trowelsize, not the checkout's")
