# the sets of cases.toml with their members, and the sets of a cell, in the
# other order

[[cell]]
name = "pair_inside"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "B", gate = "B"}, {name = "A", gate = "A"}]

[[cell]]
name = "pair_past"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "B", gate = "B"}, {name = "A", gate = "A"}]

[[cell]]
name = "two_sets"

[[cell.set]]
name = "far"
device = "mos"
member = [{name = "D", gate = "D"}, {name = "C", gate = "C"}]

[[cell.set]]
name = "near"
device = "mos"
member = [{name = "B", gate = "B"}, {name = "A", gate = "A"}]

[[cell]]
name = "stack_end"

[[cell.set]]
name = "mirror"
device = "mos"
member = [{name = "out", gate = "G", drain = "OUT2", cascode = "K"}, {name = "in", gate = "G", drain = "OUT1", cascode = "K"}]
