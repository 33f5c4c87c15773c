# A configuration written for tests/test_usage.py: two corners and two benches, one with
# its own time-out and one with signoff's default.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105

[[bench]]
name = "cmd"
command = "python3 cmd.py"
minutes = 3

[[bench]]
name = "deckb"
deck = "deckb.sp"
post = "python3 post.py"
