"""The parts of Urtide's datasheet generator, docs/datasheet.py: common (the root, the
refusal error, file and git access, the configurations), stamp (stamping a signoff run),
run (reading the run), tree (reading the top cell, the RTL and the plots of the tree) and
render (the datasheet and the README's results block). Stdlib only."""
