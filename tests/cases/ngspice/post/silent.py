"""Post command that prints no figure."""

print("nothing measured")
