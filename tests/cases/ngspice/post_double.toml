# Configuration whose post_divider bench runs post/double.py
[[bench]]
name = "post_divider"
deck = "tests/cases/ngspice/benches/post_divider.sp"
post = "python3 tests/cases/ngspice/post/double.py"
