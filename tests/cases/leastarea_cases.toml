# Least-area cases for tests/test_leastarea.py: two wide cells and one of one site

[[cell]]
name = "cell_a"
sites = 3
narrower_fails = "pSD.j"
reason = "test case"

[[cell]]
name = "cell_b"
sites = 4
narrower_fails = "Gat.d"
reason = "test case"

[[cell]]
name = "cell_c"
sites = 1
reason = "one site"
